* ------------------------------------------------------------------------------
* noise.sp   input-referred noise density of lpf5 at 1 MHz
* ------------------------------------------------------------------------------
* The driver, loads and IBIAS sink are those of the ac bench, and none of
* them adds noise. The noise is referred to the differential input source.

.param ibias     = 20u
.param cm_offset = 0

* Block
XDUT VDD VSS INP INN OUTP OUTN VCM SLEEP IBIAS lpf5

* Supplies and sleep
VDD    VDD   0 {vdd}
VSS    VSS   0 0
VSLEEP SLEEP 0 0

* Driver
EBUF  VCMB 0 VCM 0 1
VCMOS VCMS VCMB {cm_offset}
VIN   VIN  0 dc 0 ac 1
ESIGP INP VCMS VIN 0 0.5
ESIGN INN VCMS VIN 0 -0.5

* Loads
CLDP OUTP 0 1p
CLDN OUTN 0 1p

* IBIAS sink
BSINK IBIAS 0 I = {ibias} * (1 - exp(-max(V(IBIAS), 0) / 0.05))

* Start of the operating point at the typical levels, the sense's nodes
* included, because the cross-coupled negative-Gm pairs leave ngspice's gmin
* and source stepping without a solution. From a start without the sense's
* nodes the extract reaches its operating point at ss_cold_low only through
* ngspice's transient fallback, which settles 0.8 % away in supply current.
.nodeset v(xdut.vint)=2.41 v(xdut.xap)=1.60 v(xdut.xan)=1.60 v(xdut.xbp)=1.60 v(xdut.xbn)=1.60
+ v(xdut.yap)=0.835 v(xdut.yan)=0.835 v(xdut.ybp)=0.835 v(xdut.ybn)=0.835 v(xdut.nr)=1.60
+ v(xdut.vb)=0.072 v(xdut.vg3)=0.072 v(xdut.vg11)=0.838 v(xdut.cmi)=0.838 v(xdut.cg3)=0.91
+ v(xdut.cvb)=0.91 v(xdut.ct1)=1.65 v(xdut.ct2)=1.72 v(xdut.cx1)=1.25 v(xdut.cx2)=0.99
+ v(xdut.nb)=0.89 v(xdut.sb)=2.0 v(xdut.sleepb)=3.3

* Solver. The op runs on KLU, with rshunt as in the ac bench, and the noise
* run on ngspice's default solver, because ngspice 45 runs no noise analysis
* with KLU. Started from the op on KLU, the noise run's own op needs no
* stepping, where at ss_cold_low it would otherwise take the transient fallback.
.option klu rshunt=1e15

.control
op
option sparse
noise v(OUTP, OUTN) VIN lin 1 1e6 1e6
setplot noise1
let vn_nv = inoise_spectrum * 1e9
print vn_nv
.endc
.end

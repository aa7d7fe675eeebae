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

* Start of the operating point at the typical levels, because the
* cross-coupled negative-Gm pairs leave ngspice's gmin and source stepping
* without a solution.
.nodeset v(xdut.vint)=2.49 v(xdut.xap)=1.63 v(xdut.xan)=1.63 v(xdut.xbp)=1.63 v(xdut.xbn)=1.63
+ v(xdut.yap)=0.81 v(xdut.yan)=0.81 v(xdut.ybp)=0.81 v(xdut.ybn)=0.81 v(xdut.nr)=1.63

.control
noise v(OUTP, OUTN) VIN lin 1 1e6 1e6
setplot noise1
let vn_nv = inoise_spectrum * 1e9
print vn_nv
.endc
.end

* ------------------------------------------------------------------------------
* levels.sp   DC levels of the core nodes of lpf5
* ------------------------------------------------------------------------------
* The driver, loads, IBIAS sink and start are those of the ac bench. The
* fold-back reads each core node's level here to bias its n-well junctions
* (arclad.bench.foldback). Not a sign-off bench.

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
VSENSE IBIAS SINK 0
BSINK  SINK  0 I = {ibias} * (1 - exp(-max(V(SINK), 0) / 0.05))

* Start of the operating point, as in the ac bench
.nodeset v(xdut.vint)=2.41 v(xdut.xap)=1.60 v(xdut.xan)=1.60 v(xdut.xbp)=1.60 v(xdut.xbn)=1.60
+ v(xdut.yap)=0.835 v(xdut.yan)=0.835 v(xdut.ybp)=0.835 v(xdut.ybn)=0.835 v(xdut.nr)=1.60
+ v(xdut.vb)=0.072 v(xdut.vg3)=0.072 v(xdut.vg11)=0.838 v(xdut.cmi)=0.838 v(xdut.cg3)=0.91
+ v(xdut.cvb)=0.91 v(xdut.ct1)=1.65 v(xdut.ct2)=1.72 v(xdut.cx1)=1.25 v(xdut.cx2)=0.99
+ v(xdut.nb)=0.89 v(xdut.sb)=2.0 v(xdut.sleepb)=3.3

.option klu rshunt=1e15

.control
op
let xap_v  = v(xdut.xap)
let xan_v  = v(xdut.xan)
let xbp_v  = v(xdut.xbp)
let xbn_v  = v(xdut.xbn)
let outp_v = v(OUTP)
let outn_v = v(OUTN)
let yap_v  = v(xdut.yap)
let yan_v  = v(xdut.yan)
let ybp_v  = v(xdut.ybp)
let ybn_v  = v(xdut.ybn)
let vint_v = v(xdut.vint)
print xap_v xan_v xbp_v xbn_v outp_v outn_v yap_v yan_v ybp_v ybn_v vint_v
.endc
.end

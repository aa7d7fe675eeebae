* ------------------------------------------------------------------------------
* ac.sp   operating point and ac response of lpf5
* ------------------------------------------------------------------------------
* The driver is an ideal buffer of VCM plus the differential signal. Each
* output carries 1 pF. The IBIAS sink draws {ibias} down to a knee 50 mV
* above VSS, so that it can never pull the pin below the rail.
* The post script arclad.bench.response reads ac.txt and prints gain_db,
* f3db_mhz and peaking_db.

.param ibias     = 20u
.param cm_offset = 0
.param ratio     = 156
.csparam ratio = {ratio}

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

* KLU solves the extract in about half the time of ngspice's default solver.
* It needs rshunt, 1e15 ohm from every node to ground, a thousandth of the
* gmin across each junction, because without it a transient at typical did
* not pass 100 ns in 10 minutes.
.option klu rshunt=1e15

.control
op
let idd_ma     = -i(VDD) * 1e3
let ibias_ua   = i(VSENSE) * 1e6
let icore_ma   = idd_ma - ibias_ua * 1e-3
let imirror_ma = ibias_ua * 1e-3 * ratio
let vibias_v   = v(IBIAS)
let vint_v     = v(xdut.vint)
let headroom_v = v(VDD) - vint_v
let vcm_v      = v(VCM)
print idd_ma ibias_ua icore_ma imirror_ma vibias_v vint_v headroom_v vcm_v
ac dec 100 1e4 200e6
let gain = mag(v(OUTP) - v(OUTN))
wrdata ac.txt gain
.endc
.end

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
.param ratio     = 160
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

* Start of the operating point at the typical levels, because the
* cross-coupled negative-Gm pairs leave ngspice's gmin and source stepping
* without a solution.
.nodeset v(xdut.vint)=2.49 v(xdut.xap)=1.63 v(xdut.xan)=1.63 v(xdut.xbp)=1.63 v(xdut.xbn)=1.63
+ v(xdut.yap)=0.81 v(xdut.yan)=0.81 v(xdut.ybp)=0.81 v(xdut.ybn)=0.81 v(xdut.nr)=1.63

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

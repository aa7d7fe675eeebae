* ------------------------------------------------------------------------------
* supply.sp   operating point of lpf5 for the supply drops
* ------------------------------------------------------------------------------
* The loads and IBIAS sink are those of the ac bench, and the inputs sit at
* VCM. The op prints every node and the core current, so that
* arclad.bench.drops can read the voltage at each device's terminal in the
* extracted netlist, where each net is split into pieces by its wiring
* resistance.

.param ibias     = 20u
.param cm_offset = 0

* Block
XDUT VDD VSS INP INN OUTP OUTN VCM SLEEP IBIAS lpf5

* Supplies and sleep
VDD    VDD   0 {vdd}
VSS    VSS   0 0
VSLEEP SLEEP 0 0

* Inputs at VCM
EBUF  VCMB 0 VCM 0 1
VCMOS VCMS VCMB {cm_offset}
VINP  INP VCMS 0
VINN  INN VCMS 0

* Loads
CLDP OUTP 0 1p
CLDN OUTN 0 1p

* IBIAS sink
VSENSE IBIAS SINK 0
BSINK  SINK  0 I = {ibias} * (1 - exp(-max(V(SINK), 0) / 0.05))

* Start of the operating point at the typical levels, as in the ac bench.
.nodeset v(xdut.vint)=2.49 v(xdut.xap)=1.63 v(xdut.xan)=1.63 v(xdut.xbp)=1.63 v(xdut.xbn)=1.63
+ v(xdut.yap)=0.81 v(xdut.yan)=0.81 v(xdut.ybp)=0.81 v(xdut.ybn)=0.81 v(xdut.nr)=1.63

.control
op
let core_ma = (-i(VDD) - i(VSENSE)) * 1e3
print all
.endc
.end

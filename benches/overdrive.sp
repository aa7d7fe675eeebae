* ------------------------------------------------------------------------------
* overdrive.sp   recovery of lpf5 from a large differential input
* ------------------------------------------------------------------------------
* The driver, loads and IBIAS sink are those of the wake bench. A
* differential pulse of {pulse_amplitude} for {pulse_width} starts at
* {pulse_start}, and the input then rests. A sine of {tone_amplitude}
* differential peak at {tone_frequency} starts at {tone_start}, and the run
* ends three of its periods later. The post script arclad.bench.overdrive
* reads overdrive.txt and prints the tone's gain over those periods,
* gain_db, and the differential output's mean over them, offset_mv.
* The overdrive study also sets a sine burst of {burst_amplitude} peak at
* {burst_frequency} for {burst_length} from {burst_start}, a whole number of
* periods, and SLEEP high for {sleep_length} from {sleep_start}. Both are off
* in the bench as it stands.
* The steps are at most {step_most}. The study runs its bursts on steps of
* at most 1 ns, because steps of 4 ns left ngspice without a solution on
* some of their fast edges.

.param ibias           = 20u
.param cm_offset       = 0
.param pulse_amplitude = 1.2
.param pulse_start     = 0.5u
.param pulse_width     = 200n
.param burst_amplitude = 0
.param burst_frequency = 5e6
.param burst_start     = 0.5u
.param burst_length    = 1u
.param sleep_start     = 0.5u
.param sleep_length    = 0
.param tone_amplitude  = 0.02
.param tone_frequency  = 1e6
.param tone_start      = 8u
.param step_most       = 10n
.csparam stop      = {tone_start + 3 / tone_frequency}
.csparam step_most = {step_most}

* Block
XDUT VDD VSS INP INN OUTP OUTN VCM SLEEP IBIAS lpf5

* Supplies and sleep
VDD    VDD   0 {vdd}
VSS    VSS   0 0
VSLEEP SLEEP 0 dc 0 pwl(0 0 {sleep_start} 0 {sleep_start + 1n} {vdd * (sleep_length > 0)}
+                       {sleep_start + max(sleep_length, 1n) + 1n} {vdd * (sleep_length > 0)}
+                       {sleep_start + max(sleep_length, 1n) + 2n} 0)

* Driver, the burst as two sines that cancel from its end on
EBUF   VCMB   0      VCM 0 1
VCMOS  VCMS   VCMB   {cm_offset}
VPULSE VIN    VTONE  dc 0 pulse(0 {pulse_amplitude} {pulse_start} 1n 1n {pulse_width})
VTONE  VTONE  VBURST dc 0 sin(0 {tone_amplitude} {tone_frequency} {tone_start})
VBURST VBURST VSTOP  dc 0 sin(0 {burst_amplitude} {burst_frequency} {burst_start})
VSTOP  VSTOP  0      dc 0 sin(0 {-burst_amplitude} {burst_frequency} {burst_start + burst_length})
ESIGP  INP    VCMS   VIN 0 0.5
ESIGN  INN    VCMS   VIN 0 -0.5

* Loads
CLDP OUTP 0 1p
CLDN OUTN 0 1p

* IBIAS sink, on while SLEEP is low
VSENSE IBIAS SINK 0
BSINK  SINK  0 I = {ibias} * max(min(1 - V(SLEEP) / V(VDD), 1), 0)
+                  * (1 - exp(-max(V(SINK), 0) / 0.05))

* Start of the operating point at the typical levels, as in the ac bench.
.nodeset v(xdut.vint)=2.41 v(xdut.xap)=1.60 v(xdut.xan)=1.60 v(xdut.xbp)=1.60 v(xdut.xbn)=1.60
+ v(xdut.yap)=0.835 v(xdut.yan)=0.835 v(xdut.ybp)=0.835 v(xdut.ybn)=0.835 v(xdut.nr)=1.60
+ v(xdut.vb)=0.072 v(xdut.vg3)=0.072 v(xdut.vg11)=0.838 v(xdut.cmi)=0.838 v(xdut.cg3)=0.91
+ v(xdut.cvb)=0.91 v(xdut.ct1)=1.65 v(xdut.ct2)=1.72 v(xdut.cx1)=1.25 v(xdut.cx2)=0.99
+ v(xdut.nb)=0.89 v(xdut.sb)=2.0 v(xdut.sleepb)=3.3

* Solver, as in the ac bench.
.option klu rshunt=1e15

.control
tran 1n $&stop 0 $&step_most
linearize
wrdata overdrive.txt v(INP)-v(INN) v(OUTP)-v(OUTN)
.endc
.end

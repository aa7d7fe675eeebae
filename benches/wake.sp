* ------------------------------------------------------------------------------
* wake.sp   sleep current, wake from sleep and header gate of lpf5
* ------------------------------------------------------------------------------
* The driver, loads and IBIAS sink are those of the ac bench, except that the
* sink follows SLEEP as the receiver's bias generator does. It is off while
* SLEEP is high and turns on within SLEEP's falling edge.
* The op in sleep prints isleep_ua, the whole current drawn from VDD, and
* ibias_sleep_v. The ac run at the awake operating point prints cgate_pf, the
* capacitance on IBIAS, which is MH's gate, with VINT free (design review, DR9
* and DR15). The transient starts in sleep with a differential tone on
* the input, releases SLEEP at {edge} and runs 2 us past it, the wake row's
* limit, saved on a 1 ns step from steps of at most 4 ns. This is the short
* form of the filter layout's datasheet, Section 7, since a timepoint of the
* extracted netlist costs some 30 times one of the schematic. A run of 1.5 us
* past the edge left the sense's slow tail in the settled amplitude at one
* corner (Section 11 of the same datasheet). The post script
* arclad.bench.wake reads wake.txt and prints wake_us and gate_us.

.param ibias          = 20u
.param cm_offset      = 0
.param edge           = 0.2u
.param tone_amplitude = 0.1
.param tone_frequency = 10e6
.csparam sleep_high = {vdd}

* Block
XDUT VDD VSS INP INN OUTP OUTN VCM SLEEP IBIAS lpf5

* Supplies and sleep
VDD    VDD   0 {vdd}
VSS    VSS   0 0
VSLEEP SLEEP 0 dc {vdd} pwl(0 {vdd} {edge} {vdd} {edge + 1n} 0)

* Driver
EBUF  VCMB 0 VCM 0 1
VCMOS VCMS VCMB {cm_offset}
VIN   VIN  0 dc 0 sin(0 {tone_amplitude} {tone_frequency})
ESIGP INP VCMS VIN 0 0.5
ESIGN INN VCMS VIN 0 -0.5

* Loads
CLDP OUTP 0 1p
CLDN OUTN 0 1p

* IBIAS sink, on while SLEEP is low
VSENSE IBIAS SINK 0
BSINK  SINK  0 I = {ibias} * max(min(1 - V(SLEEP) / V(VDD), 1), 0)
+                  * (1 - exp(-max(V(SINK), 0) / 0.05))

* Probe of the header gate, for the ac run alone
IGATE 0 IBIAS dc 0 ac 1

* Start of the sleep operating point at the sleep levels, because at mos_ss
* and 0 C the sub-picoampere leakage leaves gmin and source stepping without
* a solution, and ngspice's transient fallback then prints a supply current
* of some microamperes that no device carries. IBIAS starts at VDD, where
* the sleep switch holds it. A port is set by its name in the bench.
.nodeset v(xdut.vint)=0.02 v(xdut.xap)=0.004 v(xdut.xan)=0.004 v(xdut.xbp)=0.004 v(xdut.xbn)=0.004
+ v(outp)=0.004 v(outn)=0.004 v(xdut.yap)=0.001 v(xdut.yan)=0.001 v(xdut.ybp)=0.001
+ v(xdut.ybn)=0.001 v(xdut.nr)=0.002 v(vcm)=0.0002 v(ibias)={vdd}

.control
* Sleep
op
let isleep_ua     = -i(VDD) * 1e6
let ibias_sleep_v = v(IBIAS)
print isleep_ua ibias_sleep_v

* Header gate, awake. The awake op and the transient run on KLU, with
* rshunt as in the ac bench. The sleep op stays on the default solver,
* because on the extract at ss_cold_low KLU gave -10.5 pA where the default
* solver gives +1.3 pA. Nothing runs on the default solver after KLU,
* because a run that went back to it with rshunt unset stopped ngspice 45
* with a segmentation fault.
alter VSLEEP dc = 0
option klu
option rshunt = 1e15
ac lin 1 1e6 1e6
let cgate_pf = real(imag(1 / v(IBIAS)) / (2 * pi * frequency)) * 1e12
print cgate_pf

* Wake, on a uniform step for the post script
alter VSLEEP dc = sleep_high
tran 1n 2.2u 0 4n
linearize
wrdata wake.txt v(SLEEP) v(INP)-v(INN) v(OUTP) v(OUTN) v(IBIAS) v(VDD)
.endc
.end

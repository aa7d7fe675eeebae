* ------------------------------------------------------------------------------
* tone.sp   one sine through lpf5, for the transient check of f-3dB
* ------------------------------------------------------------------------------
* The driver, loads and IBIAS sink are those of the ac bench, and the
* differential input is a sine of {tone_amplitude} peak at {tone_frequency}.
* The run writes tone.txt with the input and the differential output for
* python3 -m arclad.bench.tone, which reads them over the settled cycles.
* It is not a sign-off bench. The sine is 10 mV peak, because 50 mV already
* compressed the gain at 1.5 times f-3dB by 0.2 dB against the .ac one.

.param ibias          = 20u
.param cm_offset      = 0
.param tone_amplitude = 0.01
.param tone_frequency = 1e6

* Block
XDUT VDD VSS INP INN OUTP OUTN VCM SLEEP IBIAS lpf5

* Supplies and sleep
VDD    VDD   0 {vdd}
VSS    VSS   0 0
VSLEEP SLEEP 0 0

* Driver
EBUF  VCMB 0 VCM 0 1
VCMOS VCMS VCMB {cm_offset}
VIN   VIN  0 dc 0 sin(0 {tone_amplitude} {tone_frequency})
ESIGP INP VCMS VIN 0 0.5
ESIGN INN VCMS VIN 0 -0.5

* Loads
CLDP OUTP 0 1p
CLDN OUTN 0 1p

* IBIAS sink
BSINK IBIAS 0 I = {ibias} * (1 - exp(-max(V(IBIAS), 0) / 0.05))

* Start of the operating point at the typical levels, as in the ac bench.
.nodeset v(xdut.vint)=2.49 v(xdut.xap)=1.63 v(xdut.xan)=1.63 v(xdut.xbp)=1.63 v(xdut.xbn)=1.63
+ v(xdut.yap)=0.81 v(xdut.yan)=0.81 v(xdut.ybp)=0.81 v(xdut.ybn)=0.81 v(xdut.nr)=1.63

.control
tran 0.1n 3u 0 0.1n
linearize
wrdata tone.txt v(INP)-v(INN) v(OUTP)-v(OUTN)
.endc
.end

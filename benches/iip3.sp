* ------------------------------------------------------------------------------
* iip3.sp   in-band two-tone intermodulation of lpf5
* ------------------------------------------------------------------------------
* The driver, loads and IBIAS sink are those of the ac bench. Two tones at 7
* and 8 MHz, each of {tone_amplitude} differential peak, drive the input
* about VCM. The run settles for {settle} and then saves two whole periods
* of 1 MHz, the tones' spacing, on a uniform 1 ns step from steps of at most
* 2 ns, the short form of the filter layout's datasheet, Section 7. The
* block settles within 0.4 us, but a high-Q sizing of the alpha study rings
* longer and leaves its ringing in the floor between the products, so the
* alpha study runs the bench with settle = 1u. The tone level
* sits where the third-order products rise 3 dB per dB, which make
* xcheck-iip3 checks against a level 6 dB lower. The post script
* arclad.bench.iip3 reads iip3.txt and prints iip3_dbm, the lesser of the
* two products' intercepts.

.param ibias          = 20u
.param cm_offset      = 0
.param tone_amplitude = 0.025
.param settle         = 0.4u
.csparam settle = {settle}
.csparam stop   = {settle + 2u}

* Block
XDUT VDD VSS INP INN OUTP OUTN VCM SLEEP IBIAS lpf5

* Supplies and sleep
VDD    VDD   0 {vdd}
VSS    VSS   0 0
VSLEEP SLEEP 0 0

* Driver
EBUF  VCMB  0    VCM 0 1
VCMOS VCMS  VCMB {cm_offset}
VLOW  VIN   VMID dc 0 sin(0 {tone_amplitude} 7e6)
VHIGH VMID  0    dc 0 sin(0 {tone_amplitude} 8e6)
ESIGP INP   VCMS VIN 0 0.5
ESIGN INN   VCMS VIN 0 -0.5

* Loads
CLDP OUTP 0 1p
CLDN OUTN 0 1p

* IBIAS sink
VSENSE IBIAS SINK 0
BSINK  SINK  0 I = {ibias} * (1 - exp(-max(V(SINK), 0) / 0.05))

* Start of the operating point at the typical levels, as in the ac bench.
.nodeset v(xdut.vint)=2.41 v(xdut.xap)=1.60 v(xdut.xan)=1.60 v(xdut.xbp)=1.60 v(xdut.xbn)=1.60
+ v(xdut.yap)=0.835 v(xdut.yan)=0.835 v(xdut.ybp)=0.835 v(xdut.ybn)=0.835 v(xdut.nr)=1.60
+ v(xdut.vb)=0.072 v(xdut.vg3)=0.072 v(xdut.vg11)=0.838 v(xdut.cmi)=0.838 v(xdut.cg3)=0.91
+ v(xdut.cvb)=0.91 v(xdut.ct1)=1.65 v(xdut.ct2)=1.72 v(xdut.cx1)=1.25 v(xdut.cx2)=0.99
+ v(xdut.nb)=0.89 v(xdut.sb)=2.0 v(xdut.sleepb)=3.3

* Solver, as in the ac bench.
.option klu rshunt=1e15

.control
tran 1n $&stop $&settle 2n
linearize
wrdata iip3.txt v(INP)-v(INN) v(OUTP)-v(OUTN)
.endc
.end

* ------------------------------------------------------------------------------
* wells_bench.sp   junctions of the small wells case at two levels
* ------------------------------------------------------------------------------
* XAP is held at 1.6 V and YAP at 0.835 V through their inputs, and each
* input's current at 1 MHz gives the capacitance of its half's wells.

XDUT VDD VSS INP INN OUTP OUTN VCM SLEEP IBIAS lpf5

VDD    VDD   0 {vdd}
VSS    VSS   0 0
VVCM   VCM   0 0
VSLEEP SLEEP 0 0
VIBIAS IBIAS 0 0
VINP   INP   0 dc 1.6   ac 1
VINN   INN   0 dc 0.835 ac 1

.control
ac lin 1 1meg 1meg
let xap_f = -imag(i(vinp)) / (2 * pi * 1e6)
let yap_f = -imag(i(vinn)) / (2 * pi * 1e6)
echo "wells_xap_f = $&xap_f"
echo "wells_yap_f = $&yap_f"
.endc
.end

* ------------------------------------------------------------------------------
* sense.sp   common-mode sense of lpf5 and the filter's response
* ------------------------------------------------------------------------------
* The driver, loads and IBIAS sink are those of the ac bench. The input's
* common mode is VCM plus {cm_offset}. The operating point prints the
* sense's levels, its errors against VB plus the offset at VG3 and VCM plus
* half the offset at VG11, and the small-signal values of its devices, for
* the hand calculation of its path gains. The ac run writes ac.txt for the
* post script arclad.bench.response.
* The device probes name the schematic's instances, so the bench runs on
* the schematic alone. arclad.study.sense runs it; sign-off does not.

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

* Start of the operating point at the typical levels, as in the ac bench
.nodeset v(xdut.vint)=2.41 v(xdut.xap)=1.57 v(xdut.xan)=1.57 v(xdut.xbp)=1.57 v(xdut.xbn)=1.57
+ v(xdut.yap)=0.78 v(xdut.yan)=0.78 v(xdut.ybp)=0.78 v(xdut.ybn)=0.78 v(xdut.nr)=1.6

.control
op
let idd_ma        = -i(VDD) * 1e3
let icore_ma      = idd_ma - i(VSENSE) * 1e3
let vint_v        = v(xdut.vint)
let headroom_v    = v(VDD) - vint_v
let vcm_v         = v(VCM)
let vb_v          = v(xdut.vb)
let vg3_v         = v(xdut.vg3)
let vg11_v        = v(xdut.vg11)
let offset_mv     = ((v(INP) + v(INN)) / 2 - v(VCM)) * 1e3
let error_mv      = (v(xdut.vg3) - v(xdut.vb)) * 1e3 - offset_mv
let half_error_mv = (v(xdut.vg11) - v(VCM)) * 1e3 - offset_mv / 2
print idd_ma icore_ma vint_v headroom_v vcm_v vb_v vg3_v vg11_v offset_mv error_mv half_error_mv

* Small-signal values for the hand calculation
let gm_sc1  = @n.xdut.xsc1.nsg13_hv_pmos[gm]
let gm_sc2  = @n.xdut.xsc2.nsg13_hv_pmos[gm]
let gm_sc3  = @n.xdut.xsc3.nsg13_hv_pmos[gm]
let gm_sc4  = @n.xdut.xsc4.nsg13_hv_pmos[gm]
let gds_sc2 = @n.xdut.xsc2.nsg13_hv_pmos[gds]
let gds_sc3 = @n.xdut.xsc3.nsg13_hv_pmos[gds]
let gds_sn2 = @n.xdut.xsn2.nsg13_hv_nmos[gds]
let gm_sfa  = @n.xdut.xsfa.nsg13_hv_pmos[gm]
let gds_sfa = @n.xdut.xsfa.nsg13_hv_pmos[gds]
let gds_sta = @n.xdut.xsta.nsg13_hv_pmos[gds]
let gm_so   = @n.xdut.xso.nsg13_hv_nmos[gm]
let gmb_so  = @n.xdut.xso.nsg13_hv_nmos[gmb]
let gds_so  = @n.xdut.xso.nsg13_hv_nmos[gds]
print gm_sc1 gm_sc2 gm_sc3 gm_sc4 gds_sc2 gds_sc3 gds_sn2 gm_sfa gds_sfa gds_sta gm_so gmb_so gds_so

ac dec 100 1e4 200e6
let gain = mag(v(OUTP) - v(OUTN))
wrdata ac.txt gain
.endc
.end

* ------------------------------------------------------------------------------
* leakage.sp   sleep current of lpf5 by device
* ------------------------------------------------------------------------------
* The block sleeps as in the wake bench's op, with SLEEP at VDD, the IBIAS
* sink off and the same driver and loads. The device probes name the
* schematic's instances, so the deck runs on the schematic only and is not
* a sign-off bench. Each figure in uA is the whole drain current of a device
* with its source on VDD, and MH's is split into its channel current and
* its gate-induced drain leakage. sense_ua adds up the devices of the
* common-mode sense with a terminal on VDD, each PMOS with the junction
* current of its well, which its drain current leaves out. The deck is run
* at mos_ff, 80 C and 3.63 V, where the sleep current is greatest.

.param ibias = 20u

* Block
XDUT VDD VSS INP INN OUTP OUTN VCM SLEEP IBIAS lpf5

* Supplies and sleep
VDD    VDD   0 {vdd}
VSS    VSS   0 0
VSLEEP SLEEP 0 {vdd}

* Driver
EBUF  VCMB 0 VCM 0 1
ESIGP INP VCMB 0 0 1
ESIGN INN VCMB 0 0 1

* Loads
CLDP OUTP 0 1p
CLDN OUTN 0 1p

* IBIAS sink, off while SLEEP is high
BSINK IBIAS 0 I = {ibias} * max(min(1 - V(SLEEP) / V(VDD), 1), 0)
+                   * (1 - exp(-max(V(IBIAS), 0) / 0.05))

.control
op
let isleep_ua     = -i(VDD) * 1e6
let mh_ua         = @n.xdut.xmh.nsg13_hv_pmos[ide] * 1e6
let mh_channel_ua = @n.xdut.xmh.nsg13_hv_pmos[ids] * 1e6
let mh_gidl_ua    = @n.xdut.xmh.nsg13_hv_pmos[igidl] * 1e6
let mp_ua         = @n.xdut.xmp.nsg13_hv_pmos[ide] * 1e6
let ms_ua         = @n.xdut.xms.nsg13_hv_pmos[ide] * 1e6
let mb_ua         = @n.xdut.xmb.nsg13_hv_pmos[ide] * 1e6
let mh_vds_v      = @n.xdut.xmh.nsg13_hv_pmos[vds]
let sense_ua      = (@n.xdut.xsb1.nsg13_hv_pmos[ide] - @n.xdut.xsb1.nsg13_hv_pmos[ibe]
+                  + @n.xdut.xsb4.nsg13_hv_pmos[ide] - @n.xdut.xsb4.nsg13_hv_pmos[ibe]
+                  + @n.xdut.xst1.nsg13_hv_pmos[ide] - @n.xdut.xst1.nsg13_hv_pmos[ibe]
+                  + @n.xdut.xst2.nsg13_hv_pmos[ide] - @n.xdut.xst2.nsg13_hv_pmos[ibe]
+                  + @n.xdut.xsta.nsg13_hv_pmos[ide] - @n.xdut.xsta.nsg13_hv_pmos[ibe]
+                  + @n.xdut.xstb.nsg13_hv_pmos[ide] - @n.xdut.xstb.nsg13_hv_pmos[ibe]
+                  + @n.xdut.xso.nsg13_hv_nmos[ide]) * 1e6
print isleep_ua mh_ua mh_channel_ua mh_gidl_ua mp_ua ms_ua mb_ua mh_vds_v sense_ua
.endc
.end

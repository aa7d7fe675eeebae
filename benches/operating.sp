* ------------------------------------------------------------------------------
* operating.sp   operating point of lpf5 with its device currents
* ------------------------------------------------------------------------------
* The driver and the IBIAS sink are those of the ac bench. The device probes
* name the schematic's instances, so the deck runs on the schematic only and
* is not a sign-off bench. MH is in saturation while mh_vds_v exceeds
* mh_vdss_v. cm_offset_mv is the natural input common mode, where Md carries
* the current of M2, less VCM.

.param ibias = 20u

* Block
XDUT VDD VSS INP INN OUTP OUTN VCM SLEEP IBIAS lpf5

* Supplies and sleep
VDD    VDD   0 {vdd}
VSS    VSS   0 0
VSLEEP SLEEP 0 0

* Driver
EBUF  INP 0 VCM 0 1
EBUFN INN 0 VCM 0 1

* IBIAS sink
BSINK IBIAS 0 I = {ibias} * (1 - exp(-max(V(IBIAS), 0) / 0.05))

* Start of the operating point at the typical levels, because the
* cross-coupled negative-Gm pairs leave ngspice's gmin and source stepping
* without a solution.
.nodeset v(xdut.vint)=2.49 v(xdut.xap)=1.63 v(xdut.xan)=1.63 v(xdut.xbp)=1.63 v(xdut.xbn)=1.63
+ v(xdut.yap)=0.81 v(xdut.yan)=0.81 v(xdut.ybp)=0.81 v(xdut.ybn)=0.81 v(xdut.nr)=1.63

.control
op
let md           = @n.xdut.xmdp.nsg13_hv_pmos[ids]
let m2           = @n.xdut.xm2p.nsg13_hv_pmos[ids]
let gm_md        = @n.xdut.xmdp.nsg13_hv_pmos[gm]
let m1           = @n.xdut.xm1p.nsg13_hv_pmos[ids]
let m5           = @n.xdut.xm5p.nsg13_hv_pmos[ids]
let m9           = @n.xdut.xm9p.nsg13_hv_pmos[ids]
let mr1          = @n.xdut.xmr1.nsg13_hv_pmos[ids]
let idd_ma       = -i(VDD) * 1e3
let vcm_v        = v(VCM)
let cm_offset_mv = (md - m2) / gm_md * 1e3
let header_ma    = @n.xdut.xmh.nsg13_hv_pmos[ids] * 1e3
let branches_ma  = (2 * (m1 + m5 + m9) + mr1) * 1e3
let headroom_v   = v(VDD) - v(xdut.vint)
let mh_vds_v     = @n.xdut.xmh.nsg13_hv_pmos[vds]
let mh_vdss_v    = @n.xdut.xmh.nsg13_hv_pmos[vdss]
print idd_ma vcm_v cm_offset_mv header_ma branches_ma headroom_v mh_vds_v mh_vdss_v
.endc
.end

* ------------------------------------------------------------------------------
* fdai_q.sp   one FDAI between two negative-Gm cells, tt 27 C
* ------------------------------------------------------------------------------
* VINT is an ideal source. The bench studies the FDAI alone and is not part
* of a signed-off block. The run folder holds fdai.spice from arclad build fdai
* and point.param, which sets vint, nfx and nfz. The echoes name the devices
* of FDAI 1 (M1, M2, M4 and M3).

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.include fdai.spice
.include point.param

* Supply and ground
VINT  VINT 0 {vint}
VSS   VSS  0 0

* Negative-Gm cells at X and Z
.if (nfx > 0)
XNGMX XP XN VINT ngm nf={nfx}
.endif
XNGMZ ZP ZN VINT ngm nf={nfz}

* FDAI with its port currents sensed
VSXP  XP XFP 0
VSXN  XN XFN 0
VSZP  ZP ZFP 0
VSZN  ZN ZFN 0
XFDAI XFP XFN ZFP ZFN VSS VSS fdai

* Z held for ac
CHZP  ZP 0 1
CHZN  ZN 0 1

* Differential drive of X through 1 F, open at DC
VIN   IN 0 dc 0 ac 1
EDP   DP 0 IN 0 0.5
EDN   DN 0 IN 0 -0.5
VDP   DP DPS 0
CDP   DPS XP 1
CDN   DN XN 1

* Port currents as voltages for .noise
HXP   SXP 0 VSXP 1
HXN   SXN 0 VSXN 1
HZP   SZP 0 VSZP 1
HZN   SZN 0 VSZN 1
BSH   SH  0 V = V(SXP) - V(SXN) - V(SZP) + V(SZN)

.csparam nfx={nfx}

.control
op
if nfx > 0
  echo "m1 $&@n.xngmx.xm1p.nsg13_hv_pmos[ids] $&@n.xngmx.xm1p.nsg13_hv_pmos[gm] $&@n.xngmx.xm1p.nsg13_hv_pmos[gds]"
else
  echo "m1 0 0 0"
end
echo "levels $&v(VINT) $&v(XP) $&v(xfdai.yp) $&v(ZP)"
echo "m2 $&@n.xfdai.xm2p.nsg13_hv_pmos[ids] $&@n.xfdai.xm2p.nsg13_hv_pmos[gm] $&@n.xfdai.xm2p.nsg13_hv_pmos[gds]"
echo "m4 $&@n.xfdai.xm4p.nsg13_hv_pmos[ids] $&@n.xfdai.xm4p.nsg13_hv_pmos[gm] $&@n.xfdai.xm4p.nsg13_hv_pmos[gds]"
echo "m3 $&@n.xfdai.xm3p.nsg13_hv_pmos[ids] $&@n.xfdai.xm3p.nsg13_hv_pmos[gm] $&@n.xfdai.xm3p.nsg13_hv_pmos[gds]"
ac dec 100 1e3 1e10
let z = (v(XP) - v(XN)) / i(VDP)
let zre = real(z)
let zim = imag(z)
meas ac x1m find zim at=1e6
meas ac r1m find zre at=1e6
meas ac x20m find zim at=20e6
meas ac r20m find zre at=20e6
wrdata impedance.txt zre zim
destroy all
noise v(SZP,SZN) VIN lin 1 1e6 1e6
setplot noise1
echo "series $&inoise_spectrum"
destroy all
noise v(SH) VIN lin 1 1e6 1e6
setplot noise1
echo "shunt $&onoise_spectrum"
.endc
.end

# ------------------------------------------------------------------------------
# tech.py   SG13G2 layers and layout rules used by the generators
# ------------------------------------------------------------------------------
"""Layer numbers and rule values of the IHP SG13G2 kit.

Every value is taken from the kit's KLayout DRC deck (the main deck's rule
table and the maximal deck) and carries the name of its rule in the SG13G2
Layout Rules. Lengths are in micrometres. The generators convert them to
database units with ``nm``.
"""

from dataclasses import dataclass

KIT = "ihp-sg13g2"
DBU = 0.001


@dataclass(frozen=True)
class Rule:
    name: str
    value: float


def nm(quantity):
    """A length in um, or a Rule, in integer database units (nm)."""
    value = quantity.value if isinstance(quantity, Rule) else quantity
    return int(round(value / DBU))


# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------

ACTIV          = (1, 0)
GATPOLY        = (5, 0)
CONT           = (6, 0)
NSD            = (7, 0)
METAL1         = (8, 0)
METAL1_TEXT    = (8, 25)
METAL2         = (10, 0)
METAL2_TEXT    = (10, 25)
PSD            = (14, 0)
VIA1           = (19, 0)
SALBLOCK       = (28, 0)
VIA2           = (29, 0)
METAL3         = (30, 0)
METAL3_TEXT    = (30, 25)
NWELL          = (31, 0)
MIM            = (36, 0)
THICKGATEOX    = (44, 0)
VIA3           = (49, 0)
METAL4         = (50, 0)
METAL4_TEXT    = (50, 25)
VIA4           = (66, 0)
METAL5         = (67, 0)
METAL5_TEXT    = (67, 25)
EXTBLOCK       = (111, 0)
TOPVIA1        = (125, 0)
TOPMETAL1      = (126, 0)
TOPMETAL1_TEXT = (126, 25)
POLYRES        = (128, 0)
TOPVIA2        = (133, 0)
TOPMETAL2      = (134, 0)
TOPMETAL2_TEXT = (134, 25)
VMIM           = (129, 0)
PRBOUNDARY     = (189, 0)

# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

GRID                    = Rule("OffGrid", 0.005)

ACTIV_WIDTH             = Rule("Act.a", 0.15)
ACTIV_SPACE             = Rule("Act.b", 0.21)
ACTIV_EXTENSION         = Rule("Act.c", 0.23)

NWELL_WIDTH             = Rule("NW.a", 0.62)
NWELL_SPACE_OTHER       = Rule("NW.b1", 1.8)
NWELL_ENCLOSE_PHV       = Rule("NW.c1", 0.62)
NWELL_ENCLOSE_TIE       = Rule("NW.e", 0.24)
NWELL_ENCLOSE_TIE_HV    = Rule("NW.e1", 0.62)
NWELL_SPACE_NACTIV_HV   = Rule("NW.d1", 0.62)
NWELL_SPACE_PTIE        = Rule("NW.f", 0.24)
NWELL_SPACE_PTIE_HV     = Rule("NW.f1", 0.62)

THICKOX_OVER_ACTIV      = Rule("TGO.a", 0.27)
THICKOX_OVER_GATE       = Rule("TGO.c", 0.34)
THICKOX_SPACE           = Rule("TGO.e", 0.86)
THICKOX_SPACE_ACTIV     = Rule("TGO.b", 0.27)

POLY_LENGTH_HV_NMOS     = Rule("Gat.a3", 0.45)
POLY_LENGTH_HV_PMOS     = Rule("Gat.a4", 0.40)
POLY_SPACE              = Rule("Gat.b", 0.18)
POLY_ENDCAP             = Rule("Gat.c", 0.18)
POLY_SPACE_ACTIV        = Rule("Gat.d", 0.07)

PSD_SPACE               = Rule("pSD.b", 0.31)
PSD_ENCLOSE_PACTIV      = Rule("pSD.c", 0.18)
PSD_ENCLOSE_PTIE        = Rule("pSD.c1", 0.03)
PSD_SPACE_NACTIV        = Rule("pSD.d", 0.18)
PSD_SPACE_NTIE          = Rule("pSD.d1", 0.03)
PSD_ENCLOSE_GATE_HV     = Rule("pSD.i1", 0.40)
PSD_SPACE_NGATE_HV      = Rule("pSD.j1", 0.40)

EXTBLOCK_SPACE_PSD      = Rule("EXTB.c", 0.31)
SALBLOCK_OVER_POLY      = Rule("Sal.c", 0.20)

RHIGH_WIDTH             = Rule("Rhi.a", 0.50)
RHIGH_IMPLANT_ENCLOSE   = Rule("Rhi.c", 0.18)
RHIGH_SALBLOCK_CONT     = Rule("Rhi.d", 0.20)
RHIGH_EXTBLOCK_ENCLOSE  = Rule("Rhi.e", 0.18)

CONT_SIZE               = Rule("Cnt.a", 0.16)
CONT_SPACE              = Rule("Cnt.b", 0.18)
ACTIV_ENCLOSE_CONT      = Rule("Cnt.c", 0.07)
POLY_ENCLOSE_CONT       = Rule("Cnt.d", 0.07)
POLY_CONT_SPACE_ACT     = Rule("Cnt.e", 0.14)
ACTIV_CONT_SPACE_POLY   = Rule("Cnt.f", 0.11)
PSD_SPACE_NCONT         = Rule("Cnt.g1", 0.09)

METAL1_WIDTH            = Rule("M1.a", 0.16)
METAL1_SPACE            = Rule("M1.b", 0.18)
METAL1_ENDCAP_CONT      = Rule("M1.c1", 0.05)
METAL1_AREA             = Rule("M1.d", 0.09)

VIA1_SIZE               = Rule("V1.a", 0.19)
VIA1_SPACE              = Rule("V1.b", 0.22)
METAL1_ENCLOSE_VIA1     = Rule("V1.c", 0.01)
METAL1_ENDCAP_VIA1      = Rule("V1.c1", 0.05)

METAL2_WIDTH            = Rule("M2.a", 0.20)
METAL2_SPACE            = Rule("M2.b", 0.21)
METAL2_ENCLOSE_VIA1     = Rule("M2.c", 0.005)
METAL2_ENDCAP_VIA1      = Rule("M2.c1", 0.05)

METAL5_SPACE_10UM       = Rule("M5.f", 0.60)

VIAN_SIZE               = Rule("Vn.a", 0.19)
VIAN_SPACE              = Rule("Vn.b", 0.22)
VIAN_SPACE_ARRAY        = Rule("Vn.b1", 0.29)

TOPVIA1_SIZE            = Rule("TV1.a", 0.42)
TOPVIA1_SPACE           = Rule("TV1.b", 0.42)
METAL5_ENCLOSE_TV1      = Rule("TV1.c", 0.10)
TOPMETAL1_ENCLOSE_TV1   = Rule("TV1.d", 0.42)

TOPMETAL1_WIDTH         = Rule("TM1.a", 1.64)
TOPMETAL1_SPACE         = Rule("TM1.b", 1.64)

TOPVIA2_SIZE            = Rule("TV2.a", 0.90)
TOPVIA2_SPACE           = Rule("TV2.b", 1.06)
TOPMETAL1_ENCLOSE_TV2   = Rule("TV2.c", 0.50)
TOPMETAL2_ENCLOSE_TV2   = Rule("TV2.d", 0.50)

TOPMETAL2_WIDTH         = Rule("TM2.a", 2.00)

MIM_WIDTH               = Rule("MIM.a", 1.14)
MIM_SPACE               = Rule("MIM.b", 0.60)
METAL5_ENCLOSE_MIM      = Rule("MIM.c", 0.60)
MIM_ENCLOSE_VIA         = Rule("MIM.d", 0.36)
TOPMETAL1_SPACE_MIM     = Rule("MIM.e", 0.60)
MIM_AREA_LEAST          = Rule("MIM.f", 1.30)
MIM_AREA_MOST           = Rule("MIM.g", 5625.0)

LATCHUP_NTIE_REACH      = Rule("LU.a", 20.0)
LATCHUP_PTIE_REACH      = Rule("LU.b", 20.0)


def rules():
    """Every Rule defined in this module, by attribute name."""
    return {name: value for name, value in globals().items() if isinstance(value, Rule)}


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

DEVICES = {
    "sg13_hv_pmos": {"min_length": POLY_LENGTH_HV_PMOS, "tie_reach": LATCHUP_NTIE_REACH, "tie": "n-well tie"},
    "sg13_hv_nmos": {"min_length": POLY_LENGTH_HV_NMOS, "tie_reach": LATCHUP_PTIE_REACH, "tie": "substrate tie"},
}

# The layout rules draw Vmim as TopVia1 in their MIM figure, so a Vmim is
# sized, spaced and enclosed by the TopVia1 and MIM.d rules.
VMIM_SIZE  = TOPVIA1_SIZE
VMIM_SPACE = TOPVIA1_SPACE

# Area and edge capacitance of cap_cmim at typical, from the kit's
# cornerCAP.lib and the CJSW of cmim_core in capacitors_mod.lib.
CMIM_FARAD_PER_UM2 = 1.5e-15
CMIM_FARAD_PER_UM  = 0.04e-15

# rhigh at typical, from the kit's resistors_mod.lib and cornerRES.lib. The
# subcircuit narrows w by 0.04 um and its r3_cmc model by xw = 0.04 um more,
# and each end adds rzspec / w.
RHIGH_OHM_PER_SQUARE = 1360.0
RHIGH_END_OHM_METRE  = 80e-6
RHIGH_WIDTH_LOSS     = 0.08

# The least body length of the kit's rhigh PCell (rhigh_minL of its
# sg13g2_tech.json), which the DRC deck does not hold.
RHIGH_LEAST_LENGTH = 0.96

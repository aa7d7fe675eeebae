# ------------------------------------------------------------------------------
# sense.py   devices and resistors of the input common-mode sense
# ------------------------------------------------------------------------------
"""The common-mode sense of lpf5 (arclad architecture, Section 1.2).

VB is the tap of a divider from VINT and feeds MR3 and the follower SFB.
Two resistors average INP and INN at CMI. A differential difference
amplifier compares CMI against VCM (pair SC1, SC2) with VG3 against VB,
each shifted up by a matched follower (pair SC3, SC4). Its mirror SN1, SN2
drives the follower SO, whose source is VG3, the gate of M3 and M7 of both
halves, loaded by RA. The loop holds VG3 at VB plus the input's offset
from VCM. Four equal resistors from INP, INN and twice from VCM set VG11,
the gate of M11, at VCM plus half of that offset.

The bias comes from the IBIAS line through SB1 and the NMOS mirror SB2,
SB3 into the diode SB4, whose line SB feeds the tails and the followers'
sources. SB4 and its copies run at about 0.6 V of overdrive, so that their
mismatch moves the followers' currents, and with them the offset, least.
In sleep the IBIAS line stands at VDD, so every branch is off, and SSL
holds CX2 at VSS so that SO cannot conduct.
"""

from dataclasses import dataclass

from arclad.prim import res

# ------------------------------------------------------------------------------
# Devices, sizes in um
# ------------------------------------------------------------------------------

PMOS = "sg13_hv_pmos"
NMOS = "sg13_hv_nmos"


@dataclass(frozen=True)
class Device:
    name:   str
    drain:  str
    gate:   str
    source: str
    bulk:   str
    model:  str
    w:      float
    l:      float
    nf:     int
    role:   str


DEVICES = (
    Device("SB1", "NB",  "IBIAS", "VDD", "VDD", PMOS, 4,  0.6, 1, "bias from the IBIAS line"),
    Device("SB2", "NB",  "NB",    "VSS", "VSS", NMOS, 4,  2,   1, "bias mirror diode"),
    Device("SB3", "SB",  "NB",    "VSS", "VSS", NMOS, 4,  2,   1, "bias mirror"),
    Device("SB4", "SB",  "SB",    "VDD", "VDD", PMOS, 8,  5,   1, "bias line diode"),
    Device("ST1", "CT1", "SB",    "VDD", "VDD", PMOS, 8,  5,   1, "tail of SC1 and SC2"),
    Device("ST2", "CT2", "SB",    "VDD", "VDD", PMOS, 8,  5,   1, "tail of SC3 and SC4"),
    Device("STA", "CG3", "SB",    "VDD", "VDD", PMOS, 8,  5,   1, "source of SFA"),
    Device("STB", "CVB", "SB",    "VDD", "VDD", PMOS, 8,  5,   1, "source of SFB"),
    Device("SC1", "CX1", "CMI",   "CT1", "CT1", PMOS, 40, 4,   4, "input common mode"),
    Device("SC2", "CX2", "VCM",   "CT1", "CT1", PMOS, 40, 4,   4, "VCM"),
    Device("SC3", "CX2", "CG3",   "CT2", "CT2", PMOS, 40, 4,   4, "VG3 shifted"),
    Device("SC4", "CX1", "CVB",   "CT2", "CT2", PMOS, 40, 4,   4, "VB shifted"),
    Device("SFA", "VSS", "VG3",   "CG3", "CG3", PMOS, 80, 5,   8, "follower of VG3"),
    Device("SFB", "VSS", "VB",    "CVB", "CVB", PMOS, 80, 5,   8, "follower of VB"),
    Device("SN1", "CX1", "CX1",   "VSS", "VSS", NMOS, 12, 30,  1, "mirror diode"),
    Device("SN2", "CX2", "CX1",   "VSS", "VSS", NMOS, 12, 30,  1, "mirror output"),
    Device("SO",  "VDD", "CX2",   "VG3", "VSS", NMOS, 10, 10,  1, "output follower"),
    Device("SCC", "VDD", "CX2",   "VDD", "VDD", PMOS, 8,  4,   1, "compensation of CX2"),
    Device("SSL", "CX2", "SLEEP", "VSS", "VSS", NMOS, 1,  0.45, 1, "CX2 held at VSS in sleep"),
)

# ------------------------------------------------------------------------------
# Resistors, kit rhigh bars in series, sizes in um
# ------------------------------------------------------------------------------

MODEL = "rhigh"


@dataclass(frozen=True)
class Resistor:
    name:  str
    plus:  str
    minus: str
    w:     float
    l:     float
    bars:  int
    role:  str

    @property
    def ohms(self):
        """Resistance at typical by the kit's rhigh model, as the resistor primitive draws it."""
        return res.check(f"{self.w:g}u", f"{self.l:g}u", self.bars).ohms


RESISTORS = (
    Resistor("RC1", "INP",  "CMI",  0.5, 24.5, 3,  "INP to the average"),
    Resistor("RC2", "INN",  "CMI",  0.5, 24.5, 3,  "INN to the average"),
    Resistor("RN1", "INP",  "VG11", 0.5, 24.5, 3,  "INP to VG11"),
    Resistor("RN2", "INN",  "VG11", 0.5, 24.5, 3,  "INN to VG11"),
    Resistor("RN3", "VCM",  "VG11", 0.5, 24.5, 3,  "VCM to VG11"),
    Resistor("RN4", "VCM",  "VG11", 0.5, 24.5, 3,  "VCM to VG11"),
    Resistor("RB1", "VINT", "VB",   0.5, 30,   12, "upper divider"),
    Resistor("RB2", "VB",   "VSS",  0.5, 10.5, 1,  "lower divider"),
    Resistor("RA",  "VG3",  "VSS",  1.0, 10,   1,  "load of SO"),
)

PATH_GAINS     = {"VG3": 1.0, "VG11": 0.5}
ERROR_LIMIT_MV = 6.0

# ------------------------------------------------------------------------------
# Matched pairs as the layout draws them
# ------------------------------------------------------------------------------

# Each pair is drawn point-symmetric with DUMMIES dummy fingers at each end
# of its row, and the schematic lists those fingers.
PAIRS   = (("SC1", "SC2"), ("SC3", "SC4"), ("SFA", "SFB"), ("STA", "STB"), ("ST1", "ST2"),
           ("SN1", "SN2"), ("SB2", "SB3"))
DUMMIES = 1


def resistor(name):
    return next(item for item in RESISTORS if item.name == name)


def divider():
    """VB over VINT at typical."""
    upper, lower = resistor("RB1").ohms, resistor("RB2").ohms
    return lower / (upper + lower)

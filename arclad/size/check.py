# ------------------------------------------------------------------------------
# check.py   sizing cross-check against an ngspice run of the core
# ------------------------------------------------------------------------------
"""Cross-check of the sizing report against ngspice.

The sized core is rendered with kit transistors and ideal capacitors, fed
by an ideal header current into VINT, and driven differentially about VCM
through an ideal buffer. The common-mode sense is ideal too, VB the
report's fraction of VINT on M3, M7 and MR3, and VCM on M11, as the sense
gives them with the input at VCM. Two decks run at one corner. The first gives VCM,
VINT, the DC gain, the -3 dB frequency and the input-referred noise at
1 MHz, and the currents of Md and M2, whose difference over gm of Md is
the offset of VCM from the natural input common mode, and of the header's
branches. The second shorts YA and YB of the two halves together for AC
through 1 F, which cuts each FDAI's coupling between its ports, and drives
a differential current into each port at 1 kHz, whose real admittance is
that port's conductance.
"""

import math
from pathlib import Path

import numpy as np

from arclad import InputError, spice
from arclad.size.core import NODES
from arclad.size.netlist import core_netlist, node

# ------------------------------------------------------------------------------
# Tolerances
# ------------------------------------------------------------------------------

# Relative tolerances for the conductances, f3db and noise, absolute for gain and VCM.
TOLERANCES = {
    "ga_us":        ("relative", 0.02),
    "gb_us":        ("relative", 0.02),
    "gc_us":        ("relative", 0.02),
    "gain_db":      ("absolute", 0.1),
    "vcm_v":        ("absolute", 0.005),
    "cm_offset_mv": ("absolute", 2.0),
    "vint_v":       ("absolute", 0.010),
    "branches_ma":  ("relative", 0.005),
    "f3db_mhz":     ("relative", 0.02),
    "noise_nv":     ("relative", 0.05),
}
FIGURES = tuple(TOLERANCES)

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

HEAD = """* sizing cross-check of the lpf5 core, mos_{corner}, {temperature} C
.lib cornerMOShv.lib mos_{corner}
.temp {temperature}
{core}
VGND  VSS 0 0
IHEAD 0 VINT dc {supply}
EVB   VB 0 VINT 0 {divider}
EVG3  VG3 0 VB 0 1
EVG11 VG11 0 VCM 0 1
EBUF  VCMBUF 0 VCM 0 1
VIN   VIN 0 dc 0 ac 1
ESIGP INP VCMBUF VIN 0 0.5
ESIGN INN VCMBUF VIN 0 -0.5
CLDP  OUTP 0 {load}
CLDN  OUTN 0 {load}
{nodeset}
"""

CURRENTS = ("MdP", "M2P", "M1P", "M5P", "M9P", "MR1")

RESPONSE = """.control
op
echo "level $&v(VCM) $&v(VINT)"
echo "currents {currents} $&@n.xmdp.nsg13_hv_pmos[gm]"
ac dec 200 1e4 1e9
let gain = mag(v(OUTP) - v(OUTN))
wrdata response.txt gain
destroy all
noise v(OUTP,OUTN) VIN lin 1 1e6 1e6
setplot noise1
echo "noise $&inoise_spectrum"
.endc
.end
"""

PORTS = """CHOLDA YAP YAN 1
CHOLDB YBP YBN 1
ITAP 0 XAP dc 0 ac 1u
ITAN 0 XAN dc 0 ac 1u 180
ITBP 0 XBP dc 0 ac 1u
ITBN 0 XBN dc 0 ac 1u 180
ITCP 0 OUTP dc 0 ac 1u
ITCN 0 OUTN dc 0 ac 1u 180
.control
alter VIN ac 0
ac lin 1 1e3 1e3
let ga = real(2e-6 / (v(XAP) - v(XAN)))
let gb = real(2e-6 / (v(XBP) - v(XBN)))
let gc = real(2e-6 / (v(OUTP) - v(OUTN)))
echo "ports $&ga $&gb $&gc"
.endc
.end
"""


def f3db(frequencies, gains):
    reference = gains[0]
    below = np.nonzero(gains < reference / math.sqrt(2))[0]
    if len(below) == 0:
        raise spice.SpiceError("no -3 dB point in the ac sweep")
    if below[0] == 1:
        raise spice.SpiceError("the gain is 3 dB down at the sweep's second point, so its first does not stand for DC")
    high = below[0]
    low = high - 1
    target = 20 * math.log10(reference / math.sqrt(2))
    decibels = 20 * np.log10(gains[[low, high]])
    logs = np.log10(frequencies[[low, high]])
    return 10 ** float(np.interp(target, decibels[::-1], logs[::-1]))


def nodeset(report):
    """Start the operating point at the report's levels, which the stacks need to converge."""
    try:
        levels = {name: float(value) for name, value in report["nodes_v"].items()}
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise InputError(f"the sizing report lacks node levels ({error})") from error
    guesses = []
    for name, value in levels.items():
        for half in (("P", "N") if name in NODES else (None,)):
            guesses.append(f"v({node(name, half)})={value:.4f}")
    return ".nodeset " + " ".join(guesses)


def simulate(report, folder, corner="tt", temperature=27):
    """Figures of an ngspice run of the sized core at one corner."""
    folder = Path(folder)
    try:
        supply = report["predicted"]["supply_ma"] * 1e-3
        load = report["load_f"]
        divider = float(report["sense"]["divider"])
    except (KeyError, TypeError) as error:
        raise InputError(f"the sizing report lacks {error}") from error
    head = HEAD.format(corner=corner, temperature=temperature, core=core_netlist(report, flat=True),
                       supply=f"{supply:.6g}", load=f"{load:g}", divider=f"{divider:.6g}",
                       nodeset=nodeset(report))

    currents = " ".join(f"$&@n.x{name.lower()}.nsg13_hv_pmos[ids]" for name in CURRENTS)
    output = spice.run(head + RESPONSE.format(currents=currents), folder / "response")
    vcm, vint = spice.echoed(output, "level", 2)
    md, m2, m1, m5, m9, replica, gm_md = spice.echoed(output, "currents", len(CURRENTS) + 1)
    (noise,) = spice.echoed(output, "noise", 1)
    try:
        data = np.loadtxt(folder / "response" / "response.txt")
    except (OSError, ValueError) as error:
        raise spice.SpiceError(f"no readable ac response: {error}") from error
    if data.ndim != 2 or len(data) < 100:
        raise spice.SpiceError("the ac response has too few points")
    frequencies, gains = data[:, 0], data[:, 1]

    output = spice.run(head + PORTS, folder / "ports")
    ga, gb, gc = spice.echoed(output, "ports", 3)
    return {
        "ga_us": ga * 1e6, "gb_us": gb * 1e6, "gc_us": gc * 1e6,
        "gain_db": 20 * math.log10(gains[0]), "vcm_v": vcm, "vint_v": vint,
        "cm_offset_mv": (md - m2) / gm_md * 1e3,
        "branches_ma": (2 * (m1 + m5 + m9) + replica) * 1e3,
        "f3db_mhz": f3db(frequencies, gains) / 1e6, "noise_nv": noise * 1e9,
    }


CORNER_FIGURES = ("gain_db", "vcm_v", "cm_offset_mv", "vint_v", "branches_ma", "f3db_mhz", "noise_nv")


def predicted(report, corner=None):
    """The same figures as the sizing report gives them at typical, or at CORNER (as tt_27c)."""
    if corner is not None:
        try:
            figures = report["corners"][corner]
            return {
                "gain_db": figures["gain_db"], "vcm_v": figures["vcm_v"], "vint_v": figures["vint_v"],
                "cm_offset_mv": (figures["natural_cm_v"] - figures["vcm_v"]) * 1e3,
                "branches_ma": figures["supply_ma"], "f3db_mhz": figures["f3db_mhz"],
                "noise_nv": figures["noise_nv"],
            }
        except (KeyError, TypeError) as error:
            raise InputError(f"the sizing report lacks {error}") from error
    try:
        conductances = report["conductances_us"]
        figures = report["predicted"]
        return {
            "ga_us": conductances["GA"], "gb_us": conductances["GB"], "gc_us": conductances["GC"],
            "gain_db": figures["gain_db"], "vcm_v": report["vcm_v"], "vint_v": figures["vint_v"],
            "cm_offset_mv": (report["natural_cm_v"] - report["vcm_v"]) * 1e3,
            "branches_ma": figures["supply_ma"],
            "f3db_mhz": figures["f3db_mhz"], "noise_nv": figures["noise_nv"],
        }
    except (KeyError, TypeError) as error:
        raise InputError(f"the sizing report lacks {error}") from error


def compare(expected, simulated, tolerances=TOLERANCES):
    """Misses of SIMULATED against EXPECTED, one (figure, expected, simulated, limit) each."""
    misses = []
    for name, (kind, limit) in tolerances.items():
        try:
            first, second = float(expected[name]), float(simulated[name])
        except (KeyError, TypeError, ValueError) as error:
            raise InputError(f"figure {name} is missing or garbled") from error
        if not (math.isfinite(first) and math.isfinite(second)):
            raise InputError(f"figure {name} is not a finite number")
        error = second - first
        if kind == "relative":
            if first == 0:
                raise InputError(f"figure {name} is zero in the report")
            error /= abs(first)
        if abs(error) > limit:
            misses.append((name, first, second, limit))
    return misses

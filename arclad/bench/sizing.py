# ------------------------------------------------------------------------------
# sizing.py   the filter schematic against its sizing report
# ------------------------------------------------------------------------------
"""Figures of the filter schematic at typical against the sizing report.

This is the second simulation of the figures that ``arclad size`` predicts.
The report's supply current is the core's, so the mirror's reference branch,
the nominal IBIAS, is added to it before the comparison with the current
drawn from VDD. The schematic holds the drawn arrays without the wiring and
wells that the sizing folds back, so its f-3dB is held to the report's
figure for the drawn arrays alone.
"""

from arclad import InputError
from arclad.block.lpf5 import IBIAS
from arclad.size import check

# Relative tolerances for f3db, noise and supply current, absolute for gain and VCM.
TOLERANCES = {
    "f3db_mhz": ("relative", 0.03),
    "gain_db":  ("absolute", 0.2),
    "noise_nv": ("relative", 0.05),
    "vcm_v":    ("absolute", 0.005),
    "idd_ma":   ("relative", 0.02),
}


def expected(report):
    """The report's figures at typical, with the mirror's branch in the supply current."""
    try:
        predicted = report["predicted"]
        return {"f3db_mhz": predicted["f3db_arrays_mhz"], "gain_db": predicted["gain_db"],
                "noise_nv": predicted["noise_nv"], "vcm_v": report["vcm_v"],
                "idd_ma": predicted["supply_ma"] + IBIAS * 1e3}
    except (KeyError, TypeError) as error:
        raise InputError(f"the sizing report lacks {error}") from error


def simulated(ac, noise):
    """The same figures from the ac and noise benches."""
    try:
        return {"f3db_mhz": ac["f3db_mhz"], "gain_db": ac["gain_db"], "noise_nv": noise["vn_nv"],
                "vcm_v": ac["vcm_v"], "idd_ma": ac["idd_ma"]}
    except KeyError as error:
        raise InputError(f"the benches did not print {error}") from error


def misses(report, ac, noise):
    """Figures outside their tolerance, one (figure, expected, simulated, limit) each."""
    return check.compare(expected(report), simulated(ac, noise), TOLERANCES)

# ------------------------------------------------------------------------------
# overdrive.py   recovery of lpf5 from large inputs at every corner
# ------------------------------------------------------------------------------
"""Recovery of the filter schematic from large differential inputs.

``python -m arclad.study.overdrive`` (``make study-overdrive``) runs
benches/overdrive.sp on the schematic at every corner of
benches/corners.toml and of the files that it includes, once for each case
of CASES and once with the bench's pulse set to zero, the calm run. Every run takes
steps of at most STEP_MOST. Each case ends in the bench's rest and its 1 MHz
tone of 20 mV, and it recovers when the tone's gain lies within
GAIN_TOLERANCE_DB and the output's DC level over the tone within
OFFSET_TOLERANCE_MV of the calm run's at the same corner. The study fails on
a case that does not recover, on a calm run whose gain lies outside the DC
gain row, and on a run that gives no figure. The figures go to
overdrive.csv in the output folder.

The cases are differential pulses of 200 ns from 0.5 us, sine bursts of
1 us from 0.5 us in band and out of band, and a 10 MHz tone present while
the block wakes. The wake cases hold SLEEP high from 0.5 us to 5.5 us and
the tone from 4 us to 7 us. Each input stays within the supply rails at
every corner. The ac bench of make corners gives VCM from 0.709 V to
0.943 V over them, and no input strays more than 0.65 V from it, the
common-mode offset of 50 mV included.
"""

import argparse
import math
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from arclad import InputError, spice
from arclad.bench import run
from arclad.study import sense

ROOT    = Path(__file__).resolve().parents[2]
BENCH   = ROOT / "benches" / "overdrive.sp"
CORNERS = ROOT / "benches" / "corners.toml"
LIMITS  = ROOT / "signoff" / "lpf5.limits.toml"

# ------------------------------------------------------------------------------
# Cases and tolerance
# ------------------------------------------------------------------------------

STEP_MOST           = 1e-9
GAIN_TOLERANCE_DB   = 0.1
OFFSET_TOLERANCE_MV = 1.0
QUIET               = {"pulse_amplitude": 0}
WAKE                = {"burst_frequency": 10e6, "burst_start": 4e-6, "burst_length": 3e-6,
                       "sleep_start": 0.5e-6, "sleep_length": 5e-6}

CASES = {
    "pulse_0.4":     {"pulse_amplitude": 0.4},
    "pulse_0.6":     {"pulse_amplitude": 0.6},
    "pulse_0.8":     {"pulse_amplitude": 0.8},
    "pulse_1.2":     {"pulse_amplitude": 1.2},
    "burst_5m_0.6":  {**QUIET, "burst_amplitude": 0.6, "burst_frequency": 5e6},
    "burst_5m_1.2":  {**QUIET, "burst_amplitude": 1.2, "burst_frequency": 5e6},
    "burst_40m_0.6": {**QUIET, "burst_amplitude": 0.6, "burst_frequency": 40e6},
    "burst_40m_1.2": {**QUIET, "burst_amplitude": 1.2, "burst_frequency": 40e6},
    "wake_0.5":      {**QUIET, **WAKE, "burst_amplitude": 0.5},
    "wake_1.2":      {**QUIET, **WAKE, "burst_amplitude": 1.2},
}
CALM    = "calm"
RUNS    = {CALM: QUIET, **CASES}
COLUMNS = ("corner", "case", "gain_db", "offset_mv", "departure_db", "offset_departure_mv")


class StudyError(Exception):
    """A study run that gave no usable figure."""


# ------------------------------------------------------------------------------
# Limits and judgement
# ------------------------------------------------------------------------------

def gain_row(limits=LIMITS):
    """Least and most of the specification's DC gain row."""
    try:
        rows = tomllib.loads(Path(limits).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"cannot read the DC gain row of {limits}: {error}") from None
    found = [row for row in rows if row.get("name") == "dc_gain"]
    if len(found) != 1 or not {"min", "max"} <= set(found[0]):
        raise InputError(f"{limits} holds no single DC gain row with a least and a most")
    return float(found[0]["min"]), float(found[0]["max"])


def judge(table, least, most, tolerance=GAIN_TOLERANCE_DB, offset_tolerance=OFFSET_TOLERANCE_MV):
    """Each row of TABLE with its departures from the calm run, and the messages of every miss.

    TABLE holds one row a run, with corner, case, gain_db and offset_mv.
    """
    calm = {row["corner"]: row for row in table if row["case"] == CALM}
    judged, found = [], []
    for row in table:
        name = f"{row['corner']} {row['case']}"
        reference = calm.get(row["corner"])
        if not all(math.isfinite(row[figure]) for figure in ("gain_db", "offset_mv")):
            found.append(f"{name}: the run gave no gain or offset")
            judged.append({**row, "departure_db": math.nan, "offset_departure_mv": math.nan})
            continue
        if reference is None or not all(math.isfinite(reference[figure]) for figure in ("gain_db", "offset_mv")):
            found.append(f"{name}: the corner has no calm run")
            judged.append({**row, "departure_db": math.nan, "offset_departure_mv": math.nan})
            continue
        gain = row["gain_db"]
        departure = gain - reference["gain_db"]
        shift = row["offset_mv"] - reference["offset_mv"]
        judged.append({**row, "departure_db": departure, "offset_departure_mv": shift})
        if row["case"] == CALM and not least <= gain <= most:
            found.append(f"{row['corner']} calm: gain {gain:.3f} dB outside {least:g} to {most:g} dB")
        if abs(departure) > tolerance:
            found.append(f"{name}: gain {gain:.3f} dB, {departure:+.3f} dB from the calm run, beyond {tolerance:g} dB")
        if abs(shift) > offset_tolerance:
            found.append(f"{name}: output offset {row['offset_mv']:.3f} mV, {shift:+.3f} mV from the calm run, "
                         f"beyond {offset_tolerance:g} mV")
    return judged, found


def worst(judged, figure="departure_db"):
    """The row whose FIGURE departs most from its calm run, or None when no row has a departure."""
    finite = [row for row in judged if math.isfinite(row[figure]) and row["case"] != CALM]
    return max(finite, key=lambda row: abs(row[figure]), default=None)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(job):
    netlist, corner, folder = job
    try:
        figures = run.simulate(BENCH, netlist, corner, folder)
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None
    return figures.get("gain_db", math.nan), figures.get("offset_mv", math.nan)


def study(netlist, work, workers=1, config=CORNERS):
    """The table of every run, judged, and the messages of every miss."""
    least, most = gain_row()
    corners = sense.corners(config)
    keys, jobs = [], []
    for name, corner in corners.items():
        for case, settings in RUNS.items():
            params = {**corner.params, **settings, "step_most": STEP_MOST}
            keys.append((name, case))
            jobs.append((Path(netlist).resolve(),
                         run.Corner(corner.process, corner.vdd, corner.temp, corner.cap, params),
                         Path(work) / name / case))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(simulate, jobs))
    table = [{"corner": name, "case": case, "gain_db": gain, "offset_mv": offset}
             for (name, case), (gain, offset) in zip(keys, results)]
    return judge(table, least, most)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m arclad.study.overdrive", description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", default="build/lpf5.spice", help="the filter schematic")
    parser.add_argument("--out", default="build/study/overdrive", help="folder of overdrive.csv")
    parser.add_argument("--work", default="build/study/overdrive_runs", help="folder of the runs")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    arguments = parser.parse_args(argv)
    try:
        judged, found = study(arguments.netlist, arguments.work, arguments.jobs)
    except (InputError, StudyError) as error:
        print(f"FAIL study-overdrive: {error}")
        return 1
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    sense.write(judged, out / "overdrive.csv", COLUMNS)

    corners = sorted({row["corner"] for row in judged})
    print(f"{len(judged)} runs at {len(corners)} corners, {len(CASES)} cases and a calm run each")
    farthest = worst(judged)
    if farthest is not None:
        print(f"largest departure {farthest['departure_db']:+.4f} dB, {farthest['case']} at {farthest['corner']}")
    shifted = worst(judged, "offset_departure_mv")
    if shifted is not None:
        print(f"largest offset departure {shifted['offset_departure_mv']:+.4f} mV, {shifted['case']} at "
              f"{shifted['corner']}")
    for message in found:
        print(f"FAIL study-overdrive: {message}")
    if found:
        return 1
    print(f"PASS study-overdrive: every case recovers within {GAIN_TOLERANCE_DB:g} dB and "
          f"{OFFSET_TOLERANCE_MV:g} mV of its calm run")
    return 0


if __name__ == "__main__":
    sys.exit(main())

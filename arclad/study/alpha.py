# ------------------------------------------------------------------------------
# alpha.py   gain, bandwidth, noise and IIP3 of the filter against alpha
# ------------------------------------------------------------------------------
"""The filter's figures against alpha, the width ratio of M1 to M2.

``python -m arclad.study.alpha`` (``make study-alpha``) takes a sizing
report and sweeps alpha over ALPHAS at its unit size, twice. In the fixed
run the capacitors of the report are kept, as the source paper does for its
Fig. 7. In the re-sized run the capacitors are fitted anew at each alpha,
so that the ladder keeps its Butterworth response at fc. Each point is
drawn as a filter schematic and run through the ac, noise and iip3 benches
at typical, through the ac bench at ss and 0 C for VINT, and through the ac
bench with the input common mode 50 mV above and below VCM for the gain.
The rows go to one CSV file, the fixed run first. The command fails when,
in either run, the gain does not rise or IIP3 does not fall with alpha over
the points drawn, the trend of the paper's Fig. 7.

With ``--freedoms`` the study also runs the sizing's other freedoms, one
change to the report's target at a time (FREEDOMS), each with alpha solved
anew for the gain target and the ladder re-sized, into a second CSV file.

At high alpha the port conductance at XA falls so far that the devices'
own capacitance exceeds the C1 of the Butterworth ladder. A re-sized point
whose fit misses the response by more than FIT_MOST_DB, or whose capacitor
falls below the least array, is not drawn, and its row gives the reason in
the note column in place of figures.
"""

import argparse
import csv
import dataclasses
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from arclad import InputError, spice
from arclad.bench import run
from arclad.block import fdai as block
from arclad.block import lpf5
from arclad.size import design

BENCHES = Path(__file__).resolve().parents[2] / "benches"

ALPHAS      = (0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4)
MODES       = ("fixed", "resized")
FIT_MOST_DB = 0.2
FIGURES     = ("gain_db", "f3db_mhz", "peaking_db", "noise_nv", "iip3_dbm", "vint_ss_cold_v",
               "gain_cm_up_db", "gain_cm_down_db", "idd_ma")
COLUMNS     = ("mode", "alpha") + FIGURES + ("note",)
CHANGES     = ("change", "unit_fingers", "alpha") + FIGURES + ("note",)

# One change to the sizing's target a row, the first row the sizing itself.
FREEDOMS = (
    ("none",                       {}),
    ("gain -2.0 dB, first sizing", {"gain_db": -2.0}),
    ("gain -2.4 dB",               {"gain_db": -2.4}),
    ("unit of 14 fingers",         {"unit_fingers": 14}),
    ("unit of 16 fingers",         {"unit_fingers": 16}),
    ("unit of 20 fingers",         {"unit_fingers": 20}),
    ("unit of 24 fingers",         {"unit_fingers": 24}),
    ("unit length 0.6 um",         {"length": 0.6}),
    ("unit length 0.45 um",        {"length": 0.45}),
    ("M1, M5, M9 length 0.5 um",   {"negative_length": 0.5}),
    ("supply 3.4 mA",              {"supply": 3.4e-3}),
)

# Bench, corner and the figures that each run gives to the row. The iip3 run
# settles for 1 us, because the high-Q sizings of the sweep ring longer than
# the block's 0.4 us of the bench.
RUNS = (
    ("ac",    run.Corner(),                                {"gain_db": "gain_db", "f3db_mhz": "f3db_mhz",
                                                            "peaking_db": "peaking_db", "idd_ma": "idd_ma"}),
    ("noise", run.Corner(),                                {"noise_nv": "vn_nv"}),
    ("iip3",  run.Corner(params={"settle": 1e-6}),         {"iip3_dbm": "iip3_dbm"}),
    ("ac",    run.Corner(process="ss", temp=0),            {"vint_ss_cold_v": "vint_v"}),
    ("ac",    run.Corner(params={"cm_offset": 0.05}),      {"gain_cm_up_db": "gain_db"}),
    ("ac",    run.Corner(params={"cm_offset": -0.05}),     {"gain_cm_down_db": "gain_db"}),
)


# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------

def target_of(report):
    """The sizing target of REPORT, so that a point differs from it in alpha alone."""
    try:
        return design.Target(fc=float(report["fc_hz"]), gain_db=float(report["targets"]["gain_db"]),
                             supply=float(report["targets"]["supply_ma"]) * 1e-3, fold=design.fold_of(report))
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(f"the sizing report lacks its targets ({error})") from error


def capacitors_of(report):
    try:
        return {name: float(value["differential_f"]) for name, value in report["capacitors"].items()}
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(f"the sizing report lacks its capacitors ({error})") from error


def point_report(tables, report, mode, alpha):
    """The sizing report of one point of alpha."""
    kept = capacitors_of(report) if mode == "fixed" else None
    chosen = design.candidate(tables, int(report["unit_fingers"]), target_of(report), alpha=alpha,
                              capacitors=kept)
    return design.report(tables, chosen, target_of(report))


def freedom_report(tables, report, changes):
    """The sizing report with CHANGES to its target, alpha solved for the gain and the ladder re-sized."""
    changes = dict(changes)
    unit_fingers = changes.pop("unit_fingers", int(report["unit_fingers"]))
    target = dataclasses.replace(target_of(report), **changes)
    return design.report(tables, design.candidate(tables, unit_fingers, target), target)


def simulate(folder):
    """One row's figures from the filter netlist in FOLDER."""
    folder = Path(folder)
    row = {}
    for index, (bench, corner, figures) in enumerate(RUNS):
        got = run.simulate(BENCHES / f"{bench}.sp", folder / "lpf5.spice", corner, folder / f"{index}_{bench}")
        for column, figure in figures.items():
            if figure not in got:
                raise spice.SpiceError(f"the {bench} bench in {folder} printed no {figure}")
            row[column] = got[figure]
    return row


def prepare(point, folder):
    """FOLDER with the sizing report POINT and its filter netlist, or None and why it is not drawn."""
    if point["fit_error"] is not None and point["fit_error"] > FIT_MOST_DB:
        return None, f"no Butterworth ladder, the fit misses by {point['fit_error']:.2f} dB"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sizing = folder / "lpf5.json"
    sizing.write_text(json.dumps(point, indent=2) + "\n")
    try:
        netlist, _, _ = lpf5.netlist(point, sizing=str(sizing), name="lpf5")
    except InputError as error:
        return None, f"not drawn, {error}"
    (folder / "lpf5.spice").write_text(netlist)
    return folder, ""


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

def simulated(points, jobs):
    """Rows of POINTS, each a row of names and a prepared folder, with the figures of each drawn folder."""
    drawn = [folder for _, folder, _ in points if folder is not None]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        results = dict(zip(drawn, pool.map(simulate, drawn)))
    return [{**row, "note": note, **results.get(folder, {})} for row, folder, note in points]


def study(report, tables, work, alphas=ALPHAS, jobs=1):
    """Rows of the fixed and the re-sized run of REPORT."""
    points = []
    for mode in MODES:
        for alpha in alphas:
            point = point_report(tables, report, mode, alpha)
            folder, note = prepare(point, Path(work) / f"{mode}_{alpha:.2f}")
            points.append(({"mode": mode, "alpha": point["alpha"]}, folder, note))
    return simulated(points, jobs)


def freedoms(report, tables, work, jobs=1):
    """Rows of the other freedoms of REPORT."""
    points = []
    for index, (change, changes) in enumerate(FREEDOMS):
        point = freedom_report(tables, report, changes)
        folder, note = prepare(point, Path(work) / f"freedom_{index}")
        points.append(({"change": change, "unit_fingers": point["unit_fingers"], "alpha": point["alpha"]},
                       folder, note))
    return simulated(points, jobs)


def trend_misses(rows):
    """Lines where, in a run, the gain does not rise or IIP3 does not fall with alpha over its drawn points."""
    misses = []
    for mode in MODES:
        drawn = sorted((row for row in rows if row["mode"] == mode and "iip3_dbm" in row),
                       key=lambda row: row["alpha"])
        if len(drawn) < 2:
            misses.append(f"the {mode} run has {len(drawn)} points drawn, too few for a trend")
        for before, after in zip(drawn, drawn[1:]):
            span = f"from alpha {before['alpha']:.3f} to {after['alpha']:.3f}"
            if not after["gain_db"] > before["gain_db"]:
                misses.append(f"in the {mode} run the gain does not rise {span}")
            if not after["iip3_dbm"] < before["iip3_dbm"]:
                misses.append(f"in the {mode} run IIP3 does not fall {span}")
    return misses


def write(rows, out, columns=COLUMNS):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{row[name]:.6g}" if name in row and name in ("alpha",) + FIGURES
                             else row.get(name, "") for name in columns})
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="arclad.study.alpha", description=__doc__.splitlines()[0])
    parser.add_argument("--sizing", required=True, help="sizing report whose unit size is kept")
    parser.add_argument("--out", required=True, help="CSV file of the rows")
    parser.add_argument("--work", required=True, help="folder of the runs")
    parser.add_argument("--freedoms", help="CSV file of the rows of the other freedoms, run when given")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    arguments = parser.parse_args(argv)
    try:
        jobs = max(1, arguments.jobs)
        report = block.load(arguments.sizing)
        tables = design.load_tables()
        rows = study(report, tables, arguments.work, jobs=jobs)
        print(write(rows, arguments.out))
        if arguments.freedoms:
            print(write(freedoms(report, tables, arguments.work, jobs=jobs), arguments.freedoms, CHANGES))
    except (InputError, spice.SpiceError) as error:
        sys.stderr.write(f"arclad.study.alpha: {error}\n")
        return 1
    misses = trend_misses(rows)
    for line in misses:
        print(f"miss: {line}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------
# foldback.py   wiring file of the extracted filter, and its staleness
# ------------------------------------------------------------------------------
"""Measures the extracted lpf5 for the wiring file that ``arclad size`` folds back.

The wiring of each core node is read from the extracted netlist
(arclad.bench.wiring), and its n-well junctions from the layout at the
node's level in an operating point of the extract at typical
(arclad.bench.wells, benches/levels.sp). The ac bench runs on the schematic
and on the extract at tt, cm_up and cm_down, and on a copy of the extract
with one kit junction for each drawn well at tt.

The sizing report gives the typical gain that the sizing predicted for the
block. ``python3 -m arclad.bench.foldback --out FILE`` writes the wiring file.
With ``--check COMMITTED`` it writes the fresh file to --out and compares
the committed one with it (arclad.size.wiring_file). Every fault is printed
as a FAIL line and the exit status is 1.
"""

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from arclad import spice
from arclad.bench import run, wells, wiring
from arclad.size import wiring_file

ROOT   = Path(__file__).resolve().parents[2]
AC     = ROOT / "benches" / "ac.sp"
LEVELS = ROOT / "benches" / "levels.sp"

CORNERS = {
    "tt":      run.Corner(),
    "cm_up":   run.Corner(params={"cm_offset": 0.05}),
    "cm_down": run.Corner(params={"cm_offset": -0.05}),
}


class FoldBackError(Exception):
    """A measurement of the extract that gave no figure."""


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def figure(figures, name, where):
    if name not in figures:
        raise FoldBackError(f"{where} printed no {name}")
    return figures[name]


def node_figures(text, drawn, levels):
    """The Node of the wiring file for each core node.

    The well columns are those of the p half, which the mirror-symmetric
    layout repeats, and the level is the mean of the two halves'.
    """
    found = wiring.capacitors(text)
    read = {name: wiring.differential(found, plus, minus) for name, (plus, minus) in wiring.NODES.items()}
    halves = wells.core(drawn)
    junctions = wells.figures(halves, levels)
    nodes = {}
    for name, (plus, minus) in wiring.NODES.items():
        total, coupling, to_plus, to_minus = read[name]
        half = halves[name][0]
        nodes[name] = wiring_file.Node(
            wiring_ff=total * 1e15, coupling_ff=coupling * 1e15, plus_ff=to_plus * 1e15,
            minus_ff=to_minus * 1e15, wells_ff=junctions[name][2] * 1e15, wells=half.count,
            well_area_um2=half.area, well_perimeter_um=half.perimeter,
            level_v=(levels[plus] + levels[minus]) / 2)
    return nodes


def predicted_gain(sizing):
    try:
        return float(json.loads(Path(sizing).read_text())["predicted"]["gain_db"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FoldBackError(f"cannot read the predicted gain of {sizing}: {error}") from None


def measure(extracted, schematic, gds, sizing, work, jobs=2):
    """The Wiring of the extract EXTRACTED of SCHEMATIC, drawn in GDS from SIZING, run in WORK."""
    extracted, schematic, work = Path(extracted), Path(schematic), Path(work)
    try:
        text = extracted.read_text()
    except OSError as error:
        raise FoldBackError(f"cannot read {extracted}: {error.strerror}") from None
    drawn = wells.read(gds)
    work.mkdir(parents=True, exist_ok=True)
    with_wells = work / "lpf5_wells.spice"
    with_wells.write_text(wells.with_junctions(text, drawn))

    runs = {"levels": (LEVELS, extracted, CORNERS["tt"]), "wells_tt": (AC, with_wells, CORNERS["tt"])}
    for point, corner in CORNERS.items():
        runs[f"schematic_{point}"] = (AC, schematic, corner)
        runs[f"extracted_{point}"] = (AC, extracted, corner)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(run.simulate, bench, netlist, corner, work / name)
                   for name, (bench, netlist, corner) in runs.items()}
        results = {name: future.result() for name, future in futures.items()}

    levels = {net: figure(results["levels"], f"{net}_v", "the levels run")
              for pair in wiring.NODES.values() for net in pair}
    return wiring_file.Wiring(
        nodes=node_figures(text, drawn, levels),
        schematic_db={point: figure(results[f"schematic_{point}"], "gain_db", f"schematic at {point}")
                      for point in CORNERS},
        extracted_db={point: figure(results[f"extracted_{point}"], "gain_db", f"extract at {point}")
                      for point in CORNERS},
        sizing_db=predicted_gain(sizing),
        f3db_mhz=figure(results["extracted_tt"], "f3db_mhz", "extract at tt"),
        f3db_wells_mhz=figure(results["wells_tt"], "f3db_mhz", "extract with wells at tt"))


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Wiring file of the extracted lpf5, or its staleness.")
    parser.add_argument("--extracted", default="build/extracted/lpf5.spice", help="extracted netlist")
    parser.add_argument("--schematic", default="build/lpf5.spice", help="schematic netlist")
    parser.add_argument("--gds", default="build/lpf5.gds", help="layout of lpf5")
    parser.add_argument("--sizing", default="build/lpf5.json", help="sizing report of the block")
    parser.add_argument("--work", default="build/wiring", help="folder of the ngspice runs")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--out", required=True, help="wiring file to write")
    parser.add_argument("--check", help="committed wiring file to compare with the fresh one")
    arguments = parser.parse_args(argv)

    try:
        committed = wiring_file.read(arguments.check) if arguments.check else None
        fresh = measure(arguments.extracted, arguments.schematic, arguments.gds, arguments.sizing,
                        arguments.work, arguments.jobs)
    except (wiring_file.WiringFileError, wiring.WiringError, wells.WellError, spice.SpiceError,
            FoldBackError) as error:
        print(f"FAIL wiring: {error}")
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(wiring_file.text_of(fresh))
    print(f"wrote {out}")
    if committed is None:
        return 0

    found = wiring_file.faults(committed, fresh)
    for message in found:
        print(f"FAIL wiring: {message}")
    if found:
        print(f"FAIL wiring: {arguments.check} is stale or the block is off centre; "
              f"make wiring writes it afresh from the built block")
        return 1
    print(f"PASS wiring: {arguments.check} holds the extract within its tolerances, f-3dB with the wells "
          f"{fresh.f3db_wells_mhz:.3f} MHz and gain midway {fresh.gain_mid_db:.3f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())

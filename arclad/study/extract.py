# ------------------------------------------------------------------------------
# extract.py   wells and wiring resistance on the extracted filter
# ------------------------------------------------------------------------------
"""Runs of the extracted lpf5 that sign-off does not make.

``python -m arclad.study.extract`` (``make study-extract``) makes two sets.

1. Wells. The kit's Magic extraction gives no n-well capacitance (DR23).
   The ac, noise and wake benches run at the corners of WELL_CORNERS on the
   extract and on a copy with one kit junction for each drawn well
   (arclad.bench.wells). Every binding row of those benches is judged on
   the copy with the specification's limits, and a row missed there fails
   the study.
2. Wiring resistance. The extracted resistors carry the typical sheet
   resistance and no temperature coefficient (DR24). The ac bench runs at
   the corners of RESISTANCE_CORNERS on copies of the extract with every
   extracted resistor scaled by each factor of RESISTANCE_SCALES, and the
   gains are recorded beside those of the extract as it stands.

The figures go to wells.csv and resistance.csv in the output folder.
"""

import argparse
import math
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from arclad import InputError, spice
from arclad.bench import run, wake, wells
from arclad.study import sense

ROOT   = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "lpf5.limits.toml"
BENCHES = {name: ROOT / "benches" / f"{name}.sp" for name in ("ac", "noise", "wake")}

WELL_CORNERS       = ("tt", "hot_18u", "ff_cold_high_22u", "cm_up", "cm_down")
RESISTANCE_CORNERS = ("hot", "cm_up", "cm_down")
RESISTANCE_SCALES  = (0.8, 1.4)
WELL_COLUMNS       = ("corner", "netlist", "f3db_mhz", "gain_db", "peaking_db", "idd_ma", "vn_nv", "wake_us")
RESISTANCE_COLUMNS = ("corner", "scale", "gain_db", "f3db_mhz")


class StudyError(Exception):
    """A study run that gave no usable figure."""


# ------------------------------------------------------------------------------
# Netlists and rows
# ------------------------------------------------------------------------------

def scaled(text, factor):
    """TEXT with every extracted resistor's value times FACTOR."""
    lines, count = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Rr":
            if len(words) != 4:
                raise InputError(f"unparsed resistor line: {line.strip()}")
            try:
                value = float(words[3])
            except ValueError:
                raise InputError(f"unparsed resistor value: {line.strip()}") from None
            line = f"{words[0]} {words[1]} {words[2]} {value * factor:.6g}"
            count += 1
        lines.append(line)
    if not count:
        raise InputError("the netlist holds no extracted resistor")
    return "\n".join(lines) + "\n"


def rows(limits=LIMITS):
    """(name, bench, figure, least, most) of each binding row of the ac, noise and wake benches."""
    try:
        specification = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"cannot read the rows of {limits}: {error}") from None
    found = []
    for row in specification.get("spec", []):
        bench, _, name = row.get("figure", "").partition(".")
        if bench not in BENCHES or row.get("stretch") or "samples" in row or "corners" in row:
            continue
        found.append((row["name"], bench, name, row.get("min", -math.inf), row.get("max", math.inf)))
    if not found:
        raise InputError(f"{limits} holds no binding row of the ac, noise or wake bench")
    return found


def misses(figures, binding):
    """Messages of each binding row that FIGURES miss, or that they do not print."""
    found = []
    for name, bench, figure, least, most in binding:
        value = figures.get(bench, {}).get(figure)
        if value is None or not math.isfinite(value):
            found.append(f"{name}: {bench} printed no {figure}")
        elif not least <= value <= most:
            found.append(f"{name}: {figure} {value:.4g} outside {least:g} to {most:g}")
    return found


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(job):
    bench, netlist, corner, folder = job
    try:
        figures = run.simulate(BENCHES[bench], netlist, corner, folder)
        if bench == "wake":
            figures.update(wake.figures(wake.read(Path(folder) / "wake.txt")))
        return figures
    except (spice.SpiceError, wake.WakeError) as error:
        raise StudyError(str(error)) from None


def run_all(jobs, workers):
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(simulate, jobs))


def study(extracted, gds, work, workers=1):
    """The wells table, the resistance table and the misses of the rows on the copy with wells."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    text = Path(extracted).read_text()
    netlists = {"extract": Path(extracted).resolve(), "wells": work / "lpf5_wells.spice"}
    netlists["wells"].write_text(wells.with_junctions(text, wells.read(gds)))
    for factor in RESISTANCE_SCALES:
        netlists[f"r{factor:g}"] = work / f"lpf5_r{factor:g}.spice"
        netlists[f"r{factor:g}"].write_text(scaled(text, factor))
    corners = sense.corners()

    jobs, keys = [], []
    for corner in WELL_CORNERS:
        for netlist in ("extract", "wells"):
            for bench in BENCHES:
                keys.append((corner, netlist, bench))
                jobs.append((bench, netlists[netlist], corners[corner], work / f"{netlist}_{bench}_{corner}"))
    for corner in RESISTANCE_CORNERS:
        for netlist in ("extract", *(f"r{factor:g}" for factor in RESISTANCE_SCALES)):
            if (corner, netlist, "ac") not in keys:
                keys.append((corner, netlist, "ac"))
                jobs.append(("ac", netlists[netlist], corners[corner], work / f"{netlist}_ac_{corner}"))
    results = dict(zip(keys, run_all(jobs, workers)))

    binding = rows()
    table, found = [], []
    for corner in WELL_CORNERS:
        for netlist in ("extract", "wells"):
            figures = {bench: results[(corner, netlist, bench)] for bench in BENCHES}
            merged = {**figures["ac"], **figures["noise"], **figures["wake"]}
            table.append({"corner": corner, "netlist": netlist,
                          **{column: merged.get(column, math.nan) for column in WELL_COLUMNS[2:]}})
            if netlist == "wells":
                found += [f"{corner} with the wells: {message}" for message in misses(figures, binding)]
    resistance = []
    for corner in RESISTANCE_CORNERS:
        for netlist, factor in (("extract", 1.0), *((f"r{f:g}", f) for f in RESISTANCE_SCALES)):
            figures = results[(corner, netlist, "ac")]
            resistance.append({"corner": corner, "scale": factor, "gain_db": figures.get("gain_db", math.nan),
                               "f3db_mhz": figures.get("f3db_mhz", math.nan)})
    found += unprinted(table, WELL_COLUMNS[2:]) + unprinted(resistance, RESISTANCE_COLUMNS[2:])
    return table, resistance, found


def unprinted(rows_of, columns):
    """Messages of each figure of ROWS_OF that a run did not print."""
    return [f"{row['corner']}: the {row.get('netlist', 'scaled')} run printed no {column}"
            for row in rows_of for column in columns if not math.isfinite(row[column])]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wells and wiring resistance on the extracted lpf5.")
    parser.add_argument("--extracted", default="build/extracted/lpf5.spice", help="extracted netlist")
    parser.add_argument("--gds", default="build/lpf5.gds", help="layout of lpf5")
    parser.add_argument("--out", default="build/study/extract", help="folder of the tables")
    parser.add_argument("--work", default="build/study/extract_runs", help="folder of the ngspice runs")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    arguments = parser.parse_args(argv)
    try:
        table, resistance, found = study(arguments.extracted, arguments.gds, arguments.work, arguments.jobs)
    except (OSError, InputError, StudyError, wells.WellError) as error:
        print(f"FAIL study-extract: {error}")
        return 1
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    sense.write(table, out / "wells.csv", WELL_COLUMNS)
    sense.write(resistance, out / "resistance.csv", RESISTANCE_COLUMNS)

    print(f"{'corner':<18}{'netlist':<9}" + "".join(f"{column:>12}" for column in WELL_COLUMNS[2:]))
    for row in table:
        print(f"{row['corner']:<18}{row['netlist']:<9}" + "".join(f"{row[column]:>12.4f}" for column in WELL_COLUMNS[2:]))
    print()
    print(f"{'corner':<18}{'scale':>8}{'gain_db':>12}{'f3db_mhz':>12}")
    for row in resistance:
        print(f"{row['corner']:<18}{row['scale']:>8.2f}{row['gain_db']:>12.4f}{row['f3db_mhz']:>12.4f}")
    for message in found:
        print(f"FAIL study-extract: {message}")
    if found:
        return 1
    print(f"PASS study-extract: every binding row of the ac, noise and wake benches holds with the wells "
          f"at {', '.join(WELL_CORNERS)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------
# sense.py   the filter against its input common mode, with and without sense
# ------------------------------------------------------------------------------
"""Study of the common-mode sense on the filter schematic.

``python -m arclad.study.sense`` (``make study-sense``) runs benches/sense.sp
on the schematic and on a copy whose M3, M7, M11 and MR3 take their gates
from VSS, VCM and VSS again, as before the sense.

1. Sweep. The input common mode runs from OFFSETS[0] to OFFSETS[-1] about
   VCM at the corners SWEEP, on both netlists. Each point's gain and
   f-3dB go to sweep.csv.
2. Path gains. At typical, the slopes of VG3 less VB and of VG11 less VCM
   over the offsets of SLOPE are set against the hand calculation from the
   operating point at zero offset (hand_gain), and must agree within
   PATH_TOLERANCE.
3. Error budget. The sense's error at zero offset at every corner of the
   sign-off, the change of that error at the offsets of BUDGET_OFFSETS, and
   three sigma of the error over SAMPLES mismatch samples at typical add up
   to the budget, which must stay within the sizing's limit.
4. Mismatch and noise. The samples give the sigma of f-3dB and of the gain
   with and without the sense, and the noise bench gives the noise at
   1 MHz of both netlists at typical.

The figures go to summary.json, the corners' errors to corners.csv.
"""

import argparse
import csv
import json
import math
import re
import statistics
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from arclad import InputError, spice
from arclad.bench import run
from arclad.size import sense

ROOT    = Path(__file__).resolve().parents[2]
BENCH   = ROOT / "benches" / "sense.sp"
NOISE   = ROOT / "benches" / "noise.sp"
CONFIG  = ROOT / "signoff" / "lpf5.toml"

OFFSETS        = tuple(step * 0.025 for step in range(-4, 5))
SWEEP          = ("tt", "hot_18u", "ff_cold_high_22u")
SLOPE          = (-0.025, 0.025)
BUDGET_OFFSETS = (-0.05, 0.05)
SAMPLES        = 40
PATH_TOLERANCE = 0.10
SWEEP_COLUMNS  = ("corner", "sense", "offset_mv", "gain_db", "f3db_mhz", "error_mv")
CORNER_COLUMNS = ("corner", "offset_mv", "error_mv", "half_error_mv", "vb_v", "vg3_v", "vint_v", "icore_ma")

# Gates of the devices that the sense drives, and their nets before it.
RETURNED = {"XM3P": ("VG3", "VSS"), "XM3N": ("VG3", "VSS"), "XM7P": ("VG3", "VSS"), "XM7N": ("VG3", "VSS"),
            "XM11P": ("VG11", "VCM"), "XM11N": ("VG11", "VCM"), "XMR3": ("VB", "VSS")}


class StudyError(Exception):
    """A study run that gave no usable figure."""


# ------------------------------------------------------------------------------
# Netlists and corners
# ------------------------------------------------------------------------------

def without(text):
    """TEXT with the gates that the sense drives returned to VSS, VCM and VSS."""
    lines = text.splitlines()
    found = set()
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0] not in RETURNED:
            continue
        sensed, former = RETURNED[fields[0]]
        if len(fields) < 5 or fields[2] != sensed:
            raise InputError(f"{fields[0]} has no gate on {sensed}: {line}")
        fields[2] = former
        lines[index] = " ".join(fields)
        found.add(fields[0])
    missing = sorted(set(RETURNED) - found)
    if missing:
        raise InputError(f"the netlist lacks {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def declared(config):
    """The corner tables of CONFIG after those of the files that it includes, paths from the project's root."""
    try:
        own = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"cannot read the corners of {config}: {error}") from error
    included = declared(Path(config).parents[1] / own["include"]) if "include" in own else []
    return included + own.get("corner", [])


def corners(config=CONFIG):
    """Every corner of CONFIG and of the files that it includes, by name, as arclad.bench.run corners."""
    found = {}
    for item in declared(config):
        found[item["name"]] = run.Corner(item["process"], float(item["vdd"]), float(item["temp"]),
                                         item.get("cap", "typ"), dict(item.get("params", {})))
    if "tt" not in found:
        raise InputError(f"{config} has no typical corner")
    return found


def at(corner, offset=None, seed=0):
    """CORNER with the input's offset set, or kept when OFFSET is None, and SEED."""
    params = dict(corner.params)
    if offset is not None:
        params["cm_offset"] = offset
    return run.Corner(corner.process, corner.vdd, corner.temp, corner.cap, params, seed)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(job):
    bench, netlist, corner, folder = job
    try:
        return run.simulate(bench, netlist, corner, folder)
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None


def run_all(jobs, workers):
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(simulate, jobs))


def figure(figures, name):
    value = figures.get(name)
    if value is None or not math.isfinite(value):
        raise StudyError(f"a run printed no {name}")
    return value


# ------------------------------------------------------------------------------
# Hand calculation and budget
# ------------------------------------------------------------------------------

def hand_gain(figures, load):
    """Path gain of VG3 less VB from the operating point, with LOAD the ohms of RA.

    Pair SC1, SC2 turns the offset into a current at CX2 and pair SC3,
    SC4, behind the follower SFA of gain a_f, turns VG3 less VB into the
    opposite current. CX2 drives VG3 through SO of gain a_o, so the loop
    gain is a_o g2 a_f over the conductance at CX2.
    """
    value = {name: figure(figures, name) for name in (
        "gm_sc1", "gm_sc2", "gm_sc3", "gm_sc4", "gds_sc2", "gds_sc3", "gds_sn2",
        "gm_sfa", "gds_sfa", "gds_sta", "gm_so", "gmb_so", "gds_so")}
    if load <= 0:
        raise StudyError(f"RA of {load:g} ohm is not positive")
    first = (value["gm_sc1"] + value["gm_sc2"]) / 2
    second = (value["gm_sc3"] + value["gm_sc4"]) / 2
    follower = value["gm_sfa"] / (value["gm_sfa"] + value["gds_sfa"] + value["gds_sta"])
    output = value["gm_so"] / (value["gm_so"] + value["gmb_so"] + value["gds_so"] + 1 / load)
    node = value["gds_sc2"] + value["gds_sc3"] + value["gds_sn2"]
    if min(first, second, node) <= 0:
        raise StudyError("a transconductance or the conductance at CX2 is not positive")
    loop = output * second * follower / node
    return first / (second * follower) * loop / (1 + loop)


def half_gain():
    """Path gain of VG11 less VCM: its share of the four resistors' conductance from INP and INN."""
    conductance = {item.name: 1 / item.ohms for item in sense.RESISTORS if item.minus == "VG11"}
    inputs = sum(value for name, value in conductance.items() if name in ("RN1", "RN2"))
    if len(conductance) != 4:
        raise StudyError(f"VG11 has {len(conductance)} resistors, not four")
    return inputs / sum(conductance.values())


def slope(low, high, name, reference, offsets=SLOPE):
    """Change of NAME less REFERENCE over the two offsets, per volt of offset."""
    rise = (figure(high, name) - figure(high, reference)) - (figure(low, name) - figure(low, reference))
    return rise / (offsets[1] - offsets[0])


def budget(errors, mismatch, limit=sense.ERROR_LIMIT_MV):
    """The error budget from ERRORS, {corner: {offset: mV}}, and the mismatch samples' errors in mV.

    offset is the largest error at zero offset, gain the largest change of
    the error between zero and another offset at the same corner, and
    mismatch three sigma of the samples. Their sum must lie within LIMIT.
    """
    if not errors or len(mismatch) < 2:
        raise StudyError("the budget needs corners and two or more samples")
    offset, gain = 0.0, 0.0
    for corner, by_offset in errors.items():
        if 0.0 not in by_offset or len(by_offset) < 2:
            raise StudyError(f"corner {corner} lacks the error at zero offset or at another offset")
        centre = by_offset[0.0]
        offset = max(offset, abs(centre))
        gain = max([gain] + [abs(value - centre) for key, value in by_offset.items() if key != 0.0])
    spread = 3 * statistics.stdev(mismatch)
    total = offset + gain + spread
    return {"offset_mv": offset, "gain_mv": gain, "mismatch_3sigma_mv": spread, "total_mv": total,
            "limit_mv": limit, "met": total <= limit}


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

def study(netlist, work, workers=1, samples=SAMPLES, config=CONFIG):
    """Every figure of the study, as (sweep rows, corner rows, summary)."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    plain = work / "without.spice"
    plain.write_text(without(Path(netlist).read_text()))
    nets = {"with": Path(netlist).resolve(), "without": plain.resolve()}
    found = corners(config)
    missing = [name for name in SWEEP if name not in found]
    if missing:
        raise InputError(f"{config} lacks the corners {', '.join(missing)}")

    # Sweep, budget corners, samples and noise, one list of runs
    jobs, keys = [], []
    for name in SWEEP:
        for kind, path in nets.items():
            for offset in OFFSETS:
                keys.append(("sweep", name, kind, offset))
                jobs.append((BENCH, path, at(found[name], offset), work / f"sweep_{name}_{kind}_{offset * 1e3:+.0f}"))
    for name, corner in found.items():
        # A corner that sets its own offset keeps it; the others run at zero and the budget's offsets.
        offsets = (None,) if "cm_offset" in corner.params else (0.0,) + BUDGET_OFFSETS
        for offset in offsets:
            keys.append(("corner", name, offset))
            jobs.append((BENCH, nets["with"], at(corner, offset), work / f"corner_{name}_{offset}"))
    for kind, path in nets.items():
        for seed in range(1, samples + 1):
            keys.append(("sample", kind, seed))
            jobs.append((BENCH, path, at(found["tt"], 0.0, seed), work / f"sample_{kind}_{seed}"))
        keys.append(("noise", kind))
        jobs.append((NOISE, path, found["tt"], work / f"noise_{kind}"))
    results = dict(zip(keys, run_all(jobs, workers)))

    sweep_rows = []
    for key, figures in results.items():
        if key[0] != "sweep":
            continue
        _, name, kind, offset = key
        sweep_rows.append({"corner": name, "sense": kind, "offset_mv": round(offset * 1e3, 3),
                           "gain_db": figure(figures, "gain_db"), "f3db_mhz": figure(figures, "f3db_mhz"),
                           "error_mv": figure(figures, "error_mv") if kind == "with" else ""})

    corner_rows, errors = [], {}
    for key, figures in results.items():
        if key[0] != "corner":
            continue
        _, name, offset = key
        applied = figure(figures, "offset_mv")
        row = {"corner": name, "offset_mv": applied}
        row.update({column: figure(figures, column) for column in CORNER_COLUMNS[2:]})
        corner_rows.append(row)
        if offset is not None:
            errors.setdefault(name, {})[round(applied) / 1e3] = row["error_mv"]
    # A corner with its own offset joins its base corner's list.
    for key, figures in results.items():
        if key[0] == "corner" and key[2] is None:
            base = key[1].rsplit("_cm_", 1)[0]
            if base in errors:
                errors[base][round(figure(figures, "offset_mv")) / 1e3] = figure(figures, "error_mv")

    typical = {offset: results[("sweep", "tt", "with", offset)] for offset in SLOPE}
    zero = results[("sweep", "tt", "with", 0.0)]
    measured = {"VG3": slope(typical[SLOPE[0]], typical[SLOPE[1]], "vg3_v", "vb_v"),
                "VG11": slope(typical[SLOPE[0]], typical[SLOPE[1]], "vg11_v", "vcm_v")}
    hand = {"VG3": hand_gain(zero, sense.resistor("RA").ohms), "VG11": half_gain()}
    agree = {name: abs(measured[name] / hand[name] - 1) <= PATH_TOLERANCE for name in hand}

    samples_with = [results[("sample", "with", seed)] for seed in range(1, samples + 1)]
    spread = {}
    for kind in nets:
        drawn = [results[("sample", kind, seed)] for seed in range(1, samples + 1)]
        spread[kind] = {"f3db_mean_mhz": statistics.mean(figure(item, "f3db_mhz") for item in drawn),
                        "f3db_sigma_mhz": statistics.stdev(figure(item, "f3db_mhz") for item in drawn),
                        "gain_sigma_db": statistics.stdev(figure(item, "gain_db") for item in drawn),
                        "noise_nv": figure(results[("noise", kind)], "vn_nv")}
    summary = {
        "path_gains": {"measured": measured, "hand": hand, "tolerance": PATH_TOLERANCE, "agree": agree},
        "budget": budget(errors, [figure(item, "error_mv") for item in samples_with]),
        "samples": samples, "spread": spread,
    }
    return sweep_rows, corner_rows, summary


def write(rows, path, columns):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m arclad.study.sense", description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", required=True, help="the filter schematic, build/lpf5.spice")
    parser.add_argument("--out", required=True, help="folder of sweep.csv, corners.csv and summary.json")
    parser.add_argument("--work", required=True, help="folder of the runs")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples at typical")
    arguments = parser.parse_args(argv)
    try:
        sweep_rows, corner_rows, summary = study(arguments.netlist, arguments.work, arguments.jobs,
                                                 arguments.samples)
    except (InputError, StudyError) as error:
        print(f"arclad.study.sense: {error}", file=sys.stderr)
        return 1

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    write(sweep_rows, out / "sweep.csv", SWEEP_COLUMNS)
    write(corner_rows, out / "corners.csv", CORNER_COLUMNS)
    (out / "summary.json").write_text(json.dumps(summary, indent=2) + "\n")

    result = summary["budget"]
    print(f"path gain VG3 {summary['path_gains']['measured']['VG3']:.4f} against "
          f"{summary['path_gains']['hand']['VG3']:.4f} from the hand calculation, VG11 "
          f"{summary['path_gains']['measured']['VG11']:.4f} against {summary['path_gains']['hand']['VG11']:.4f}")
    print(f"error budget {result['offset_mv']:.2f} + {result['gain_mv']:.2f} + "
          f"{result['mismatch_3sigma_mv']:.2f} = {result['total_mv']:.2f} mV against {result['limit_mv']:g} mV")
    failed = [name for name, agreed in summary["path_gains"]["agree"].items() if not agreed]
    if failed or not result["met"]:
        reasons = [f"path gain {name} off its hand calculation by more than {PATH_TOLERANCE:.0%}" for name in failed]
        if not result["met"]:
            reasons.append("error budget over its limit")
        print("arclad.study.sense: " + "; ".join(reasons), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------
# fdai_q.py   Q of the FDAI against W1, and its noise
# ------------------------------------------------------------------------------
"""Q of one FDAI against the width W1 of its negative-Gm cell, and its noise.

``python -m arclad.study.fdai_q`` (``make study-q``) runs the bench
benches/fdai_q.sp on FDAI 1 of a sizing report at tt and 27 C. The bench
holds the FDAI between two negative-Gm cells fed from an ideal VINT at the
report's level, with port Z held for AC. Port X is driven differentially
through 1 F, so its one-port impedance Z = R + jX and its noise come from
one run.

W1 is swept in whole fingers of the core's M1 at fixed W2, with the Z cell
at its share of M5. Each row gives L = X / 2 omega (one half) at 1 MHz and
20 MHz, Q = X / R at 20 MHz, and equations (1) and (4) of arclad.size at
the row's own operating point from ngspice. The port left open is judged
stable or not by the argument principle on its admittance over the sweep,
because the admittance has no poles in the right half-plane while port X
is driven by a voltage.

At the design point the same run gives the noise of the FDAI at 1 MHz with
both ports shorted. The series noise voltage is the Z short-circuit current
referred to the X drive. The shunt noise current is the X port current less
the Z port current, in which the inductor's current cancels. Equation (5)
refers the noise of one half to one terminal and equation (6) is the shunt
noise of one half at one terminal, so each differential figure of the whole
FDAI is twice the square root of its equation.
"""

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from arclad import InputError, spice
from arclad.block import fdai as block
from arclad.size import fdai as equations
from arclad.size.tables import Table

BENCH = Path(__file__).resolve().parents[2] / "benches" / "fdai_q.sp"

INDEX       = 1
CORNER      = ("tt", 27)
LOW_HZ      = 1e6
HIGH_HZ     = 20e6
FINGERS     = (0, 2, 4, 6, 8, 10, 12, 13, 14, 15, 16, 20, 24)
TEST_POINTS = (4, 9, 12)

# Tolerances at the design point, relative. The analysis behind each is in
# the FDAI study report, Section 4.
TOLERANCES = {
    "l_eq1":  0.05,
    "q_eq4":  0.20,
    "vn_eq5": 0.10,
    "in_eq6": 0.10,
}

COLUMNS = ("w1_um", "nf1", "i2_ua", "gm1_us", "gm2_us", "gds2_us", "port_us", "l_nh", "l_eq1_nh",
           "l20_nh", "q_sim", "q_eq4", "rhp", "note")


# ------------------------------------------------------------------------------
# One point
# ------------------------------------------------------------------------------

@dataclass
class Point:
    """Figures of one run of the bench."""
    nf1:       int
    w1_um:     float
    levels:    dict
    devices:   dict
    impedance: dict
    sweep:     np.ndarray
    series:    float
    shunt:     float


DEVICE_LINE = ("ids", "gm", "gds")
MEASURES    = ("x1m", "r1m", "x20m", "r20m")


def measure(output, name):
    """The value of .meas NAME, which must have printed exactly once."""
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", output, re.M)
    if len(found) != 1:
        raise spice.SpiceError(f"measure {name} gave no single value")
    try:
        value = float(found[0])
    except ValueError as error:
        raise spice.SpiceError(f"measure {name} is unparsed: {found[0]}") from error
    if not math.isfinite(value):
        raise spice.SpiceError(f"measure {name} is not finite")
    return value


def sweep(path):
    """Frequency and complex impedance from the bench's wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.SpiceError(f"no readable impedance sweep: {error}") from error
    if data.shape[1] != 4 or len(data) < 100 or not np.all(np.isfinite(data)):
        raise spice.SpiceError("the impedance sweep has too few points or a garbled row")
    return np.column_stack([data[:, 0], data[:, 1] + 1j * data[:, 3]])


def parse(output, folder, nf1, w1_um):
    """A Point from the bench's OUTPUT and the files of its FOLDER."""
    devices = {name: dict(zip(DEVICE_LINE, spice.echoed(output, name, 3))) for name in ("m1", "m2", "m4", "m3")}
    levels = dict(zip(("vint", "x", "y", "z"), spice.echoed(output, "levels", 4)))
    return Point(
        nf1=nf1, w1_um=w1_um, levels=levels, devices=devices,
        impedance={name: measure(output, name) for name in MEASURES},
        sweep=sweep(Path(folder) / "impedance.txt"),
        series=spice.echoed(output, "series", 1)[0], shunt=spice.echoed(output, "shunt", 1)[0],
    )


def simulate(netlist, nf1, nfz, finger_um, vint, folder, bench=None):
    """Run the bench with NF1 fingers at X and NFZ at Z, in FOLDER."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        text = bench if bench is not None else BENCH.read_text()
    except OSError as error:
        raise spice.SpiceError(f"cannot read the bench {BENCH}: {error.strerror}") from error
    (folder / "fdai.spice").write_text(netlist)
    (folder / "point.param").write_text(f".param vint={vint:.6g} nfx={nf1} nfz={nfz}\n")
    output = spice.run(text, folder)
    return parse(output, folder, nf1, round(nf1 * finger_um, 3))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def right_half_plane_zeros(frequencies, admittance):
    """Natural frequencies of the open port in the right half-plane.

    ADMITTANCE is Y(j omega) from low enough that its real part is positive
    and its phase has not yet left the right half of the plane, to high
    enough that it is capacitive. Y has no poles in the right half-plane,
    so by the argument principle its phase rises by pi/2 from DC, where it
    is zero, to infinity, less pi for each zero there.
    """
    admittance = np.asarray(admittance, dtype=complex)
    if len(admittance) < 2 or len(frequencies) != len(admittance) or np.any(np.diff(frequencies) <= 0):
        raise InputError("the admittance sweep needs two or more rising frequencies")
    if not np.all(np.isfinite(admittance)):
        raise InputError("the admittance sweep is not finite")
    if admittance[0].real <= 0:
        raise InputError("the admittance sweep does not start with a positive real part")
    if admittance[-1].imag <= 0 or np.angle(admittance[-1]) < math.radians(45):
        raise InputError("the admittance sweep does not end capacitive")
    change = np.unwrap(np.angle(admittance))[-1]
    count = (math.pi / 2 - change) / math.pi
    if abs(count - round(count)) > 0.25:
        raise InputError(f"the admittance's phase change of {math.degrees(change):.0f} degrees "
                         f"gives no whole count of zeros")
    return int(round(count))


def table_points(table, report, point):
    """Table points of M2, M4 and M3 at the currents of the run."""
    role = block.roles(INDEX)
    points = {}
    for key, name in (("m2", role.gyrator_x), ("m4", role.gyrator_z), ("m3", role.positive)):
        size = report["devices"][name]
        points[key] = table.device(float(size["l_um"]), float(size["finger_um"]), int(size["nf"]),
                                   point.devices[key]["ids"])
    return points


def row(point, cy):
    """One row of the table, with Cy the single-ended capacitance of one inner node."""
    m1, m2 = point.devices["m1"], point.devices["m2"]
    reactance = {hz: point.impedance[name] for hz, name in ((LOW_HZ, "x1m"), (HIGH_HZ, "x20m"))}
    resistance = point.impedance["r20m"]
    l_low = reactance[LOW_HZ] / (2 * 2 * math.pi * LOW_HZ)
    l_high = reactance[HIGH_HZ] / (2 * 2 * math.pi * HIGH_HZ)
    q_sim = reactance[HIGH_HZ] / resistance
    port = m2["gm"] + m2["gds"] + m1["gds"] - m1["gm"]

    alive = m2["gm"] > 0 and m2["ids"] > 1e-9
    l_eq1 = equations.inductance(cy, m2["gm"]) if alive else math.inf
    q_eq4 = equations.enhanced_q(m1["gm"], m2["gm"], m2["gds"], cy, HIGH_HZ) if alive else 0.0
    frequencies, impedance = point.sweep[:, 0].real, point.sweep[:, 1]
    rhp = right_half_plane_zeros(frequencies, 1 / impedance)

    notes = []
    if not alive:
        notes.append("M2 carries no current")
    if l_low <= 0 or l_high <= 0:
        notes.append("capacitive at " + " and ".join(f"{hz / 1e6:g} MHz" for hz, value in
                                                        ((LOW_HZ, l_low), (HIGH_HZ, l_high)) if value <= 0))
    if q_sim < 0:
        notes.append("negative Q")
    if rhp:
        notes.append(f"open port unstable ({rhp} natural frequencies in the right half-plane)")
    return {
        "w1_um": point.w1_um, "nf1": point.nf1, "i2_ua": m2["ids"] * 1e6,
        "gm1_us": m1["gm"] * 1e6, "gm2_us": m2["gm"] * 1e6, "gds2_us": m2["gds"] * 1e6,
        "port_us": port * 1e6, "l_nh": l_low * 1e9, "l_eq1_nh": l_eq1 * 1e9, "l20_nh": l_high * 1e9,
        "q_sim": q_sim, "q_eq4": q_eq4, "rhp": rhp, "note": "; ".join(notes),
    }


def noise(point, table):
    """Simulated noise of the FDAI at the design point, by equations (5) and (6), and by device.

    TABLE holds the table points of M2, M4 and M3. The equations take the
    excess noise factor of M2 for every device. The figures by device take
    each device's own drain noise, two halves of the series noise
    (S2 + S4 + S3) / gm2^2 and of the shunt noise S2 + S4.
    """
    m2, m3 = point.devices["m2"], point.devices["m3"]
    gamma_m2 = equations.gamma(table["m2"].noise, table["m2"].gm, CORNER[1])
    vn = equations.noise_voltage(m2["gm"], m3["gm"], CORNER[1], gamma_m2)
    current = equations.noise_current(m3["gm"], CORNER[1], gamma_m2)
    series = 2 * (table["m2"].noise + table["m4"].noise + table["m3"].noise) / m2["gm"] ** 2
    shunt = 2 * (table["m2"].noise + table["m4"].noise)
    return {
        "gamma_m2": gamma_m2,
        "gamma_m3": equations.gamma(table["m3"].noise, table["m3"].gm, CORNER[1]),
        "vn_sim_nv": point.series * 1e9, "vn_eq5_nv": 2 * math.sqrt(vn) * 1e9,
        "vn_devices_nv": math.sqrt(series) * 1e9,
        "in_sim_pa": point.shunt * 1e12, "in_eq6_pa": 2 * math.sqrt(current) * 1e12,
        "in_devices_pa": math.sqrt(shunt) * 1e12,
    }


def check(design, figures, tolerances=TOLERANCES):
    """Misses of the design point against the equations, one (name, simulated, equation, limit) each."""
    try:
        pairs = {
            "l_eq1":  (design["l_nh"], design["l_eq1_nh"]),
            "q_eq4":  (design["q_sim"], design["q_eq4"]),
            "vn_eq5": (figures["vn_sim_nv"], figures["vn_eq5_nv"]),
            "in_eq6": (figures["in_sim_pa"], figures["in_eq6_pa"]),
        }
    except (KeyError, TypeError) as error:
        raise InputError(f"a figure is missing ({error})") from error
    misses = []
    for name, limit in tolerances.items():
        try:
            simulated, expected = (float(value) for value in pairs[name])
        except (TypeError, ValueError) as error:
            raise InputError(f"{name}: a garbled figure ({error})") from error
        if not (math.isfinite(simulated) and math.isfinite(expected)) or expected == 0:
            raise InputError(f"{name}: no finite nonzero figure to compare")
        if abs(simulated / expected - 1) > limit:
            misses.append((name, simulated, expected, limit))
    return misses


def stable_rows(rows):
    """Rows whose open port is stable and which are inductive at both frequencies, by W1."""
    kept = [entry for entry in rows if entry["rhp"] == 0 and entry["l_nh"] > 0 and entry["l20_nh"] > 0]
    return sorted(kept, key=lambda entry: entry["w1_um"])


def falls(rows):
    """Pairs of neighbouring stable, inductive rows where Q does not rise with W1."""
    kept = stable_rows(rows)
    return [(low["w1_um"], high["w1_um"]) for low, high in zip(kept, kept[1:]) if high["q_sim"] <= low["q_sim"]]


LEAST_STABLE = 3


def trend_misses(rows):
    """Faults of the sweep's trend, one line each."""
    misses = []
    count = len(stable_rows(rows))
    if count < LEAST_STABLE:
        misses.append(f"{count} stable, inductive rows, fewer than {LEAST_STABLE}")
    misses += [f"Q does not rise from W1 {low:g} um to {high:g} um" for low, high in falls(rows)]
    return misses


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

@dataclass
class Setting:
    netlist:   str
    finger_um: float
    design_nf: int
    vint:      float
    cy:        float


def setting(report):
    """Bench settings of FDAI 1 of REPORT."""
    netlist = block.netlist(report, INDEX)
    _, built, _ = block.capacitor_plan(report, INDEX)
    negative = block.size(report, block.roles(INDEX).negative)
    try:
        vint = float(report["nodes_v"]["VINT"])
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(f"the sizing report lacks the VINT level ({error})") from error
    return Setting(netlist=netlist, finger_um=float(negative["finger"]), design_nf=negative["nf"] // 2,
                   vint=vint, cy=2 * built)


def run(report, work, fingers=FINGERS, tables=None, bench=None):
    """Rows of the sweep and the noise figures at the design point."""
    chosen = setting(report)
    if chosen.design_nf not in fingers:
        fingers = tuple(sorted(set(fingers) | {chosen.design_nf}))
    rows, design = [], None
    for nf1 in fingers:
        point = simulate(chosen.netlist, nf1, chosen.design_nf, chosen.finger_um, chosen.vint,
                         Path(work) / f"nf{nf1}", bench)
        rows.append(row(point, chosen.cy))
        if nf1 == chosen.design_nf:
            design = point
    table = Table(*CORNER) if tables is None else Table(*CORNER, tables)
    figures = noise(design, table_points(table, report, design))
    figures["design_nf1"] = chosen.design_nf
    return rows, figures


def write_rows(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS)
        writer.writeheader()
        for entry in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value
                             for key, value in entry.items()})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m arclad.study.fdai_q",
                                     description="Sweep W1 of FDAI 1 and check its noise.")
    parser.add_argument("--sizing", default="build/lpf5.json", help="sizing report")
    parser.add_argument("--out", default="build/study/q_w1.csv", help="table of the sweep")
    parser.add_argument("--work", default="build/study/q", help="run folders")
    arguments = parser.parse_args(argv)
    try:
        report = block.load(arguments.sizing)
        rows, figures = run(report, arguments.work)
        design = next(entry for entry in rows if entry["nf1"] == figures["design_nf1"])
        misses = check(design, figures)
    except (InputError, spice.SpiceError) as error:
        sys.stderr.write(f"study-q: {error}\n")
        return 1

    write_rows(arguments.out, rows)
    print(arguments.out)
    print(f"design point W1 {design['w1_um']:g} um, gamma of M2 {figures['gamma_m2']:.4f} "
          f"and of M3 {figures['gamma_m3']:.4f}")
    print(f"noise voltage {figures['vn_sim_nv']:.4g} nV/rtHz, {figures['vn_eq5_nv']:.4g} by (5), "
          f"{figures['vn_devices_nv']:.4g} by device")
    print(f"noise current {figures['in_sim_pa']:.4g} pA/rtHz, {figures['in_eq6_pa']:.4g} by (6), "
          f"{figures['in_devices_pa']:.4g} by device")
    for name, simulated, expected, limit in misses:
        print(f"miss {name}: {simulated:.4g} against {expected:.4g}, beyond {limit:.0%}")
    trend = trend_misses(rows)
    for line in trend:
        print(f"miss: {line}")
    return 1 if misses or trend else 0


if __name__ == "__main__":
    sys.exit(main())

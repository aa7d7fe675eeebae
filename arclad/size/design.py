# ------------------------------------------------------------------------------
# design.py   sizing of the fifth-order core from the device tables
# ------------------------------------------------------------------------------
"""Sizing of the fifth-order core.

The sizing follows arclad architecture, Sections 1.2 to 1.4.

1. The header current is split into twelve unit currents and a replica of a
   quarter unit. M2, M4, M6, M8, Md and M11 are unit devices, M3 and M7 are
   two units, and M1, M5 and M9 are alpha units wide.
2. For each unit width, alpha is solved so that the DC gain at typical is
   the target. The capacitors are then fitted so that the response of the
   whole small-signal network, device capacitances and gds included, is
   the Butterworth response at fc. The unequal-termination prototype with
   RL/RS = GA/GC is the starting point of the fit. Each node's wiring and
   wells from the wiring file are taken off its fitted capacitor, and the
   five arrays are multiplied by one common scale (Section 1.5). Their
   figures hold the drawn arrays with the wiring and wells.
3. The narrowest unit that holds VINT at ss and 0 C, with IBIAS at 22 uA
   and the input common mode 50 mV above VCM, and the noise at 80 C is
   kept. Where none does, the unit with the least shortfall is kept
   and the report marks the target as unmet.
4. Every corner of the tables is solved with the same sizes and
   capacitors, and the report gives its figures.

M1 carries the current of Md as well as of M2, so equation (4) taken with
the whole of M1 is negative in the filter. The report gives Q as
2 pi fc L / Rs beside it, since the port's net conductance is the ladder's
termination and the FDAI's own loss is its series resistance.
"""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq, least_squares

from arclad import InputError, tech
from arclad.size import core, fdai, ladder, sense, wiring_file
from arclad.size.tables import CORNERS, DEVICE, TEMPERATURES, Table

# ------------------------------------------------------------------------------
# Targets and fixed choices
# ------------------------------------------------------------------------------

TYPICAL          = ("tt", 27)
HEADROOM_CORNER  = ("ss", 0)
NOISE_CORNER     = ("tt", 80)

# The headroom corner takes IBIAS at 22 uA and the input 50 mV above VCM,
# because with the common-mode sense VINT follows the input (DR26).
HEADROOM_SCALE   = 1.1
HEADROOM_OFFSET  = 0.05

# The lowest gain that keeps the robustness case 50 mV above VCM, which
# loses about 1.6 dB, three sigma of mismatch above the gain row, because
# IIP3 rises as the gain falls (alpha study, Section 4). With a wiring file
# the sizing aims instead at GAIN_MID_DB on the extract, midway between the
# common-mode cases, which the sense has narrowed to about 1.2 dB (DR24).
GAIN_DB          = -2.1
GAIN_MID_DB      = -2.0

# The common-mode sense draws about 55 uA, and with it the block must stay
# within the supply budget of 3.6 mA at 22 uA at every corner, so the core
# takes 3.12 mA of the 3.2 mA that it once had alone (DR14, DR26).
SUPPLY           = 3.12e-3
VINT_MAX         = 2.77
NOISE_MAX        = 24e-9
NOISE_HZ         = 1e6
LOAD             = 1e-12
LENGTH           = 0.5
NEGATIVE_LENGTH  = 0.4
FINGER           = 10.0
FINGER_MAX       = 10.0
# Each FDAI draws its pairs in units of two fingers round one drain.
UNIT_FINGERS     = range(4, 41, 2)
ALPHA_RANGE      = (0.6, 2.0)
REPLICA_SHARE    = 0.25
FIT_POINTS       = np.concatenate([np.linspace(0.05, 1.6, 32), [2.0, 3.0]])
FIT_PULL         = 1e-3
FIT_SLACK_DB     = 0.01
FIT_LEAN_NONE    = np.ones(5)
FIT_LEAN_OUTPUT  = np.array([0.3, 1.0, 1.0, 1.0, 3.0])


@dataclass(frozen=True)
class FoldBack:
    """Wiring and wells of each array's node in F, taken off the fit, and the common scale."""

    wiring: dict = field(default_factory=lambda: {name: 0.0 for name in core.CAPACITORS})
    wells:  dict = field(default_factory=lambda: {name: 0.0 for name in core.CAPACITORS})
    scale:  float = 1.0

    def parasitic(self, name):
        return self.wiring[name] + self.wells[name]

    def drawn(self, fitted):
        """The arrays to draw: each fitted array less its node's wiring and wells, then scaled.

        An array that comes out at zero or below is kept as it is, so that a
        study's point can report it, and the sizing refuses it (checked).
        """
        return {name: self.scale * (value - self.parasitic(name)) for name, value in fitted.items()}

    def checked(self, arrays):
        """ARRAYS, failing where a node's wiring and wells leave no array to draw."""
        for name, value in arrays.items():
            if value <= 0:
                raise InputError(f"the wiring and wells of {name}, {self.parasitic(name) * 1e15:.1f} fF, "
                                 f"leave no array of it to draw")
        return arrays

    def totals(self, arrays):
        """Each node's whole capacitance: the drawn array with its wiring and wells."""
        return {name: value + self.parasitic(name) for name, value in arrays.items()}


def folded(wiring, scale):
    """The fold-back of a wiring file at SCALE, and the typical gain that puts the extract at GAIN_MID_DB.

    The extract's gain midway between the common-mode cases is the sizing's
    typical gain plus the schematic's departure from it, the schematic's own
    asymmetry between the cases and the extraction's offset midway, so the
    typical target takes all three off GAIN_MID_DB.
    """
    names = wiring_file.NODES
    fold = FoldBack(wiring={names[node]: wiring.nodes[node].wiring_ff * 1e-15 for node in names},
                    wells={names[node]: wiring.nodes[node].wells_ff * 1e-15 for node in names},
                    scale=scale)
    return fold, GAIN_MID_DB - wiring.offset_mid_db - wiring.asymmetry_db - wiring.model_error_db


def fold_of(report):
    """The fold-back that a sizing report was made with."""
    try:
        capacitors = report["capacitors"]
        return FoldBack(wiring={name: float(capacitors[name]["wiring_f"]) for name in core.CAPACITORS},
                        wells={name: float(capacitors[name]["wells_f"]) for name in core.CAPACITORS},
                        scale=float(report["fold_back"]["scale"]))
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(f"the sizing report lacks its fold-back ({error})") from error


@dataclass
class Target:
    fc:              float
    gain_db:         float = GAIN_DB
    supply:          float = SUPPLY
    length:          float = LENGTH
    negative_length: float = NEGATIVE_LENGTH
    vint_max:        float = VINT_MAX
    noise_max:       float = NOISE_MAX
    divider:         float = sense.divider()
    fold:            FoldBack = field(default_factory=FoldBack)

    @property
    def bias(self):
        return core.Bias(self.divider)

    @property
    def headroom_bias(self):
        return core.Bias(self.divider, HEADROOM_OFFSET)


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

def snap(value):
    grid = tech.GRID.value
    return round(round(value / grid) * grid, 3)


def spread(width, finger_max=FINGER_MAX, step=1):
    """Fewest fingers, a multiple of STEP, of at most FINGER_MAX that make WIDTH, on the grid."""
    fingers = step * max(1, math.ceil(width / finger_max / step - 1e-9))
    return fingers, snap(width / fingers)


def sizes_for(unit_fingers, alpha, length, negative_length, finger=FINGER):
    unit = unit_fingers * finger
    sizes = {}
    for name in ("Md", "M2", "M4", "M6", "M8", "M11"):
        sizes[name] = core.Size(length, finger, unit_fingers)
    for name in ("M3", "M7"):
        sizes[name] = core.Size(length, finger, 2 * unit_fingers)
    # Each FDAI cell draws half of a negative-Gm device, so its fingers are even.
    for name in ("M1", "M5", "M9"):
        fingers, width = spread(alpha * unit, step=2)
        sizes[name] = core.Size(negative_length, width, fingers)

    # Each replica device runs at the density of the core device it copies.
    replica = {"MR1": ("M1", 2), "MR2": ("M2", 1), "MR3": ("M3", 2)}
    for name, (copied, units) in replica.items():
        fingers, finger_width = spread(sizes[copied].width * REPLICA_SHARE / units)
        sizes[name] = core.Size(sizes[copied].l, finger_width, fingers)
    return sizes


def realised_alpha(sizes):
    return sizes["M1"].width / sizes["M2"].width


# ------------------------------------------------------------------------------
# Gain and capacitors
# ------------------------------------------------------------------------------

def dc_gain(state):
    network = core.Network(state.points, {name: 0.0 for name in core.CAPACITORS}, LOAD)
    return abs(network.gain(0))


def solve_alpha(table, unit_fingers, target):
    goal = 10 ** (target.gain_db / 20)

    def miss(alpha):
        sizes = sizes_for(unit_fingers, alpha, target.length, target.negative_length)
        return dc_gain(core.solve(table, sizes, target.supply, bias=target.bias)) - goal

    try:
        return brentq(miss, *ALPHA_RANGE, xtol=1e-6)
    except ValueError as error:
        raise InputError(f"no alpha within {ALPHA_RANGE} gives {target.gain_db} dB") from error


def prototype(points, fc):
    """Differential capacitors of the lossless unequal-termination ladder, less the load."""
    conductances = core.port_conductances(points)
    source, load = conductances["A"], conductances["C"]
    elements, _ = ladder.butterworth(5, ratio=source / load)
    omega = 2 * math.pi * fc
    c1, l2, c3, l4, c5 = elements
    gyrator_a = points["M2"].gm * points["M4"].gm
    gyrator_b = points["M6"].gm * points["M8"].gm
    single = {
        "C1":  c1 * source / omega,
        "CY1": l2 / (source * omega) * gyrator_a,
        "C3":  c3 * source / omega,
        "CY2": l4 / (source * omega) * gyrator_b,
        "C5":  c5 * source / omega - LOAD,
    }
    return {name: max(value, LOAD) / 2 for name, value in single.items()}


def fit(points, fc):
    """Differential capacitors that give the Butterworth response at fc."""
    names = list(core.CAPACITORS)
    start = prototype(points, fc)
    frequencies = FIT_POINTS * fc
    ideal = -10 * np.log10(1 + FIT_POINTS ** 10)

    origin = np.log([start[name] for name in names])

    # Fit in dB, and pull each capacitor weakly towards the prototype. A doubly
    # terminated ladder keeps its response within 1e-5 dB along a whole family of
    # element values, and the pull picks the member nearest the prototype.
    def response(logs):
        network = core.Network(points, dict(zip(names, np.exp(logs))), LOAD)
        reference = abs(network.gain(0))
        return 20 * np.log10([abs(network.gain(f)) / reference for f in frequencies]) - ideal

    def residuals(logs):
        return np.concatenate([response(logs), FIT_PULL * (logs - origin)])

    # A loss at port B gives two mirror solutions, one with C1 small and one with
    # C5 small. Start once from the prototype and once leaning towards a large C5,
    # and keep the fit with the larger C5, so that the load and the wiring to the
    # output pins add the least to a node that holds the most of its own.
    # A start that spends its evaluations without converging still has a miss,
    # which decides whether the ladder is drawn, so only a failed call stops.
    solutions = []
    for lean in (FIT_LEAN_NONE, FIT_LEAN_OUTPUT):
        result = least_squares(residuals, origin + np.log(lean), xtol=1e-12, ftol=1e-12)
        if result.status < 0:
            raise InputError(f"the capacitor fit failed ({result.message})")
        solutions.append((float(np.max(np.abs(response(result.x)))), result.x))
    best = min(error for error, _ in solutions)
    error, logs = max(((error, logs) for error, logs in solutions if error <= best + FIT_SLACK_DB),
                      key=lambda solution: solution[1][names.index("C5")])
    return dict(zip(names, np.exp(logs))), error


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(state, capacitors):
    network = core.Network(state.points, capacitors, LOAD)
    return {
        "gain_db":    20 * math.log10(abs(network.gain(0))),
        "f3db_mhz":   core.f3db(network.gain) / 1e6,
        "peaking_db": core.peaking_of(network),
        "noise_nv":   network.noise(NOISE_HZ) * 1e9,
        "vint_v":     state.nodes["VINT"],
        "vcm_v":      state.nodes["VCM"],
        "supply_ma":  state.supply * 1e3,
    }


def fdai_figures(points, capacitors, fc, temperature, first):
    """Equations (1) to (6) for FDAI 1 (first) or FDAI 2."""
    m1, m2, m3, m4, cy = ("M1", "M2", "M3", "M4", "CY1") if first else ("M5", "M6", "M7", "M8", "CY2")
    gm2 = math.sqrt(points[m2].gm * points[m4].gm)
    cy_single = 2 * capacitors[cy]
    gamma = fdai.gamma(points[m2].noise, points[m2].gm, temperature)
    inductance = fdai.inductance(cy_single, gm2)
    series = fdai.series_resistance(points[m2].gm, points[m3].gm, points[m2].gds, points[m3].gds)
    return {
        "cy_f":       cy_single,
        "l_h":        inductance,
        "rp_ohm":     fdai.parallel_resistance(points[m2].gm, points[m2].gds),
        "rs_ohm":     series,
        "q_series":   2 * math.pi * fc * inductance / series,
        "q_eq4_port": fdai.enhanced_q(points[m1].gm, points[m2].gm, points[m2].gds, cy_single, fc),
        "gamma":      gamma,
        "vn_nv":      math.sqrt(fdai.noise_voltage(points[m2].gm, points[m3].gm, temperature, gamma)) * 1e9,
        "in_pa":      math.sqrt(fdai.noise_current(points[m3].gm, temperature, gamma)) * 1e12,
    }


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

@dataclass
class Candidate:
    unit_fingers: int
    sizes:        dict
    state:        object
    capacitors:   dict
    fit_error:    float
    vint:         float
    noise:        float
    fitted:       dict = None

    def shortfall(self, target):
        return max(0.0, self.vint - target.vint_max) / target.vint_max \
            + max(0.0, self.noise - target.noise_max) / target.noise_max


def candidate(tables, unit_fingers, target, alpha=None, capacitors=None):
    """The core at ALPHA, or at the alpha of the target gain, with drawn CAPACITORS kept or fitted anew."""
    if alpha is None:
        alpha = solve_alpha(tables[TYPICAL], unit_fingers, target)
    sizes = sizes_for(unit_fingers, alpha, target.length, target.negative_length)
    state = core.solve(tables[TYPICAL], sizes, target.supply, bias=target.bias)
    fit_error = fitted = None
    if capacitors is None:
        fitted, fit_error = fit(state.points, target.fc)
        capacitors = target.fold.drawn(fitted)
    headroom = core.solve(tables[HEADROOM_CORNER], sizes, target.supply * HEADROOM_SCALE,
                          bias=target.headroom_bias)
    hot = core.solve(tables[NOISE_CORNER], sizes, target.supply, bias=target.bias)
    noise = core.Network(hot.points, target.fold.totals(capacitors), LOAD).noise(NOISE_HZ)
    return Candidate(unit_fingers, sizes, state, capacitors, fit_error, headroom.nodes["VINT"], noise, fitted)


def load_tables(folder=None):
    arguments = {} if folder is None else {"folder": folder}
    return {(corner, temperature): Table(corner, temperature, **arguments)
            for corner in CORNERS for temperature in TEMPERATURES}


def size(target, folder=None):
    """Sizes, capacitors and predicted figures of the core, as a report dictionary."""
    tables = load_tables(folder)

    chosen, best = None, None
    for unit_fingers in UNIT_FINGERS:
        try:
            trial = candidate(tables, unit_fingers, target)
        except InputError:
            continue
        if best is None or trial.shortfall(target) < best.shortfall(target):
            best = trial
        if trial.shortfall(target) == 0:
            chosen = trial
            break
    chosen = chosen or best
    if chosen is None:
        raise InputError("no unit width between the table's limits meets the gain target")
    target.fold.checked(chosen.capacitors)
    return report(tables, chosen, target)


def report(tables, chosen, target):
    sizes, state, capacitors = chosen.sizes, chosen.state, chosen.capacitors
    fold = target.fold
    totals = fold.totals(capacitors)
    typical = tables[TYPICAL]
    conductances = core.port_conductances(state.points)
    devices = {}
    for name, size in sizes.items():
        point = state.points[name]
        devices[name] = {
            "model": DEVICE, "w_um": round(size.width, 3), "l_um": size.l, "nf": size.nf,
            "finger_um": size.w, "role": core.DEVICES[name].role,
            "drain": core.DEVICES[name].drain, "gate": core.DEVICES[name].gate,
            "source": core.DEVICES[name].source,
            "id_ua": state.currents[name] * 1e6, "vsg_v": point.vsg,
            "gm_us": point.gm * 1e6, "gds_us": point.gds * 1e6,
        }

    corners = {}
    for (corner, temperature), table in tables.items():
        solved = core.solve(table, sizes, target.supply, bias=target.bias)
        figures_here = figures(solved, totals)
        figures_here["natural_cm_v"] = core.natural_common_mode(table, sizes, solved)
        corners[f"{corner}_{temperature}c"] = figures_here

    typical_figures = figures(state, totals)
    hot = core.solve(tables[NOISE_CORNER], sizes, target.supply, bias=target.bias)
    return {
        "block": "lpf5",
        "fc_hz": target.fc, "order": 5, "proto": "butterworth",
        "targets": {
            "gain_db": target.gain_db, "supply_ma": target.supply * 1e3,
            "vint_max_v": target.vint_max, "headroom_corner": "{}_{}c".format(*HEADROOM_CORNER),
            "headroom_supply_ma": target.supply * HEADROOM_SCALE * 1e3,
            "headroom_offset_v": HEADROOM_OFFSET,
            "noise_max_nv": target.noise_max * 1e9, "noise_corner": "{}_{}c".format(*NOISE_CORNER),
        },
        "met": {
            "vint": bool(chosen.vint <= target.vint_max),
            "noise": bool(chosen.noise <= target.noise_max),
        },
        "unit_fingers": chosen.unit_fingers,
        "unit_current_ua": state.currents["M2"] * 1e6,
        "alpha": realised_alpha(sizes),
        "vcm_v": state.nodes["VCM"],
        "natural_cm_v": core.natural_common_mode(typical, sizes, state),
        "nodes_v": state.nodes,
        "conductances_us": {f"G{port}": value * 1e6 for port, value in conductances.items()},
        "inner_conductances_us": {node: value * 1e6
                                  for node, value in core.inner_conductances(state.points).items()},
        "capacitors": {name: {"differential_f": float(value),
                              "between": f"{core.CAPACITORS[name]}P {core.CAPACITORS[name]}N",
                              "wiring_f": fold.wiring[name], "wells_f": fold.wells[name],
                              "fitted_f": None if chosen.fitted is None else float(chosen.fitted[name])}
                       for name, value in capacitors.items()},
        "fold_back": {"scale": fold.scale},
        "load_f": LOAD,
        "fit_error": chosen.fit_error,
        "predicted": {**typical_figures, "noise_hot_nv": chosen.noise * 1e9,
                      "vint_headroom_corner_v": chosen.vint,
                      "f3db_arrays_mhz": core.f3db(core.Network(state.points, capacitors, LOAD).gain) / 1e6},
        "fdai": {"1": fdai_figures(state.points, totals, target.fc, TYPICAL[1], True),
                 "2": fdai_figures(state.points, totals, target.fc, TYPICAL[1], False),
                 "1_hot": fdai_figures(hot.points, totals, target.fc, NOISE_CORNER[1], True)},
        "devices": devices,
        "corners": corners,
        "sense": sense_report(target, state),
    }


def sense_report(target, state):
    """Sizes, VB, path gains and error limit of the common-mode sense."""
    return {
        "divider": target.divider,
        "vb_v": state.nodes["VB"],
        "path_gains": dict(sense.PATH_GAINS),
        "error_limit_mv": sense.ERROR_LIMIT_MV,
        "devices": {device.name: {"model": device.model, "w_um": device.w, "l_um": device.l, "nf": device.nf,
                                  "drain": device.drain, "gate": device.gate, "source": device.source,
                                  "bulk": device.bulk, "role": device.role}
                    for device in sense.DEVICES},
        "resistors": {item.name: {"model": sense.MODEL, "w_um": item.w, "l_um": item.l, "bars": item.bars,
                                  "plus": item.plus, "minus": item.minus, "ohms": item.ohms, "role": item.role}
                      for item in sense.RESISTORS},
    }

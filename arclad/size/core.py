# ------------------------------------------------------------------------------
# core.py   DC state and small-signal network of the filter core
# ------------------------------------------------------------------------------
"""DC state and small-signal network of the fifth-order core.

The core is the device table of arclad architecture, Section 1.2. A node
name with a trailing ``~`` is the node of the opposite half. The replica
bias is one stack of three diode-connected devices from VINT, scaled copies
of M1, M2 and M3, whose lowest node is VCM.

The DC state is solved from the device tables with the header as an ideal
current source into VINT. Every core device is diode or cross-diode
connected at DC, so its source-gate voltage follows from its current alone,
apart from Md and M11, whose drains sit at VSS and whose source-drain
voltage is their source level. The small-signal network holds both halves,
with VINT, VCM and VSS as AC ground, which is exact for differential signals
of a balanced core.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import root

from arclad import InputError

# ------------------------------------------------------------------------------
# Topology
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Device:
    name:   str
    drain:  str
    gate:   str
    source: str
    role:   str


CORE = (
    Device("Md",  "VSS", "IN",  "XA",   "input source follower"),
    Device("M1",  "XA",  "XA~", "VINT", "negative Gm at port A"),
    Device("M2",  "YA",  "YA~", "XA",   "gyrator of FDAI 1 at port A"),
    Device("M3",  "VSS", "VG3", "YA",   "positive Gm at YA"),
    Device("M4",  "YA",  "YA~", "XB",   "gyrator of FDAI 1 at port B"),
    Device("M5",  "XB",  "XB~", "VINT", "negative Gm at port B"),
    Device("M6",  "YB",  "YB~", "XB",   "gyrator of FDAI 2 at port B"),
    Device("M7",  "VSS", "VG3", "YB",   "positive Gm at YB"),
    Device("M8",  "YB",  "YB~", "XC",   "gyrator of FDAI 2 at port C"),
    Device("M9",  "XC",  "XC~", "VINT", "negative Gm at port C"),
    Device("M11", "VSS", "VG11", "XC",  "output termination"),
)

REPLICA = (
    Device("MR1", "NR",  "NR",  "VINT", "replica of M1"),
    Device("MR2", "VCM", "VCM", "NR",   "replica of M2"),
    Device("MR3", "VSS", "VB",  "VCM",  "replica of M3"),
)

DEVICES = {device.name: device for device in CORE + REPLICA}
NODES   = ("XA", "YA", "XB", "YB", "XC")
HALVES  = ("P", "N")
GROUND  = ("VSS", "VINT", "VCM", "NR", "VB", "VG3", "VG11")
PORTS   = {"A": ("Md", "M2", "M1"), "B": ("M4", "M6", "M5"), "C": ("M11", "M8", "M9")}
CAPACITORS = {"C1": "XA", "CY1": "YA", "C3": "XB", "CY2": "YB", "C5": "XC"}


def half_node(name, half):
    """Node NAME of half P or N, with ~ for the opposite half, and shared nodes as they are."""
    if half is None or name in GROUND:
        return name
    if name.endswith("~"):
        return name[:-1] + ("N" if half == "P" else "P")
    return name + half


@dataclass(frozen=True)
class Size:
    """Drawn length and finger width in um, and finger count."""
    l:  float
    w:  float
    nf: int

    @property
    def width(self):
        return self.w * self.nf


# ------------------------------------------------------------------------------
# DC state
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Bias:
    """The common-mode sense: VB as a fraction of VINT, and the input's offset from VCM in V.

    The sense drives M3 and M7 with VB plus the offset and M11 with VCM plus
    half of it, and MR3 with VB.
    """
    divider: float = 0.0
    offset:  float = 0.0


@dataclass
class State:
    currents: dict
    nodes:    dict
    points:   dict

    @property
    def supply(self):
        return 2 * sum(self.currents[name] for name in ("M1", "M5", "M9")) + self.currents["MR1"]


def branch_currents(unknowns):
    """Every device current from the seven free currents."""
    i2, i4, i6, i8, idd, i11, ir = unknowns
    return {
        "Md": idd, "M1": idd + i2, "M2": i2, "M3": i2 + i4, "M4": i4, "M5": i4 + i6,
        "M6": i6, "M7": i6 + i8, "M8": i8, "M9": i8 + i11, "M11": i11,
        "MR1": ir, "MR2": ir, "MR3": ir,
    }


def levels(table, sizes, currents, bias=None):
    """Node levels from the currents, and the residuals of the DC equations."""
    bias = bias or Bias()

    def vsg(name, vsd=None):
        size = sizes[name]
        return table.device(size.l, size.w, size.nf, currents[name], vsd).vsg

    # VB is a fraction of VINT, which stands on VB through M3, M2 and M1.
    stack = bias.offset + vsg("M3") + vsg("M2") + vsg("M1")
    vint = stack / (1 - bias.divider)
    vb = bias.divider * vint
    ya = vb + bias.offset + vsg("M3")
    yb = vb + bias.offset + vsg("M7")
    xa = ya + vsg("M2")
    xb = ya + vsg("M4")
    xc = yb + vsg("M8")
    vcm = vb + vsg("MR3")
    nr = vcm + vsg("MR2")
    nodes = {"XA": xa, "YA": ya, "XB": xb, "YB": yb, "XC": xc, "VINT": vint, "VCM": vcm, "NR": nr, "VB": vb}
    residuals = [
        yb + vsg("M6") - xb,
        xb + vsg("M5") - vint,
        xc + vsg("M9") - vint,
        nr + vsg("MR1") - vint,
        xa - (vcm + bias.offset) - vsg("Md", xa),
        xc - (vcm + bias.offset / 2) - vsg("M11", xc),
    ]
    return nodes, residuals


def solve(table, sizes, supply, guess=None, bias=None):
    """DC state with SUPPLY (A) fed into VINT by the header, at BIAS."""
    unit = supply / 12.25
    start = guess or [unit] * 6 + [unit / 4]

    def equations(logs):
        currents = branch_currents(np.exp(logs))
        _, residuals = levels(table, sizes, currents, bias)
        total = 2 * (currents["M1"] + currents["M5"] + currents["M9"]) + currents["MR1"]
        return residuals + [math.log(total / supply)]

    try:
        result = root(equations, np.log(start), method="hybr", options={"xtol": 1e-12})
    except InputError as error:
        raise InputError(f"no DC state within the tables: {error}") from error
    if not result.success or max(abs(value) for value in result.fun) > 1e-6:
        raise InputError(f"no DC state found ({result.message.strip()})")

    currents = branch_currents(np.exp(result.x))
    nodes, _ = levels(table, sizes, currents, bias)
    points = {}
    for name, current in currents.items():
        size = sizes[name]
        vsd = nodes[DEVICES[name].source] if name in ("Md", "M11") else None
        points[name] = table.device(size.l, size.w, size.nf, current, vsd)
    return State(currents=currents, nodes=nodes, points=points)


def natural_common_mode(table, sizes, state):
    """Input level at which Md carries the current of M2, its unit partner."""
    size = sizes["Md"]
    xa = state.nodes["XA"]
    return xa - table.device(size.l, size.w, size.nf, state.currents["M2"], xa).vsg


# ------------------------------------------------------------------------------
# Port conductances
# ------------------------------------------------------------------------------


def port_conductances(points):
    """GA, GB and GC, the shunt conductance at each port, gds included."""
    conductances = {}
    for port, (first, second, negative) in PORTS.items():
        conductances[port] = sum(points[name].gm + points[name].gds for name in (first, second)) \
            - points[negative].gm + points[negative].gds
    return conductances


def inner_conductances(points):
    """Conductance at YA and YB, zero when gm3 is gm2 plus gm4 and gds is nil."""
    return {
        "YA": points["M3"].gm + points["M3"].gds - points["M2"].gm - points["M4"].gm
        + points["M2"].gds + points["M4"].gds,
        "YB": points["M7"].gm + points["M7"].gds - points["M6"].gm - points["M8"].gm
        + points["M6"].gds + points["M8"].gds,
    }


# ------------------------------------------------------------------------------
# Small-signal network
# ------------------------------------------------------------------------------


class Network:
    """Both halves of the core at one DC state, with differential capacitors."""

    def __init__(self, points, capacitors, load):
        self.unknown = [node + half for half in HALVES for node in NODES]
        self.index = {name: position for position, name in enumerate(self.unknown)}
        self.fixed = {"INP": 0.5, "INN": -0.5}
        size = len(self.unknown)
        self.conductance = np.zeros((size, size + 2))
        self.capacitance = np.zeros((size, size + 2))
        self.columns = {**self.index, "INP": size, "INN": size + 1}
        self.sources = []

        for half in HALVES:
            for device in CORE:
                point = points[device.name]
                d, g, s = (self.node(name, half) for name in (device.drain, device.gate, device.source))
                self.transistor(d, g, s, point)
                self.sources.append((d, s, point.noise))
        for name, node in CAPACITORS.items():
            self.capacitor(self.node(node, "P"), self.node(node, "N"), capacitors[name])
        for half in HALVES:
            self.capacitor(self.node("XC", half), None, load)

    @staticmethod
    def node(name, half):
        return None if name in GROUND else half_node(name, half)

    def add(self, matrix, row, column, value):
        if row in self.index and column is not None:
            matrix[self.index[row], self.columns[column]] += value

    def admittance(self, matrix, a, b, value):
        for row, sign in ((a, 1), (b, -1)):
            self.add(matrix, row, a, sign * value)
            self.add(matrix, row, b, -sign * value)

    def capacitor(self, a, b, value):
        self.admittance(self.capacitance, a, b, value)

    def transistor(self, d, g, s, point):
        for row, sign in ((d, 1), (s, -1)):
            self.add(self.conductance, row, g, sign * point.gm)
            self.add(self.conductance, row, s, -sign * (point.gm + point.gds))
            self.add(self.conductance, row, d, sign * point.gds)
        self.capacitor(g, s, point.cgs)
        self.capacitor(g, d, point.cgd)
        self.capacitor(d, s, point.cdb)

    def matrices(self, frequency):
        full = self.conductance + 2j * math.pi * frequency * self.capacitance
        size = len(self.unknown)
        inputs = np.array([self.fixed["INP"], self.fixed["INN"]])
        return full[:, :size], -full[:, size:] @ inputs

    def output(self):
        vector = np.zeros(len(self.unknown))
        vector[self.index["XCP"]], vector[self.index["XCN"]] = 1, -1
        return vector

    def gain(self, frequency):
        """Differential output per differential input."""
        matrix, right = self.matrices(frequency)
        return self.output() @ np.linalg.solve(matrix, right)

    def noise(self, frequency):
        """Input-referred noise density in V/rtHz, from the table's noise at 1 MHz."""
        matrix, right = self.matrices(frequency)
        gain = self.output() @ np.linalg.solve(matrix, right)
        adjoint = np.linalg.solve(matrix.T, self.output())
        total = 0.0
        for d, s, power in self.sources:
            response = sum(sign * adjoint[self.index[node]] for node, sign in ((d, -1), (s, 1))
                           if node in self.index)
            total += power * abs(response) ** 2
        return math.sqrt(total) / abs(gain)


# ------------------------------------------------------------------------------
# Figures of the response
# ------------------------------------------------------------------------------

def f3db(gain, start=1e5, stop=1e9):
    """First frequency where |gain(f)| falls 3 dB below |gain(0)|, bisected on a log scale."""
    reference = abs(gain(0))
    frequencies = np.geomspace(start, stop, 400)
    magnitudes = np.array([abs(gain(f)) for f in frequencies]) / reference
    below = np.nonzero(magnitudes < 1 / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise InputError(f"no -3 dB frequency between {start:g} and {stop:g} Hz")
    low, high = frequencies[below[0] - 1], frequencies[below[0]]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(gain(middle)) / reference < 1 / math.sqrt(2):
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def peaking(gains_db):
    """Largest rise of the gain above its lowest value at any lower frequency, in dB."""
    gains = np.asarray(gains_db, dtype=float)
    if gains.ndim != 1 or len(gains) < 2 or not np.all(np.isfinite(gains)):
        raise InputError("peaking needs two or more finite gains")
    return float(np.max(gains - np.minimum.accumulate(gains)))


def peaking_of(network, stop=15e6, points=300):
    """peaking() of the network from DC up to STOP."""
    frequencies = np.concatenate([[0.0], np.geomspace(1e4, stop, points)])
    return peaking(20 * np.log10([abs(network.gain(f)) for f in frequencies]))

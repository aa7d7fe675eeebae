# ------------------------------------------------------------------------------
# wiring_file.py   the wiring file that the sizing folds back
# ------------------------------------------------------------------------------
"""The wiring file of lpf5: wiring, wells and gain offset of its extract.

``make wiring`` writes it from the extracted netlist, the layout and ac runs
of both netlists (arclad.bench.foldback), and ``arclad size`` reads it
(arclad architecture, Section 1.5). Each core node carries the differential
capacitance that extraction adds (the coupling between its halves plus each
half's capacitance to the other nets, in series) and that of its n-well
junctions at the node's level at typical. The gains are those of the ac bench
at typical and with the input common mode 50 mV above and below VCM, on the
schematic and on the extract, and the typical gain that the sizing report
of the measured block predicts. The f-3dB figures are those of the extract at
typical, without and with one kit junction for each drawn well.

``make test`` compares the committed file with one written afresh from the
built block, and fails when it is stale or the block is off centre.
"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

# ------------------------------------------------------------------------------
# Contents
# ------------------------------------------------------------------------------

# Core node and its differential array, in the ladder's order.
NODES = {"XA": "C1", "YA": "CY1", "XB": "C3", "YB": "CY2", "XC": "C5"}
POINTS = ("tt", "cm_up", "cm_down")
NODE_KEYS = ("wiring_ff", "coupling_ff", "plus_ff", "minus_ff", "wells_ff",
             "wells", "well_area_um2", "well_perimeter_um", "level_v")

# ------------------------------------------------------------------------------
# Staleness and centring limits
# ------------------------------------------------------------------------------

CAPACITANCE_SHARE = 0.10
CAPACITANCE_FF    = 20.0
OFFSET_DB         = 0.1
F3DB_MHZ          = (19.75, 20.05)
GAIN_MID_DB       = (-2.15, -1.85)


class WiringFileError(Exception):
    """A wiring file that is missing, garbled or incomplete."""


@dataclass(frozen=True)
class Node:
    wiring_ff:         float
    coupling_ff:       float
    plus_ff:           float
    minus_ff:          float
    wells_ff:          float
    wells:             int
    well_area_um2:     float
    well_perimeter_um: float
    level_v:           float


@dataclass(frozen=True)
class Wiring:
    nodes:           dict
    schematic_db:    dict
    extracted_db:    dict
    sizing_db:       float
    f3db_mhz:        float
    f3db_wells_mhz:  float

    def offset_db(self, point):
        """The extracted gain less the schematic's at POINT."""
        return self.extracted_db[point] - self.schematic_db[point]

    @property
    def gain_mid_db(self):
        """The extracted gain midway between the two common-mode cases."""
        return (self.extracted_db["cm_up"] + self.extracted_db["cm_down"]) / 2

    @property
    def offset_mid_db(self):
        return (self.offset_db("cm_up") + self.offset_db("cm_down")) / 2

    @property
    def asymmetry_db(self):
        """The schematic's gain midway between the common-mode cases less its typical gain."""
        return (self.schematic_db["cm_up"] + self.schematic_db["cm_down"]) / 2 - self.schematic_db["tt"]

    @property
    def model_error_db(self):
        """The schematic's typical gain less the sizing's prediction of it."""
        return self.schematic_db["tt"] - self.sizing_db

    def parasitic_f(self, node):
        """Wiring and wells of NODE in F, differential."""
        return (self.nodes[node].wiring_ff + self.nodes[node].wells_ff) * 1e-15


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def number(table, key, where):
    if key not in table:
        raise WiringFileError(f"{where} lacks {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise WiringFileError(f"{where}.{key} is not a finite number: {value!r}")
    return float(value)


def node_of(table, name):
    where = f"nodes.{name}"
    if not isinstance(table, dict):
        raise WiringFileError(f"{where} is not a table")
    values = {key: number(table, key, where) for key in NODE_KEYS}
    for key in NODE_KEYS:
        if key != "level_v" and values[key] < 0:
            raise WiringFileError(f"{where}.{key} is negative: {values[key]:g}")
    if values["wells"] != int(values["wells"]):
        raise WiringFileError(f"{where}.wells is not a whole count: {values['wells']:g}")
    values["wells"] = int(values["wells"])
    return Node(**values)


def parse(text, source="wiring file"):
    """The Wiring of TEXT, a wiring file's contents."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise WiringFileError(f"{source} is not TOML: {error}") from None
    nodes = data.get("nodes")
    if not isinstance(nodes, dict):
        raise WiringFileError(f"{source} has no [nodes] tables")
    for name in nodes:
        if name not in NODES:
            raise WiringFileError(f"{source} names an unknown node {name}")
    missing = [name for name in NODES if name not in nodes]
    if missing:
        raise WiringFileError(f"{source} lacks node {', '.join(missing)}")
    gains = data.get("gain_db")
    if not isinstance(gains, dict):
        raise WiringFileError(f"{source} has no [gain_db] table")
    netlists = {}
    for netlist in ("schematic", "extracted"):
        table = gains.get(netlist)
        if not isinstance(table, dict):
            raise WiringFileError(f"{source} has no gain_db.{netlist}")
        netlists[netlist] = {point: number(table, point, f"gain_db.{netlist}") for point in POINTS}
    sizing = gains.get("sizing")
    if not isinstance(sizing, dict):
        raise WiringFileError(f"{source} has no gain_db.sizing")
    f3db = data.get("f3db_mhz")
    if not isinstance(f3db, dict):
        raise WiringFileError(f"{source} has no [f3db_mhz] table")
    return Wiring(nodes={name: node_of(nodes[name], name) for name in NODES},
                  schematic_db=netlists["schematic"], extracted_db=netlists["extracted"],
                  sizing_db=number(sizing, "tt", "gain_db.sizing"),
                  f3db_mhz=number(f3db, "extracted", "f3db_mhz"),
                  f3db_wells_mhz=number(f3db, "extracted_wells", "f3db_mhz"))


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WiringFileError(f"cannot read {path}: {error.strerror}") from None
    return parse(text, str(path))


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

BANNER = """\
# ------------------------------------------------------------------------------
# lpf5_wiring.toml   wiring, wells and gain offset of the extracted lpf5
# ------------------------------------------------------------------------------
# Generated by make wiring (python3 -m arclad.bench.foldback) from
# build/extracted/lpf5.spice, build/lpf5.gds and ac runs of the schematic and
# the extract. Edit the generator, not this file. arclad size folds it back,
# and make test fails when a fresh extraction of the built block departs from it.
"""


def text_of(wiring, note=""):
    """The wiring file of WIRING, with NOTE as a comment under the banner."""
    lines = [BANNER.rstrip("\n")]
    if note:
        lines += [f"# {line}".rstrip() for line in note.splitlines()]
    lines += ["", "# Differential capacitance in fF, each half's wells at the node's level at typical."]
    for name in NODES:
        node = wiring.nodes[name]
        lines += ["", f"[nodes.{name}]"]
        for key in NODE_KEYS:
            value = getattr(node, key)
            lines.append(f"{key:<18} = {value}" if key == "wells" else f"{key:<18} = {value:.4f}")
    lines += ["", "# DC gain of the ac bench, at typical and with the input 50 mV above and below VCM,",
              "# and the sizing report's prediction at typical."]
    for netlist, gains in (("schematic", wiring.schematic_db), ("extracted", wiring.extracted_db)):
        lines += ["", f"[gain_db.{netlist}]"] + [f"{point:<8} = {gains[point]:.4f}" for point in POINTS]
    lines += ["", "[gain_db.sizing]", f"{'tt':<8} = {wiring.sizing_db:.4f}"]
    lines += ["", "# f-3dB of the extract at typical, without and with a kit junction for each drawn well.",
              "", "[f3db_mhz]", f"extracted       = {wiring.f3db_mhz:.4f}",
              f"extracted_wells = {wiring.f3db_wells_mhz:.4f}", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Staleness
# ------------------------------------------------------------------------------

def capacitance_faults(committed, fresh):
    """(excess, message) of each node column that departs from the committed file."""
    found = []
    for name in NODES:
        for column in ("wiring_ff", "wells_ff"):
            was, now = getattr(committed.nodes[name], column), getattr(fresh.nodes[name], column)
            allowed = max(CAPACITANCE_SHARE * was, CAPACITANCE_FF)
            if abs(now - was) > allowed:
                found.append((abs(now - was) / allowed,
                              f"{name} {column[:-3]} is {now:.1f} fF against {was:.1f} fF committed, "
                              f"beyond {allowed:.1f} fF"))
    return found


def faults(committed, fresh):
    """Messages of every staleness or centring fault, the worst capacitance first."""
    found = [message for _, message in sorted(capacitance_faults(committed, fresh), reverse=True)]
    was, now = committed.offset_db("tt"), fresh.offset_db("tt")
    if abs(now - was) > OFFSET_DB:
        found.append(f"gain offset at tt is {now:+.3f} dB against {was:+.3f} dB committed, "
                     f"beyond {OFFSET_DB} dB")
    low, high = F3DB_MHZ
    if not low <= fresh.f3db_wells_mhz <= high:
        found.append(f"extracted f-3dB with the wells is {fresh.f3db_wells_mhz:.3f} MHz at tt, "
                     f"outside {low} to {high} MHz")
    low, high = GAIN_MID_DB
    if not low <= fresh.gain_mid_db <= high:
        found.append(f"extracted gain midway between cm_up and cm_down is {fresh.gain_mid_db:.3f} dB, "
                     f"outside {low} to {high} dB")
    return found

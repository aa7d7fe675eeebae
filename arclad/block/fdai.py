# ------------------------------------------------------------------------------
# fdai.py   the FDAI cell drawn from the sizing report
# ------------------------------------------------------------------------------
"""The floating differential active inductor (FDAI) of the sized core.

FDAI 1 is M2, M4 and M3 of both halves with CY1, and FDAI 2 is M6, M8 and
M7 with CY2 (arclad architecture, Section 1.2). Port X is the source of the
first gyrator and port Z the source of the second, and the inner nodes are
YP and YN. Cy/2 is a differential array of cap_cmim units, laid out as
arclad.prim.caparray draws it.

Each device and its twin of the other half form a matched pair of
arclad.prim.pair, interdigitated in runs of a few units, with a well for
each run tied to the device's source. The turn by 180 degrees about the
pair's centre takes each device onto its twin. The dummy fingers of the
wells are declared in the netlist on their well's net.

The subcircuit ngm is the negative-Gm cell at port X of the FDAI, two
cross-coupled devices with their sources on VINT. Its finger width and
length are those of the port's device in the core, whose current is two
units, so the share that feeds one FDAI is half its fingers.
"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

from arclad import InputError
from arclad.prim import caparray, pair, sizes
from arclad.prim.output import render
from arclad.size.tables import LENGTHS, WIDTHS


@dataclass(frozen=True)
class Roles:
    gyrator_x: str
    gyrator_z: str
    positive:  str
    capacitor: str
    negative:  str


FDAIS = {
    1: Roles("M2", "M4", "M3", "CY1", "M1"),
    2: Roles("M6", "M8", "M7", "CY2", "M5"),
}

PORTS = ["XP", "XN", "ZP", "ZN", "G", "VSS"]

# Runs of at most three units keep the centroids of a device and its twin
# within three units of each other, with a well for each run.
GROUP_MOST = 3
DUMMIES    = 1


# ------------------------------------------------------------------------------
# Sizing report
# ------------------------------------------------------------------------------

def load(path):
    """The sizing report at PATH."""
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise InputError(f"cannot read the sizing report {path}: {error.strerror}") from error
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise InputError(f"the sizing report {path} is not JSON") from error


def roles(index):
    if index not in FDAIS:
        raise InputError(f"FDAI {index} does not exist; the core has FDAI {' and '.join(map(str, FDAIS))}")
    return FDAIS[index]


def size(report, name):
    """Length, finger width and fingers of device NAME, within the device tables."""
    try:
        device = report["devices"][name]
        l, finger, nf = float(device["l_um"]), float(device["finger_um"]), device["nf"]
        model = device["model"]
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(f"the sizing report lacks the size of {name} ({error})") from error
    if not isinstance(nf, int) or nf < 1:
        raise InputError(f"{name} has {nf} fingers in the sizing report")
    for what, value, grid in (("length", l, LENGTHS), ("finger width", finger, WIDTHS)):
        if not (math.isfinite(value) and grid[0] <= value <= grid[-1]):
            raise InputError(f"{name}'s {what} {value:g} um is outside the device tables "
                             f"({grid[0]:g} to {grid[-1]:g} um)")
    return {"l": f"{l:g}", "finger": f"{finger:g}", "w": f"{finger * nf:.6g}", "nf": nf, "model": model}


def capacitance(report, name):
    try:
        value = float(report["capacitors"][name]["differential_f"])
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(f"the sizing report lacks capacitor {name} ({error})") from error
    if not math.isfinite(value) or value <= 0:
        raise InputError(f"capacitor {name} is {value:g} F in the sizing report")
    return value


def capacitor_plan(report, index):
    """The cap_cmim array of Cy/2 of FDAI INDEX, its capacitance (F) at typical, and the sized value."""
    target = capacitance(report, roles(index).capacitor)
    plan = caparray.differential_plan(target)
    return plan, plan.cells * caparray.unit_capacitance(plan.width, plan.length), target


# ------------------------------------------------------------------------------
# Matched pairs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Pair:
    """A device of each half as a matched pair: A on the P side, B on the N side."""

    device: str
    plan: object
    nets: dict
    tracks: tuple

    @property
    def names(self):
        return self.device + "P", self.device + "N"

    def terminals(self, side):
        """Drain, gate and source nets of side A or B."""
        return self.nets["D" + side], self.nets["G" + side], self.nets["S" + side]

    def dummies(self):
        """Dummy fingers by well net."""
        return {self.nets[port]: count for port, count in pair.dummy_fingers(self.plan).items()}


def group(units):
    return max(count for count in range(1, GROUP_MOST + 1) if units % count == 0)


def pair_plan(name, sized):
    """Split-well interdigitated pair of the sized device NAME."""
    try:
        device = sizes.check(sized["model"], sized["w"] + "u", sized["l"] + "u", sized["nf"])
    except InputError as error:
        raise InputError(f"{name} cannot be drawn: {error}") from None
    if device.fingers % 2:
        raise InputError(f"{name} has {device.fingers} fingers, which make no whole units of two fingers "
                         f"around one drain")
    return pair.Plan(device, "interdig", DUMMIES, "split", group(device.fingers // 2))


def pairs(report, index):
    """The sized device and matched pair of the gyrators at X and Z and the positive Gm at Y, by role."""
    role = roles(index)
    gyrator = {"DA": "YP", "GA": "YN", "DB": "YN", "GB": "YP"}
    sink = {"DA": "VSS", "GA": "G", "DB": "VSS", "GB": "G"}
    drawn = {}
    for name, device, nets, tracks in (
            ("gyrator_x", role.gyrator_x, {**gyrator, "SA": "XP", "SB": "XN"}, ("YP", "YN")),
            ("gyrator_z", role.gyrator_z, {**gyrator, "SA": "ZP", "SB": "ZN"}, ("YP", "YN")),
            ("positive", role.positive, {**sink, "SA": "YP", "SB": "YN"}, ("G", "VSS"))):
        sized = size(report, device)
        drawn[name] = sized, Pair(device, pair_plan(device, sized), nets, tracks)
    return drawn


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def netlist(report, index, sizing="", name="fdai"):
    """Subcircuits NAME and ngm of FDAI INDEX of REPORT."""
    role = roles(index)
    if not isinstance(report, dict):
        raise InputError("the sizing report is not a JSON object")

    devices, dummies = [], []
    models = set()
    for sized, matched in pairs(report, index).values():
        models.add(sized["model"])
        for device, side in zip(matched.names, "AB"):
            drain, gate, source = matched.terminals(side)
            devices.append({**sized, "name": device, "drain": drain, "gate": gate, "source": source})
        for net, count in matched.dummies().items():
            dummies.append({"net": net, "nf": count, "w": f"{count * float(sized['finger']):.6g}",
                            "l": sized["l"]})

    negative = size(report, role.negative)
    models.add(negative["model"])
    if negative["nf"] % 2:
        raise InputError(f"{role.negative} has an odd finger count ({negative['nf']}), "
                         f"so no whole half of it feeds one FDAI")
    if len(models) != 1:
        raise InputError(f"the FDAI's devices use more than one model: {', '.join(sorted(models))}")

    plan, built, target = capacitor_plan(report, index)
    nets = {"P": "YP", "N": "YN"}
    units = []
    for row_index, column in plan.places():
        top, bottom = plan.nets(plan.kind(row_index, column))
        units.append({"top": nets[top], "bottom": nets[bottom]})

    try:
        fc = report["fc_hz"]
    except KeyError as error:
        raise InputError("the sizing report lacks fc_hz") from error
    return render("fdai.spice.j2", name=name, index=index, sizing=sizing, fc=fc, ports=PORTS,
                  gyrator_x=role.gyrator_x, gyrator_z=role.gyrator_z, positive=role.positive,
                  devices=devices, dummies=dummies, model=models.pop(), units=units, cells=plan.cells,
                  side=f"{plan.width / 1000:g}u", capacitance=f"{built:.5g}", target=f"{target:.5g}",
                  ngm={"device": role.negative, "nf": negative["nf"] // 2,
                       "finger": negative["finger"], "l": negative["l"]})

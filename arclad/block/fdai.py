# ------------------------------------------------------------------------------
# fdai.py   the FDAI cell drawn from the sizing report
# ------------------------------------------------------------------------------
"""The floating differential active inductor (FDAI) of the sized core.

FDAI 1 is M2, M4 and M3 of both halves with CY1, and FDAI 2 is M6, M8 and
M7 with CY2 (arclad architecture, Section 1.2). Port X is the source of the
first gyrator and port Z the source of the second, and the inner nodes are
YP and YN. Cy/2 is a differential array of cap_cmim units, laid out as
arclad.prim.caparray draws it.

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
from arclad.prim import caparray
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
# Netlist
# ------------------------------------------------------------------------------

def netlist(report, index, sizing="", name="fdai"):
    """Subcircuits NAME and ngm of FDAI INDEX of REPORT."""
    role = roles(index)
    if not isinstance(report, dict):
        raise InputError("the sizing report is not a JSON object")

    devices = []
    models = set()
    for device, source in ((role.gyrator_x, "X"), (role.gyrator_z, "Z")):
        sized = size(report, device)
        models.add(sized["model"])
        for half, other in (("P", "N"), ("N", "P")):
            devices.append({**sized, "name": device + half, "drain": "Y" + half, "gate": "Y" + other,
                            "source": source + half})
    sized = size(report, role.positive)
    models.add(sized["model"])
    for half in ("P", "N"):
        devices.append({**sized, "name": role.positive + half, "drain": "VSS", "gate": "VSS",
                        "source": "Y" + half})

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
    return render("fdai.spice.j2", name=name, index=index, sizing=sizing, fc=fc,
                  gyrator_x=role.gyrator_x, gyrator_z=role.gyrator_z, positive=role.positive,
                  devices=devices, model=models.pop(), units=units, cells=plan.cells,
                  side=f"{plan.width / 1000:g}u", capacitance=f"{built:.5g}", target=f"{target:.5g}",
                  ngm={"device": role.negative, "nf": negative["nf"] // 2,
                       "finger": negative["finger"], "l": negative["l"]})

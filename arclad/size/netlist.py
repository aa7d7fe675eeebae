# ------------------------------------------------------------------------------
# netlist.py   SPICE rendering of the sized core
# ------------------------------------------------------------------------------
"""SPICE netlist of the sized core, both halves and the replica.

The p half's nodes end in P and the n half's in N. XC of each half is the
output, OUTP or OUTN. Each capacitor is ideal and holds its drawn array
with the node's wiring and wells, which the sizing cross-check allows and
a signed-off block does not.
"""

from arclad import InputError
from arclad.prim.output import render
from arclad.size import core

OUTPUTS = {"XCP": "OUTP", "XCN": "OUTN"}


def node(name, half):
    full = core.half_node(name, half)
    return OUTPUTS.get(full, full)


def whole(capacitor):
    """A sizing report's array with its node's wiring and wells, in F."""
    return float(capacitor["differential_f"]) + float(capacitor["wiring_f"]) + float(capacitor["wells_f"])


def core_netlist(report, name="lpf5_core", flat=False):
    """The core of REPORT (a sizing report) as a subcircuit, or flat."""
    try:
        sized = report["devices"]
        capacitors = report["capacitors"]
        devices = []
        for device in core.CORE + core.REPLICA:
            size = sized[device.name]
            halves = ("P", "N") if device in core.CORE else (None,)
            for half in halves:
                devices.append({
                    "name": device.name + (half or ""),
                    "drain": node(device.drain, half), "gate": node(device.gate, half),
                    "source": node(device.source, half),
                    "w": f"{float(size['w_um']):g}", "l": f"{float(size['l_um']):g}",
                    "nf": int(size["nf"]),
                })
        elements = [{"name": capacitor, "plus": node(inner, "P"), "minus": node(inner, "N"),
                     "value": f"{whole(capacitors[capacitor]):.6g}"}
                    for capacitor, inner in core.CAPACITORS.items()]
        fc = report["fc_hz"]
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(f"the sizing report lacks {error}") from error
    return render("core.spice.j2", name=name, flat=flat, devices=devices, capacitors=elements,
                  model=sized["M2"]["model"], fc=fc)

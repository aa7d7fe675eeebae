# ------------------------------------------------------------------------------
# lpf5.py   the filter schematic drawn from the sizing report
# ------------------------------------------------------------------------------
"""Schematic of the fifth-order filter lpf5, every element a kit device.

The subcircuit holds both halves of the core and the VCM replica at the
sizes of the sizing report, the five differential capacitors as the cap_cmim
units that arclad.prim.caparray draws for them, and the sleep header of
arclad.prim.header. MB is the header's mirror reference, a diode from VDD
whose drain and gate are the IBIAS pin, so that the receiver's sink draws
IBIAS out of the block through it.

Each port's two X nodes are joined by a clamp, two diode-connected PMOS
back to back, MCA at port A, MCB at B and MCC at C. The device of the P
half has its source and bulk on the P node and its gate and drain on the N
node, and its twin the reverse. Without them, the cross-coupled device of a
port is the only pull-up of each node, and after a large differential
input the low node loses it and the block holds a second state. A clamp
conducts once a node falls about a threshold below its twin, so that the
node keeps a pull-up, and carries no current at the operating point, where
both of its nodes sit at one level.

MH is RATIO fingers of MB's finger, where RATIO is the report's core current
over the nominal IBIAS. Its length comes from the mirror error at MH's real
source-drain voltage (design review, DR14), which runs from about 0.24 V to
1.42 V over the corners while MB sits near 0.93 V. The runs of the filter
schematic's datasheet, Section 2, drew 3.625 mA at mos_ff, 80 C, 3.63 V and
22 uA with MH 0.5 um long, and 3.593 mA at 0.6 um. A longer MH loads its
gate, which IBIAS must discharge on wake, and at 0.7 um the gate reached
5.16 pF at mos_ss, 0 C, 2.97 V and 22 uA, above the 5 pF of DR9.
"""

import math
from dataclasses import dataclass

from arclad import InputError
from arclad.block import fdai, sense_layout
from arclad.prim import caparray, header, pair, quad, res
from arclad.prim.output import render
from arclad.prim.sizes import Sizes, check, spice_length
from arclad.size import core, sense
from arclad.size.netlist import node

PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCM", "SLEEP", "IBIAS"]

# ------------------------------------------------------------------------------
# Header and mirror, finger width in um
# ------------------------------------------------------------------------------

IBIAS         = 20e-6
MIRROR_LENGTH = "0.6u"
MIRROR_FINGER = 10.0
QUANTISED     = 0.01


@dataclass(frozen=True)
class Mirror:
    """MH and its reference MB, with the ratio of their widths."""

    header:    Sizes
    reference: Sizes
    ratio:     int


def mirror(report):
    """MH sized so that the core current is the report's at the nominal IBIAS."""
    try:
        supply = float(report["predicted"]["supply_ma"]) * 1e-3
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(f"the sizing report lacks the supply current ({error})") from error
    if not math.isfinite(supply) or supply <= 0:
        raise InputError(f"the supply current {supply:g} A of the sizing report is not a positive number")

    ratio = round(supply / IBIAS)
    reference = check("sg13_hv_pmos", f"{MIRROR_FINGER:g}u", MIRROR_LENGTH, 1)
    feed = check("sg13_hv_pmos", f"{MIRROR_FINGER * ratio:g}u", MIRROR_LENGTH, ratio)
    return Mirror(feed, reference, ratio)


# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Capacitor:
    """One differential cap_cmim array between the two halves of a core node."""

    name:  str
    inner: str
    plan:  object
    sized: float

    @property
    def nets(self):
        return node(self.inner, "P"), node(self.inner, "N")

    @property
    def drawn(self):
        return self.plan.cells * caparray.unit_capacitance(self.plan.width, self.plan.length)

    @property
    def error(self):
        return self.drawn / self.sized - 1

    def units(self):
        """Top and bottom plate nets of each unit, in caparray's order."""
        placed = []
        for row_index, column in self.plan.places():
            top, bottom = self.plan.nets(self.plan.kind(row_index, column))
            placed.append({"top": node(self.inner, top), "bottom": node(self.inner, bottom)})
        return placed


def capacitors(report):
    """The five arrays, each within QUANTISED of its sized value."""
    arrays = []
    for name, inner in core.CAPACITORS.items():
        sized = fdai.capacitance(report, name)
        arrays.append(checked(Capacitor(name, inner, caparray.differential_plan(sized), sized)))
    return arrays


def checked(array):
    """ARRAY, if its drawn value lies within QUANTISED of its sized value."""
    if abs(array.error) > QUANTISED:
        raise InputError(f"{array.name} is {array.drawn:.4g} F drawn against {array.sized:.4g} F sized, "
                         f"more than {QUANTISED:.0%} apart")
    return array


# ------------------------------------------------------------------------------
# Drawn plans and their dummies
# ------------------------------------------------------------------------------

QUAD_DUMMIES    = 1
REPLICA_DUMMIES = 1
PAIRS           = {"Md": ("INP", "INN", "XAP", "XAN"), "M11": ("VG11", "VG11", "OUTP", "OUTN")}
QUADS           = {"M1": ("XAP", "XAN"), "M5": ("XBP", "XBN"), "M9": ("OUTP", "OUTN")}
CLAMPS          = {"MCA": ("XAP", "XAN"), "MCB": ("XBP", "XBN"), "MCC": ("OUTP", "OUTN")}
CLAMP           = ("sg13_hv_pmos", "10u", "0.5u", 2)
CLAMP_DUMMIES   = 1
FDAI_NETS       = {
    1: {"XP": "XAP", "XN": "XAN", "ZP": "XBP", "ZN": "XBN", "YP": "YAP", "YN": "YAN", "G": "VG3", "VSS": "VSS"},
    2: {"XP": "XBP", "XN": "XBN", "ZP": "OUTP", "ZN": "OUTN", "YP": "YBP", "YN": "YBN", "G": "VG3", "VSS": "VSS"},
}


def sized(report, name):
    """Size of device NAME of the report, as both the schematic and the layout draw it."""
    return fdai.size(report, name)


def pair_plan(report, name):
    """Md or M11 and its twin as a split-well interdigitated pair, as the FDAI draws its pairs."""
    return fdai.pair_plan(name, sized(report, name))


def pair_nets(name):
    """Nets of the pair's ports; the drains are on VSS."""
    gate_a, gate_b, source_a, source_b = PAIRS[name]
    return {"DA": "VSS", "DB": "VSS", "GA": gate_a, "GB": gate_b, "SA": source_a, "SB": source_b}


def quad_plan(report, name):
    """M1, M5 or M9 and its twin as a cross-coupled quad."""
    size = sized(report, name)
    try:
        device = check(size["model"], size["w"] + "u", size["l"] + "u", size["nf"])
        return quad.Plan(device, QUAD_DUMMIES)
    except InputError as error:
        raise InputError(f"{name} cannot be drawn as a quad: {error}") from None


def clamp_plan():
    """A clamp's two devices as a split-well interdigitated pair, one unit of two fingers each."""
    return pair.Plan(check(*CLAMP), "interdig", CLAMP_DUMMIES, "split")


def clamp_nets(name):
    """Nets of the clamp's ports: each device's gate and drain on the other device's source."""
    positive, negative = CLAMPS[name]
    return {"DA": negative, "DB": positive, "GA": negative, "GB": positive, "SA": positive, "SB": negative}


def replica_sizes(report):
    """MR1, MR2 and MR3 with their drain, gate and source nets, in drawing order."""
    placed = []
    for device in core.REPLICA:
        size = sized(report, device.name)
        placed.append((device, check(size["model"], size["w"] + "u", size["l"] + "u", size["nf"])))
    return placed


def dummy(name, net, sizes, count, drain=None):
    """COUNT dummy fingers of SIZES' finger on NET; a drain other than NET makes an off device."""
    return {"name": name, "drain": drain or net, "gate": net, "source": net, "model": sizes.device,
            "w": spice_length(count * sizes.finger_width), "l": spice_length(sizes.length), "ng": count}


def dummies(report, mirror_sizes):
    """Every dummy finger that the layout draws, on its well's net."""
    listed = []
    for index, nets in FDAI_NETS.items():
        for _, matched in fdai.pairs(report, index).values():
            device = matched.plan.sizes
            for net, count in matched.dummies().items():
                listed.append(dummy(f"XDUMMY_{matched.device}_{nets[net]}", nets[net], device, count))
    for name in PAIRS:
        plan = pair_plan(report, name)
        nets = pair_nets(name)
        for port, count in pair.dummy_fingers(plan).items():
            listed.append(dummy(f"XDUMMY_{name}_{nets[port]}", nets[port], plan.sizes, count))
    for name in QUADS:
        plan = quad_plan(report, name)
        listed.append(dummy(f"XDUMMY_{name}", "VINT", plan.sizes, 4 * plan.dummies))
    for name in CLAMPS:
        plan = clamp_plan()
        nets = clamp_nets(name)
        for port, count in pair.dummy_fingers(plan).items():
            listed.append(dummy(f"XDUMMY_{name}_{nets[port]}", nets[port], plan.sizes, count))
    # A row of odd fingers ends on a drain, so its dummy on that end is an off device.
    for device, sizes in replica_sizes(report):
        if sizes.fingers % 2:
            listed.append(dummy(f"XDUMMY_{device.name}", device.source, sizes, REPLICA_DUMMIES))
            listed.append(dummy(f"XDUMMY_{device.name}_OFF", device.source, sizes, REPLICA_DUMMIES,
                                drain=device.drain))
        else:
            listed.append(dummy(f"XDUMMY_{device.name}", device.source, sizes, 2 * REPLICA_DUMMIES))

    # The sense's pairs of one finger end on their drains, so their dummies are off devices too.
    for name, net, sizes, count, drain in sense_layout.dummies():
        listed.append(dummy(name, net, sizes, count, drain=drain))

    # MB ends the header's row on its drain. A dummy beyond it would be an off
    # device from IBIAS to VDD, which left the sleep operating point at mos_ss
    # and 0 C without a solution, so that end has none.
    listed.append(dummy("XDUMMY_MH", "VDD", mirror_sizes.reference, 1))
    return listed


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def devices(report):
    """Core and replica devices, both halves of the core, with their nets."""
    placed = []
    for device in core.CORE + core.REPLICA:
        size = sized(report, device.name)
        halves = core.HALVES if device in core.CORE else (None,)
        for half in halves:
            placed.append({**size, "name": device.name + (half or ""), "drain": node(device.drain, half),
                           "gate": node(device.gate, half), "source": node(device.source, half)})
    return placed


def clamp_devices():
    """Both devices of each port's clamp, the P half's with its source on the port's P node."""
    sizes = clamp_plan().sizes
    placed = []
    for name in CLAMPS:
        nets = clamp_nets(name)
        for half, device in zip(core.HALVES, "AB"):
            placed.append({"name": name + half, "drain": nets["D" + device], "gate": nets["G" + device],
                           "source": nets["S" + device], "model": sizes.device,
                           "w": spice_length(sizes.width), "l": spice_length(sizes.length), "ng": sizes.fingers})
    return placed


def sense_devices():
    """Devices of the common-mode sense, each with its own bulk net."""
    placed = []
    for device in sense.DEVICES:
        sizes = check(device.model, f"{device.w:g}u", f"{device.l:g}u", device.nf)
        placed.append({"name": "X" + device.name, "drain": device.drain, "gate": device.gate,
                       "source": device.source, "bulk": device.bulk, "model": device.model,
                       "w": spice_length(sizes.width), "l": spice_length(sizes.length), "ng": sizes.fingers})
    return placed


def sense_bars():
    """Each resistor of the sense as its rhigh bars in series, on the substrate."""
    bars = []
    for item in sense.RESISTORS:
        nodes = res.chain(item.plus, item.minus, item.bars, lambda index, name=item.name: f"{name}_{index}")
        for index, (plus, minus) in enumerate(nodes):
            bars.append({"name": f"X{item.name}_{index + 1}", "plus": plus, "minus": minus,
                         "model": sense.MODEL, "w": f"{item.w:g}u", "l": f"{item.l:g}u"})
    return bars


def header_devices(sizes):
    """MH, its switch and inverter as arclad.prim.header has them, and MB, with GATE on IBIAS."""
    return [header.instance("XMH", "VINT",   "IBIAS",  "VDD", sizes.header),
            header.instance("XMS", "IBIAS",  "SLEEPB", "VDD", header.SWITCH),
            header.instance("XMP", "SLEEPB", "SLEEP",  "VDD", header.PULLUP),
            header.instance("XMN", "SLEEPB", "SLEEP",  "VSS", header.PULLDOWN),
            header.instance("XMB", "IBIAS",  "IBIAS",  "VDD", sizes.reference)]


def netlist(report, sizing="", name="lpf5"):
    """Subcircuit NAME of the filter of REPORT, and its capacitor arrays."""
    if not isinstance(report, dict):
        raise InputError("the sizing report is not a JSON object")
    try:
        fc = float(report["fc_hz"])
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(f"the sizing report lacks fc_hz ({error})") from error

    sizes = mirror(report)
    arrays = capacitors(report)
    text = render("lpf5.spice.j2", name=name, sizing=sizing, fc=fc, ports=PORTS, devices=devices(report),
                  header=header_devices(sizes), mirror=sizes, length=spice_length(sizes.header.length),
                  arrays=arrays, dummies=dummies(report, sizes), clamps=clamp_devices(), sense=sense_devices(),
                  bars=sense_bars())
    return text, sizes, arrays


def summary(sizes, arrays):
    """Lines that give each array's sized and drawn value, and the mirror."""
    lines = [f"{'Array':<6}{'Units':>6}{'Side um':>10}{'Sized pF':>11}{'Drawn pF':>11}{'Error %':>9}"]
    for array in arrays:
        lines.append(f"{array.name:<6}{array.plan.cells:>6}{array.plan.width / 1000:>10.3f}"
                     f"{array.sized * 1e12:>11.4f}{array.drawn * 1e12:>11.4f}{array.error * 100:>9.3f}")
    total = sum(array.drawn for array in arrays)
    area = sum(array.plan.cells * array.plan.width * array.plan.length for array in arrays) / 1e6
    lines.append(f"MIM total {total * 1e12:.2f} pF in {area:,.0f} um2")
    lines.append(f"MH {sizes.ratio} fingers of {sizes.header.finger_width / 1000:g} um by "
                 f"{sizes.header.length / 1000:g} um, mirror ratio {sizes.ratio}, "
                 f"core current {sizes.ratio * IBIAS * 1e3:.2f} mA at IBIAS {IBIAS * 1e6:g} uA")
    return lines

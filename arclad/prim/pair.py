# ------------------------------------------------------------------------------
# pair.py   matched pairs, common-centroid or interdigitated
# ------------------------------------------------------------------------------
"""Matched pair of two equal PMOS or NMOS devices A and B.

Each device is split into units of two fingers around one drain, so that
the diffusion between units of different devices is a source. Units are
placed ABBA (ccent, common-centroid and point-symmetric) or ABAB
(interdig). An interdig pair may group its units in runs of a few units of
one device, AAABBBAAABBB for a group of 3. Dummy fingers at each end of a
well are tied to that well's source.

With shared wells, A and B share one n-well and one source S. With split
wells, every run of units of one device has a well of its own, tied to
that device's source (SA or SB), and the wells of a device are joined on a
Metal2 track below the rows. In ccent the two end wells hold A and the
middle ones B.

In ccent the gate fingers of A and of B are each point-symmetric about the
pair's centre, and the wells are mirror images about its vertical centre
line. In interdig the gate fingers of A turned 180 degrees about the
pair's centre land on those of B. The n-well tie below the row and the
Metal2 tracks above it are not mirrored in y.

An NMOS pair lies in one row over a p+ substrate tap, whose Metal1 is the
shared source S, so that S is also the bulk, as in a current mirror on
VSS. Split wells are for PMOS alone, because every substrate tap of an
NMOS pair meets the same substrate.

The Metal2 tracks run GA, DA, DB, GB upward from the row. The two drains
are neighbours and each gate is next to its own drain, so the wiring
capacitances of A and B stay close and the drain of one device couples
little to the gate of the other.
"""

from dataclasses import dataclass

from arclad import InputError, tech
from arclad.prim import row
from arclad.prim.output import render
from arclad.prim.sizes import add_device, device, spice_length

HELP     = "matched pair A and B"
STYLES   = ("ccent", "interdig")
WELLS    = ("shared", "split")
GROUPING = {"ccent": 4, "interdig": 2}


@dataclass(frozen=True)
class Plan:
    sizes: object
    style: str
    dummies: int
    wells: str
    group: int = 1

    def __post_init__(self):
        if self.style not in STYLES:
            raise InputError(f"unknown style '{self.style}'; known: {', '.join(STYLES)}")
        if self.wells not in WELLS:
            raise InputError(f"unknown wells '{self.wells}'; known: {', '.join(WELLS)}")
        if self.dummies < 0:
            raise InputError(f"dummies {self.dummies} is below 0")
        if self.wells == "split" and self.sizes.device == row.NMOS:
            raise InputError(f"--wells split needs n-wells; {row.NMOS} pairs share the substrate, use --wells shared")
        grouping = GROUPING[self.style]
        if self.sizes.fingers % grouping:
            raise InputError(f"--style {self.style} needs nf a multiple of {grouping}, "
                             f"in units of two fingers around one drain; nf is {self.sizes.fingers}")
        if self.group < 1:
            raise InputError(f"group {self.group} is below 1")
        if self.group > 1 and self.style != "interdig":
            raise InputError("--group is for --style interdig; ccent places its units ABBA")
        if (self.sizes.fingers // 2) % self.group:
            raise InputError(f"--group {self.group} does not divide the {self.sizes.fingers // 2} units "
                             f"of two fingers of each device")

    @property
    def ports(self):
        sources = ["S"] if self.wells == "shared" else ["SA", "SB"]
        return ["DA", "DB", "GA", "GB", *sources]

    def source(self, device):
        return "S" if self.wells == "shared" else "S" + device

    def units(self):
        count = self.sizes.fingers // 2
        if self.style == "ccent":
            return list("ABBA" * (count // 2))
        return list(("A" * self.group + "B" * self.group) * (count // self.group))


def add_arguments(command):
    add_device(command)
    command.add_argument("--style", required=True, choices=STYLES)
    command.add_argument("--dummies", type=int, default=1, help="dummy fingers at each end")
    command.add_argument("--wells", choices=WELLS, default="shared",
                         help="shared: one well, common source; split: wells of each device's own")
    command.add_argument("--group", type=int, default=1, help="interdig: units of one device in each run")


def build(name, arguments):
    plan = Plan(device(arguments), arguments.style, arguments.dummies, arguments.wells, arguments.group)
    return layout(name, plan), schematic(name, plan)


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def runs(units, wells):
    """Consecutive units that share a well."""
    if wells == "shared":
        return [units]
    grouped = [[units[0]]]
    for unit in units[1:]:
        if unit == grouped[-1][-1]:
            grouped[-1].append(unit)
        else:
            grouped.append([unit])
    return grouped


def make_row(plan, units, x, nets):
    bus = nets[plan.source(units[0]) if plan.wells == "split" else "S"]
    gates = [bus] * plan.dummies
    diffusions = [bus] * (plan.dummies + 1)
    for unit in units:
        gates += [nets["G" + unit]] * 2
        diffusions += [nets["D" + unit], bus]
    gates += [bus] * plan.dummies
    diffusions += [bus] * plan.dummies
    return row.Row(gates=gates, diffusions=diffusions, bus=bus,
                   finger_width=plan.sizes.finger_width, length=plan.sizes.length, x=x, device=plan.sizes.device)


def draw_rows(canvas, plan, nets):
    """Draw the pair's rows, a well apart, with each port on nets[port]; returns the rows and their strips."""
    strips = row.Strips()
    rows, x = [], 0
    for units in runs(plan.units(), plan.wells):
        cell = make_row(plan, units, x, nets)
        row.draw_row(canvas, cell, strips)
        rows.append(cell)
        x = cell.well_right + row.WELL_GAP + row.WELL
    return rows, strips


def draw(canvas, plan, nets, tracks, labels=True, bus_width=row.TRACK):
    """Draw the pair's rows with each port on nets[port]; tracks: nets of the Metal2 tracks, upward.

    Returns the rows and the centre line of each Metal2 track by net. With
    split wells the sources run on Metal2 tracks of bus_width below the rows.
    """
    rows, strips = draw_rows(canvas, plan, nets)
    left, right = rows[0].x, rows[-1].x + rows[-1].activ_width
    centres = row.draw_tracks(canvas, strips, tracks, plan.sizes.finger_width + row.TRACK_START, left, right,
                              labels)
    if plan.wells == "split":
        centres.update(row.draw_bus_tracks(canvas, rows, [nets["SA"], nets["SB"]], left, right, labels, bus_width))
    return rows, centres


def layout(name, plan):
    canvas = row.Canvas(name)
    nets = {port: port for port in ["DA", "DB", "GA", "GB", "S", "SA", "SB"]}
    rows, _ = draw(canvas, plan, nets, ["GA", "DA", "DB", "GB"])
    if plan.wells == "shared":
        left, right = rows[0].x, rows[-1].x + rows[-1].activ_width
        canvas.label(tech.METAL1_TEXT, "S", (left + right) // 2, (rows[0].tie_top + rows[0].tie_bottom) // 2)
    return canvas


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def dummy_fingers(plan):
    """Dummy fingers on each source net, counted from the wells of the plan."""
    counts = {}
    for units in runs(plan.units(), plan.wells):
        net = plan.source(units[0])
        counts[net] = counts.get(net, 0) + 2 * plan.dummies
    return counts


def schematic(name, plan):
    sizes = plan.sizes
    dummies = [{"net": net, "w": spice_length(count * sizes.finger_width), "ng": count}
               for net, count in dummy_fingers(plan).items() if count]
    placement = "source on the substrate tap" if sizes.device == row.NMOS else f"{plan.wells} wells"
    return render("pair.spice.j2", name=name, style=plan.style, placement=placement, ports=plan.ports,
                  device=sizes.device, w=spice_length(sizes.width), l=spice_length(sizes.length),
                  ng=sizes.fingers, source_a=plan.source("A"), source_b=plan.source("B"),
                  dummies=dummies)

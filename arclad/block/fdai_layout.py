# ------------------------------------------------------------------------------
# fdai_layout.py   the FDAI layout in its substrate guard ring
# ------------------------------------------------------------------------------
"""Layout of one FDAI, drawn from the same pairs and array as its netlist.

The matched pairs are stacked from the bottom up: the gyrator at Z, the
gyrator at X and the positive Gm at Y, each centred on the cell's
vertical axis, with the Cy/2 array centred above them. Every pair is drawn
by arclad.prim.pair with its own nets, so YP and YN run on Metal2 tracks
above the gyrator rows and below the positive Gm row. The gate of the
positive Gm pair runs on a Metal2 track above its row, and VSS on one track
above that, widened into a bar that is the VSS port.

YN is gathered on a Metal3 strap left of the pairs and YP on one right of
them. Each strap meets the Metal2 tracks of its net on Via2 and climbs a
via stack below the array, YN to the Metal5 bus of the array's first
channel and YP to its TopMetal1 bus, which run out to the straps. One
closed substrate ring encloses everything, and the VSS bar runs out over
its left and right sides, so that the drain current of the positive Gm
pair leaves on Metal2 and not on the ring's Metal1. The gate track G runs
out over both sides of the ring below the bar, and is the G port.

The core's bias current flows through the source tracks below the pairs,
the Y tracks and the VSS bar, where any resistance degenerates a device's
gm once the cell is extracted with its wiring resistance. The source
tracks are therefore BUS_TRACK wide, and Metal3 runs over every source
track, every Y track and the VSS bar, joined to them on Via2.

The filter draws both FDAIs with this code, labelled with its own nets through names.

Coordinates are in nm, with the cell's vertical axis at x = 0 and the
lowest pair's bounding box at y = 0.
"""

from dataclasses import dataclass

import klayout.db as db

from arclad import tech
from arclad.block import fdai
from arclad.prim import caparray, pair, ring, row
from arclad.tech import nm

# ------------------------------------------------------------------------------
# Dimensions (nm)
# ------------------------------------------------------------------------------

STACK      = nm(tech.TOPMETAL1_WIDTH)
VIA        = nm(tech.VIAN_SIZE)
VIA_PITCH  = nm(tech.VIAN_SIZE) + nm(tech.VIAN_SPACE)
TOP_VIA    = nm(tech.TOPVIA1_SIZE)
ROW_GAP    = 1000
ARRAY_GAP  = 2 * STACK
SIDE_GAP   = 2000

# Three vias in a row stay clear of the wider space V2.b1 asks of larger arrays.
VIA_COUNT  = 3

# The drains of the positive Gm pair, two unit currents of each half, leave
# on the VSS track. A bar of Metal2 widens it to carry them within JMAXM2 of
# the SG13G2 Process Specification (Section 2.15), and three Via1 at each
# end tie it to the ring.
VSS_BAR    = 1500
VIA1_PITCH = nm(tech.VIA1_SIZE) + nm(tech.VIA1_SPACE)
VIA1_SPACE_ARRAY = nm(tech.VIAN_SPACE_ARRAY)

LOWER_PAIRS = ("gyrator_z", "gyrator_x", "positive")

# The source tracks below each pair carry a device's whole current, and any
# resistance there degenerates its gm, so they are wide and meet the Y straps
# on three rows of vias.
BUS_TRACK     = 1200
BUS_VIAS      = 3
OVERLAY_PITCH = 2000

# The gate track G reaches this far beyond the ring's outer edge on each side.
GATE_REACH    = 1000


# ------------------------------------------------------------------------------
# Via stacks
# ------------------------------------------------------------------------------

def via_row(canvas, layer, x_centre, y_centre, rows=1):
    """VIA_COUNT vias across by rows up, an odd count, centred on (x_centre, y_centre)."""
    for column in range(VIA_COUNT):
        for level in range(rows):
            x = x_centre + (column - VIA_COUNT // 2) * VIA_PITCH
            y = y_centre + (level - rows // 2) * VIA_PITCH
            canvas.box(layer, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)


def via_fill(canvas, layer, box):
    """Vias of VIAN_SIZE at the array space over box, 50 nm inside it."""
    row.via_array(canvas, layer, box, VIA, VIA + VIA1_SPACE_ARRAY, 50)


def stack(canvas, left, bottom, top_layer):
    """A square via stack from Metal3 up to top_layer, Metal5 or TopMetal1."""
    right, top = left + STACK, bottom + STACK
    x, y = (left + right) // 2, (bottom + top) // 2
    for metal in (tech.METAL3, tech.METAL4, tech.METAL5):
        canvas.box(metal, left, bottom, right, top)
    via_row(canvas, tech.VIA3, x, y, VIA_COUNT)
    via_row(canvas, tech.VIA4, x, y, VIA_COUNT)
    if top_layer == tech.TOPMETAL1:
        canvas.box(tech.TOPVIA1, x - TOP_VIA // 2, y - TOP_VIA // 2, x + TOP_VIA // 2, y + TOP_VIA // 2)
        canvas.box(tech.TOPMETAL1, left, bottom, right, top)


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

class Placed:
    """A pair drawn in a cell of its own and placed at (x, y)."""

    def __init__(self, canvas, matched, y):
        cell = row.Canvas(f"{canvas.cell.name}_{matched.device}", canvas.layout)
        self.rows, self.tracks = pair.draw(cell, matched.plan, matched.nets, list(matched.tracks), labels=False,
                                           bus_width=BUS_TRACK)
        self.buses = {matched.nets["SA"], matched.nets["SB"]}
        rows = self.rows
        self.width = rows[-1].x + rows[-1].activ_width
        box = cell.cell.bbox()
        self.x = row.snap(-self.width // 2)
        self.y = y - box.bottom
        self.top = self.y + box.top
        canvas.cell.insert(db.CellInstArray(cell.cell.cell_index(), db.Trans(self.x, self.y)))

    def track(self, net):
        return self.y + self.tracks[net]


@dataclass
class Places:
    """Where the filter joins an FDAI drawn in its cell (nm).

    tracks gives the centre line and x extent of the source track of each
    port net, bar the VSS bar's lower and upper edge and x extent, and gate
    the centre line and x extent of the G track outside the ring.
    """

    tracks: dict
    bar:    tuple
    gate:   tuple


def layout(name, report, index, names=None, layout=None):
    """The FDAI INDEX of REPORT as cell NAME, flat, in its guard ring.

    names gives the label of each net, the net itself unless given; a net
    named None is not labelled. Returns the canvas and the Places.
    """
    names = {**{net: net for net in ("XP", "XN", "ZP", "ZN", "YP", "YN", "G", "VSS")}, **(names or {})}
    drawn = {role: matched for role, (_, matched) in fdai.pairs(report, index).items()}
    plan, _, _ = fdai.capacitor_plan(report, index)
    canvas = row.Canvas(name, layout)

    # Pairs, bottom up
    placed, y = {}, 0
    for role in LOWER_PAIRS:
        placed[role] = Placed(canvas, drawn[role], y)
        y = placed[role].top + ROW_GAP

    # Cy/2 array above the pairs
    unit = caparray.Unit(plan.width, plan.length, slots=True)
    shapes, _ = caparray.differential(plan, unit)
    box = db.Box()
    for _, corners in shapes:
        box += db.Box(*corners)
    array_x = row.snap(-(box.left + box.right) // 2)
    array_y = y + ARRAY_GAP - box.bottom
    for layer, (x1, y1, x2, y2) in shapes:
        canvas.box(layer, x1 + array_x, y1 + array_y, x2 + array_x, y2 + array_y)
    bus = array_y + caparray.Channel(unit).bus

    # Straps beside the pairs and the array
    widest = max(item.width for item in placed.values())
    left = row.snap(min(box.left + array_x, -widest // 2) - SIDE_GAP - STACK)
    right = row.snap_up(max(box.right + array_x, widest // 2) + SIDE_GAP)
    stack_y = array_y + box.bottom - ARRAY_GAP // 2 - STACK // 2
    for net, strap, end in (("YN", left, box.left + array_x + caparray.BUS),
                            ("YP", right, box.right + array_x - caparray.BUS)):
        top_layer = tech.METAL5 if net == "YN" else tech.TOPMETAL1
        stack(canvas, strap, stack_y, top_layer)
        canvas.box(top_layer, strap, stack_y, strap + STACK, bus + caparray.BUS)
        canvas.box(top_layer, min(strap, end), bus, max(strap + STACK, end), bus + caparray.BUS)

        # Metal2 tracks of the net out to the strap
        lowest = stack_y
        for item in placed.values():
            if net not in item.tracks:
                continue
            y_centre = item.track(net)
            wide = net in item.buses
            half = (BUS_TRACK if wide else row.TRACK) // 2
            near = item.x if net == "YN" else item.x + item.width
            canvas.box(tech.METAL2, min(strap, near), y_centre - half, max(strap + STACK, near), y_centre + half)
            via_row(canvas, tech.VIA2, strap + STACK // 2, y_centre, BUS_VIAS if wide else 1)
            lowest = min(lowest, y_centre - half)
        canvas.box(tech.METAL3, strap, lowest, strap + STACK, stack_y + STACK)
        if names[net]:
            canvas.label(tech.METAL3_TEXT, names[net], strap + STACK // 2, stack_y + STACK // 2)

    # Metal3 over each track of Y from the pair to its strap and over each
    # source track of X and Z along its pair, with Via2 along the pair, halves
    # the resistance that the core's current meets between its devices, and
    # with it the rise of VINT.
    for item in placed.values():
        for net in item.tracks:
            if net not in ("YP", "YN", "XP", "XN", "ZP", "ZN"):
                continue
            y_centre = item.track(net)
            half = (BUS_TRACK if net in item.buses else row.TRACK) // 2
            low, high = item.x, item.x + item.width
            if net == "YN":
                low = left
            elif net == "YP":
                high = right + STACK
            canvas.box(tech.METAL3, low, y_centre - half, high, y_centre + half)
            via_fill(canvas, tech.VIA2, (item.x + OVERLAY_PITCH, y_centre - half,
                                         item.x + item.width - OVERLAY_PITCH, y_centre + half))

    # Port labels
    tracks = {}
    for role, nets in (("gyrator_x", ("XP", "XN")), ("gyrator_z", ("ZP", "ZN"))):
        item = placed[role]
        for net in nets:
            tracks[net] = (item.track(net), item.x, item.x + item.width)
            if names[net]:
                canvas.label(tech.METAL2_TEXT, names[net], item.x + row.snap(item.width // 2), item.track(net))

    # Guard ring, and the VSS bar over the VSS track out to its sides
    canvas.cell.flatten(True)
    edge = ring.hole(canvas.layout, canvas.cell, "sub")
    ring.draw(canvas, edge, "sub", names["VSS"])
    bottom = placed["positive"].track("VSS") - row.TRACK // 2
    canvas.box(tech.METAL2, edge.left - ring.TIE, bottom, edge.right + ring.TIE, bottom + VSS_BAR)
    for x in (edge.left - ring.TIE // 2, edge.right + ring.TIE // 2):
        for level in range(-1, 2):
            y = bottom + VSS_BAR // 2 + level * VIA1_PITCH
            canvas.box(tech.VIA1, x - row.VIA // 2, y - row.VIA // 2, x + row.VIA // 2, y + row.VIA // 2)
    if names["VSS"]:
        canvas.label(tech.METAL2_TEXT, names["VSS"], 0, bottom + VSS_BAR // 2)

    # Metal3 over the bar between the straps, and three vias up each drain of the positive Gm pair
    bar_metal3 = (left + STACK + SIDE_GAP, bottom, right - SIDE_GAP, bottom + VSS_BAR)
    canvas.box(tech.METAL3, *bar_metal3)
    via_fill(canvas, tech.VIA2, bar_metal3)
    item = placed["positive"]
    track = item.track("VSS")
    for cell in item.rows:
        for position, net in enumerate(cell.diffusions):
            if net != "VSS":
                continue
            x = item.x + cell.diffusion_centre(position)
            canvas.box(tech.METAL1, x - row.STRIP // 2, track, x + row.STRIP // 2, bottom + VSS_BAR - 50)
            low = track + row.VIA // 2 + VIA1_SPACE_ARRAY
            for y in range(low, bottom + VSS_BAR - 100 - row.VIA + 1, row.VIA + VIA1_SPACE_ARRAY):
                canvas.box(tech.VIA1, x - row.VIA // 2, y, x + row.VIA // 2, y + row.VIA)
    bar = (bottom, bottom + VSS_BAR, edge.left - ring.TIE, edge.right + ring.TIE)

    # Gate track of the positive Gm pair out over both sides of the ring
    gate_y = item.track("G")
    reach = (edge.left - ring.TIE - GATE_REACH, edge.right + ring.TIE + GATE_REACH)
    canvas.box(tech.METAL2, reach[0], gate_y - row.TRACK // 2, reach[1], gate_y + row.TRACK // 2)
    if names["G"]:
        canvas.label(tech.METAL2_TEXT, names["G"], reach[0] + GATE_REACH // 2, gate_y)
    return canvas, Places(tracks, bar, (gate_y, *reach))

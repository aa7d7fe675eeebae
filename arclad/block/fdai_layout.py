# ------------------------------------------------------------------------------
# fdai_layout.py   the FDAI layout in its substrate guard ring
# ------------------------------------------------------------------------------
"""Layout of one FDAI, drawn from the same pairs and array as its netlist.

The matched pairs are stacked from the bottom up: the gyrator at Z, the
gyrator at X and the positive Gm at Y, each centred on the cell's
vertical axis, with the Cy/2 array centred above them. Every pair is drawn
by arclad.prim.pair with its own nets, so YP and YN run on Metal2 tracks
above the gyrator rows and below the positive Gm row, and VSS on one track
above the positive Gm row, widened into a bar that is the VSS port.

YN is gathered on a Metal3 strap left of the pairs and YP on one right of
them. Each strap meets the Metal2 tracks of its net on Via2 and climbs a
via stack below the array, YN to the Metal5 bus of the array's first
channel and YP to its TopMetal1 bus, which run out to the straps. One
closed substrate ring encloses everything, and the VSS bar runs out over
its left and right sides, so that the drain current of the positive Gm
pair leaves on Metal2 and not on the ring's Metal1.

Coordinates are in nm, with the cell's vertical axis at x = 0 and the
lowest pair's bounding box at y = 0.
"""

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

LOWER_PAIRS = ("gyrator_z", "gyrator_x", "positive")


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
        rows, self.tracks = pair.draw(cell, matched.plan, matched.nets, list(matched.tracks), labels=False)
        self.width = rows[-1].x + rows[-1].activ_width
        box = cell.cell.bbox()
        self.x = row.snap(-self.width // 2)
        self.y = y - box.bottom
        self.top = self.y + box.top
        canvas.cell.insert(db.CellInstArray(cell.cell.cell_index(), db.Trans(self.x, self.y)))

    def track(self, net):
        return self.y + self.tracks[net]


def layout(name, report, index):
    """The FDAI INDEX of REPORT as cell NAME, flat, in its guard ring."""
    drawn = {role: matched for role, (_, matched) in fdai.pairs(report, index).items()}
    plan, _, _ = fdai.capacitor_plan(report, index)
    canvas = row.Canvas(name)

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
        centres = [item.track(net) for item in placed.values() if net in item.tracks]
        for item in placed.values():
            if net not in item.tracks:
                continue
            y_centre = item.track(net)
            near = item.x if net == "YN" else item.x + item.width
            canvas.box(tech.METAL2, min(strap, near), y_centre - row.TRACK // 2,
                       max(strap + STACK, near), y_centre + row.TRACK // 2)
            via_row(canvas, tech.VIA2, strap + STACK // 2, y_centre)
        canvas.box(tech.METAL3, strap, min(centres) - row.TRACK // 2, strap + STACK, stack_y + STACK)
        canvas.label(tech.METAL3_TEXT, net, strap + STACK // 2, stack_y + STACK // 2)

    # Port labels
    for role, nets in (("gyrator_x", ("XP", "XN")), ("gyrator_z", ("ZP", "ZN"))):
        item = placed[role]
        for net in nets:
            canvas.label(tech.METAL2_TEXT, net, item.x + row.snap(item.width // 2), item.track(net))

    # Guard ring, and the VSS bar over the VSS track out to its sides
    canvas.cell.flatten(True)
    edge = ring.hole(canvas.layout, canvas.cell, "sub")
    ring.draw(canvas, edge, "sub", "VSS")
    bottom = placed["positive"].track("VSS") - row.TRACK // 2
    canvas.box(tech.METAL2, edge.left - ring.TIE, bottom, edge.right + ring.TIE, bottom + VSS_BAR)
    for x in (edge.left - ring.TIE // 2, edge.right + ring.TIE // 2):
        for level in range(-1, 2):
            y = bottom + VSS_BAR // 2 + level * VIA1_PITCH
            canvas.box(tech.VIA1, x - row.VIA // 2, y - row.VIA // 2, x + row.VIA // 2, y + row.VIA // 2)
    canvas.label(tech.METAL2_TEXT, "VSS", 0, bottom + VSS_BAR // 2)
    return canvas

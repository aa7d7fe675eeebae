# ------------------------------------------------------------------------------
# ring.py   guard ring around a built cell
# ------------------------------------------------------------------------------
"""Closed guard ring of tap diffusion around a built cell.

The wrapped cell's GDS and its netlist (the same path with .spice) are
read, and the cell is copied flat into a new top cell with its labels. A
ring of Activ with contacts and Metal1 all round encloses it.

A sub ring is p+ Activ in pSD on the substrate, tied to VSS by default.
An nwell ring is n+ Activ in a ring of n-well of its own, tied to VDD by
default. Neither ring is in thick oxide, because it holds no gate.

The ring's inner edge keeps each rule's space to the wrapped cell's shapes
of that layer, measured to their bounding box, so the hole holds the whole
bounding box. The ring's net is a port of its own and must not be one of
the wrapped cell's ports, because this command draws no metal between the
ring and the cell.
"""

import re

import klayout.db as db

from arclad import InputError, tech
from arclad.prim import row
from arclad.prim.output import read_cell, render
from arclad.prim.sizes import cell_name
from arclad.tech import nm

HELP  = "guard ring around a built cell"
KINDS = ("nwell", "sub")
NETS  = {"nwell": "VDD", "sub": "VSS"}

# ------------------------------------------------------------------------------
# Dimensions (nm)
# ------------------------------------------------------------------------------

TIE       = row.TIE_HEIGHT
PSD_OVER  = nm(tech.PSD_ENCLOSE_PTIE)
WELL_OVER = nm(tech.NWELL_ENCLOSE_TIE)

# Hole width and height less these lengths are whole contact pitches when the
# contacts of a side reach from corner to corner.
LINE_SPARE   = row.CONT - 2 * (TIE - row.CONT_ACTIV)
COLUMN_SPARE = row.CONT + 2 * (nm(tech.CONT_SPACE) - row.CONT_ACTIV)

# Least space from the wrapped cell's shapes, by layer, to the inner edge
# of the ring's Activ and Metal1. "all" is the whole bounding box.
SPACES = {
    "sub": {
        "all":            PSD_OVER,
        tech.METAL1:      nm(tech.METAL1_SPACE),
        tech.ACTIV:       nm(tech.ACTIV_SPACE),
        tech.THICKGATEOX: nm(tech.THICKOX_SPACE_ACTIV),
        tech.NWELL:       nm(tech.NWELL_SPACE_PTIE),
        tech.PSD:         nm(tech.PSD_SPACE) + PSD_OVER,
    },
    "nwell": {
        "all":            WELL_OVER,
        tech.METAL1:      nm(tech.METAL1_SPACE),
        tech.ACTIV:       max(nm(tech.NWELL_SPACE_NACTIV_HV), nm(tech.NWELL_SPACE_PTIE_HV)) + WELL_OVER,
        tech.THICKGATEOX: nm(tech.THICKOX_SPACE_ACTIV),
        tech.NWELL:       nm(tech.NWELL_SPACE_OTHER) + WELL_OVER,
    },
}

SUBCKT = re.compile(r"^\.subckt[ \t]+(\S+)((?:[ \t]+\S+)*)[ \t]*$", re.IGNORECASE | re.MULTILINE)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def add_arguments(command):
    command.add_argument("--around", required=True, help="GDS of the cell to wrap, with its .spice beside it")
    command.add_argument("--kind", required=True, choices=KINDS,
                         help="nwell: n+ tap in an n-well ring; sub: p+ substrate tap ring")
    command.add_argument("--net", help="net of the ring, VDD for nwell and VSS for sub if not given")


def build(name, arguments):
    inner = Wrapped(arguments.around)
    net = arguments.net or NETS[arguments.kind]
    cell_name(net, "ring net")
    if net in inner.ports:
        raise InputError(f"ring net {net} is a port of {inner.name}; this command draws no metal to join them")
    if name == inner.name:
        raise InputError(f"the ring cell needs a name other than the wrapped cell's, {inner.name}")
    return layout(name, inner, arguments.kind, net), schematic(name, inner, net)


# ------------------------------------------------------------------------------
# Wrapped cell
# ------------------------------------------------------------------------------

class Wrapped:
    """The cell to wrap: its layout, name, ports and netlist text."""

    def __init__(self, path):
        self.layout, self.cell, netlist, self.netlist = read_cell(path)
        self.name = self.cell.name
        if self.cell.bbox().empty():
            raise InputError(f"{path} holds no shapes")

        found = [match for match in SUBCKT.finditer(self.netlist) if match.group(1) == self.name]
        if len(found) != 1:
            raise InputError(f"{netlist} holds no single .subckt {self.name}")
        self.ports = found[0].group(2).split()


def layer_box(layout, cell, layer=None):
    """Bounding box in nm of one layer of cell, or of the whole cell."""
    if layer is None:
        return cell.bbox()
    index = layout.find_layer(*layer)
    if index is None:
        return db.Box()
    return cell.bbox(index)


def fitted(low, high, spare):
    """low and high moved apart until high - low - spare is a whole number of contact pitches."""
    extra = -(high - low - spare) % row.CONT_PITCH
    before = row.snap(extra // 2)
    return low - before, high + extra - before


def hole(layout, cell, kind):
    """Inner edge of the ring's Activ round cell: each layer's box grown by its space.

    The edge is then widened so that the contacts of each side fill it at
    their pitch from corner to corner, with the end contacts of each line
    in the corners, one contact space from the end contacts of the columns.
    """
    edge = db.Box()
    for layer, space in SPACES[kind].items():
        box = layer_box(layout, cell, None if layer == "all" else layer)
        if not box.empty():
            edge += box.enlarged(space, space)
    left, right = fitted(row.snap(edge.left), row.snap_up(edge.right), LINE_SPARE)
    bottom, top = fitted(row.snap(edge.bottom), row.snap_up(edge.top), COLUMN_SPARE)
    return db.Box(left, bottom, right, top)


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def frame(canvas, layer, box, width):
    """A closed ring of width outside box, as four boxes."""
    left, bottom, right, top = box.left, box.bottom, box.right, box.top
    canvas.box(layer, left - width, bottom - width, right + width, bottom)
    canvas.box(layer, left - width, top, right + width, top + width)
    canvas.box(layer, left - width, bottom, left, top)
    canvas.box(layer, right, bottom, right + width, top)


def layout(name, inner, kind, net):
    canvas = row.Canvas(name)
    canvas.cell.copy_tree(inner.cell)
    canvas.cell.flatten(True)
    draw(canvas, hole(inner.layout, inner.cell, kind), kind, net)
    return canvas


def draw(canvas, edge, kind, net):
    """A ring of kind outside edge, the inner edge of its Activ, labelled net unless net is None."""
    frame(canvas, tech.ACTIV, edge, TIE)
    frame(canvas, tech.METAL1, edge, TIE)

    # Contacts all round
    centre = TIE // 2
    canvas.contact_line(edge.bottom - centre, edge.left - TIE + row.CONT_ACTIV, edge.right + TIE - row.CONT_ACTIV)
    canvas.contact_line(edge.top + centre, edge.left - TIE + row.CONT_ACTIV, edge.right + TIE - row.CONT_ACTIV)
    low = edge.bottom - row.CONT_ACTIV + nm(tech.CONT_SPACE)
    high = edge.top + row.CONT_ACTIV - nm(tech.CONT_SPACE)
    canvas.contact_column(edge.left - centre, low, high)
    canvas.contact_column(edge.right + centre, low, high)

    # Implant or well
    if kind == "sub":
        frame(canvas, tech.PSD, edge.enlarged(-PSD_OVER, -PSD_OVER), TIE + 2 * PSD_OVER)
    else:
        frame(canvas, tech.NWELL, edge.enlarged(-WELL_OVER, -WELL_OVER), TIE + 2 * WELL_OVER)

    if net:
        canvas.label(tech.METAL1_TEXT, net, row.snap(edge.center().x), edge.bottom - centre)


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def schematic(name, inner, net):
    return render("ring.spice.j2", name=name, inner=inner.name, inner_netlist=inner.netlist.rstrip("\n"),
                  inner_ports=inner.ports, ports=[*inner.ports, net], net=net)

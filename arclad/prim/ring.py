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
from pathlib import Path

import klayout.db as db

from arclad import InputError, tech
from arclad.prim import row
from arclad.prim.output import render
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
        path = Path(path)
        if not path.is_file():
            raise InputError(f"no GDS at {path}")
        netlist = path.with_suffix(".spice")
        if not netlist.is_file():
            raise InputError(f"no netlist at {netlist} beside the GDS")

        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise InputError(f"{path} is not a readable GDS: {str(error).splitlines()[0]}") from None
        tops = list(self.layout.each_top_cell())
        if len(tops) != 1:
            raise InputError(f"{path} holds {len(tops)} top cells; one is needed")
        self.cell = self.layout.cell(tops[0])
        self.name = self.cell.name
        if self.cell.bbox().empty():
            raise InputError(f"{path} holds no shapes")

        self.netlist = netlist.read_text()
        found = [match for match in SUBCKT.finditer(self.netlist) if match.group(1) == self.name]
        if len(found) != 1:
            raise InputError(f"{netlist} holds no single .subckt {self.name}")
        self.ports = found[0].group(2).split()

    def bbox(self, layer=None):
        """Bounding box in nm, of one layer or of the whole cell."""
        if layer is None:
            return self.cell.bbox()
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Box()
        return self.cell.bbox(index)


def hole(inner, kind):
    """Inner edge of the ring's Activ: each layer's box grown by its space."""
    edge = db.Box()
    for layer, space in SPACES[kind].items():
        box = inner.bbox(None if layer == "all" else layer)
        if not box.empty():
            edge += box.enlarged(space, space)
    return db.Box(row.snap(edge.left), row.snap(edge.bottom), row.snap_up(edge.right), row.snap_up(edge.top))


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

    edge = hole(inner, kind)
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

    canvas.label(tech.METAL1_TEXT, net, row.snap(edge.center().x), edge.bottom - centre)
    return canvas


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def schematic(name, inner, net):
    return render("ring.spice.j2", name=name, inner=inner.name, inner_netlist=inner.netlist.rstrip("\n"),
                  inner_ports=inner.ports, ports=[*inner.ports, net], net=net)

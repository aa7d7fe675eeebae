# ------------------------------------------------------------------------------
# layout_cases.py   defects drawn into clean cells for the layout check
# ------------------------------------------------------------------------------
"""Defect cells for arclad check layout, drawn from clean built cells.

Each case reads a clean GDS, edits its shapes with klayout.db, writes the
defect GDS to out and copies the clean netlist beside it. A case that
changes one shape returns its box in nm. The cells are flat, as the
generators write them.

DEFECTS lists the ring and quad defects that sign-off passes, each with the
cell it is drawn into, the check's options for that cell and the reason
the check must give. Run as a script, this file draws each of them from
the clean cells of a build folder into an output folder, to be viewed.
"""

import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from arclad import tech
from arclad.tech import nm

STEP      = 5
DIFFUSION = nm(tech.ACTIV_CONT_SPACE_POLY) + nm(tech.CONT_SIZE) + nm(tech.ACTIV_ENCLOSE_CONT)
ENDCAP    = nm(tech.POLY_ENDCAP)
PSD_OVER  = nm(tech.PSD_ENCLOSE_GATE_HV)
WELL_OVER = nm(tech.NWELL_ENCLOSE_PHV)


class Cell:
    """The top cell of a GDS, its shapes edited in place."""

    def __init__(self, path):
        self.path = Path(path)
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.top = self.layout.top_cell()

    def shapes(self, layer):
        return self.top.shapes(self.layout.layer(*layer))

    def region(self, layer):
        return db.Region(self.shapes(layer)).merged()

    def under(self, layer, box):
        """Shapes of layer that overlap box."""
        return [shape for shape in self.shapes(layer).each() if shape.bbox().overlaps(box)]

    def ring(self):
        """Outer box and hole box of the tap ring, the one Activ shape with a hole."""
        ring = next(polygon for polygon in self.region(tech.ACTIV).each() if polygon.holes())
        hole = db.Box()
        for point in ring.each_point_hole(0):
            hole += point
        return ring.bbox(), hole

    def side(self, name):
        """Box of one side of the ring between its corners."""
        outer, hole = self.ring()
        return {
            "left":   db.Box(outer.left, hole.bottom, hole.left, hole.top),
            "right":  db.Box(hole.right, hole.bottom, outer.right, hole.top),
            "bottom": db.Box(hole.left, outer.bottom, hole.right, hole.bottom),
            "top":    db.Box(hole.left, hole.top, hole.right, outer.top),
        }[name]

    def side_contacts(self, name):
        """Contacts of one side of the ring between its corners, in order along it."""
        side = self.side(name)
        found = [shape for shape in self.shapes(tech.CONT).each() if side.contains(shape.bbox().center())]
        return sorted(found, key=lambda shape: (shape.bbox().bottom, shape.bbox().left))

    def cut(self, layer, slot):
        """Cut slot out of every shape of layer."""
        for shape in self.under(layer, slot):
            for piece in (db.Region(shape.polygon) - db.Region(slot)).each():
                self.shapes(layer).insert(piece)
            self.shapes(layer).erase(shape)

    def write(self, out):
        out = Path(out)
        self.layout.write(str(out))
        shutil.copy(self.path.with_suffix(".spice"), out.with_suffix(".spice"))


def fingers(cell):
    """GatPoly shapes of the cell in x order."""
    return sorted(cell.shapes(tech.GATPOLY).each(), key=lambda shape: shape.bbox().left)


def gate_box(cell, poly):
    return (db.Region(poly) & cell.region(tech.ACTIV)).bbox()


# ------------------------------------------------------------------------------
# Pairs
# ------------------------------------------------------------------------------

def move_finger(clean, out, index, head=True):
    """The index-th gate finger from the left moved one grid step right, with its head contacts or alone."""
    cell = Cell(clean)
    poly = fingers(cell)[index]
    box = poly.bbox()
    if head:
        for contact in cell.under(tech.CONT, box):
            contact.transform(db.Trans(STEP, 0))
    poly.transform(db.Trans(STEP, 0))
    moved = gate_box(cell, poly.polygon)
    cell.write(out)
    return moved


def relabel(clean, out, old, new):
    """Every label old renamed new, so that its net loses its twin."""
    cell = Cell(clean)
    for text in (tech.METAL1_TEXT, tech.METAL2_TEXT):
        for shape in cell.shapes(text).each():
            if shape.is_text() and shape.text_string == old:
                shape.text_string = new
    cell.write(out)


def drop_dummy(cell, end):
    """The dummy finger at the left or right end of an open cell removed, with its contact and Metal1 stub."""
    shapes = fingers(cell)
    poly = shapes[0] if end == "left" else max(shapes, key=lambda shape: shape.bbox().right)
    removed = gate_box(cell, poly.polygon)
    contacts = cell.under(tech.CONT, poly.bbox())
    stubs = [shape for contact in contacts for shape in cell.under(tech.METAL1, contact.bbox())]
    for shape in [poly, *contacts, *stubs]:
        shape.delete()
    return removed


def remove_dummy(clean, out, end):
    """The dummy finger at the left or right end of the cell removed, with its contact and Metal1 stub."""
    cell = Cell(clean)
    removed = drop_dummy(cell, end)
    cell.write(out)
    return removed


# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------

def right_side_gap(cell):
    """A slot one grid step high across the ring's right side, between two of its middle contacts."""
    outer, hole = cell.ring()
    column = [shape.bbox() for shape in cell.side_contacts("right")]
    lower, upper = column[len(column) // 2 - 1], column[len(column) // 2]
    y = (lower.top + upper.bottom) // 2 // STEP * STEP
    return db.Box(hole.right, y, outer.right, y + STEP)


def cut_ring(clean, out, layers):
    """A one-step slot cut through the ring's right side on each of layers."""
    cell = Cell(clean)
    slot = right_side_gap(cell)
    for layer in layers:
        cell.cut(layer, slot)
    cell.write(out)
    return slot


def edit_ring_contact(clean, out, name, move):
    """The middle contact of one side of the ring moved one grid step along the side, or else removed."""
    cell = Cell(clean)
    contacts = cell.side_contacts(name)
    middle = contacts[len(contacts) // 2]
    box = middle.bbox()
    if move:
        middle.transform(db.Trans(0, STEP) if name in ("left", "right") else db.Trans(STEP, 0))
        box = middle.bbox()
    else:
        middle.delete()
    cell.write(out)
    return box


def remove_ring_contact(clean, out, name="right"):
    """The middle contact of one side of the ring removed."""
    return edit_ring_contact(clean, out, name, move=False)


def move_ring_contact(clean, out, name="right"):
    """The middle contact of one side of the ring moved one grid step along the side."""
    return edit_ring_contact(clean, out, name, move=True)


def finger_outside_ring(clean, out):
    """A copy of the leftmost gate finger, with its diffusion, implant and well, 2 um left of the ring."""
    cell = Cell(clean)
    outer, _ = cell.ring()
    gate = gate_box(cell, fingers(cell)[0].polygon)
    copy = gate.moved(outer.left - 2000 - gate.right, 0)
    activ = copy.enlarged(DIFFUSION, 0)
    for layer, box in ((tech.GATPOLY, copy.enlarged(0, ENDCAP)), (tech.ACTIV, activ),
                       (tech.PSD, activ.enlarged(PSD_OVER, PSD_OVER)),
                       (tech.NWELL, activ.enlarged(WELL_OVER, WELL_OVER))):
        cell.shapes(layer).insert(box)
    cell.write(out)
    return copy


def remove_ring_corner_contact(clean, out):
    """The contact at the left end of the ring's bottom line removed."""
    cell = Cell(clean)
    _, hole = cell.ring()
    line = [shape for shape in cell.shapes(tech.CONT).each() if shape.bbox().top <= hole.bottom]
    corner = min(line, key=lambda shape: shape.bbox().left)
    removed = corner.bbox()
    corner.delete()
    cell.write(out)
    return removed


def cut_side(clean, out, name, length=1000):
    """A gap of length cut through the middle of one side of the ring, on Activ and Metal1, with its contacts."""
    cell = Cell(clean)
    side = cell.side(name)
    centre = side.center()
    half = length // 2
    if name in ("left", "right"):
        slot = db.Box(side.left, centre.y - half, side.right, centre.y + half)
    else:
        slot = db.Box(centre.x - half, side.bottom, centre.x + half, side.top)
    for shape in cell.under(tech.CONT, slot):
        shape.delete()
    for layer in (tech.ACTIV, tech.METAL1):
        cell.cut(layer, slot)
    cell.write(out)
    return slot


def remove_side_contacts(clean, out, name):
    """Every contact of one side of the ring removed, between its corners, and their count."""
    cell = Cell(clean)
    contacts = cell.side_contacts(name)
    for shape in contacts:
        shape.delete()
    cell.write(out)
    return len(contacts)


# ------------------------------------------------------------------------------
# Quads
# ------------------------------------------------------------------------------

def remove_tie(clean, out, end):
    """The n+ tie at the bottom or top of the cell removed with its contacts. Returns the row it served."""
    cell = Cell(clean)
    activ = cell.region(tech.ACTIV)
    ties = list((activ - cell.region(tech.PSD)).each())
    tie = (min if end == "bottom" else max)(ties, key=lambda polygon: polygon.bbox().bottom).bbox()
    rows = [polygon.bbox() for polygon in activ.interacting(cell.region(tech.GATPOLY)).each()]
    row = min(rows, key=lambda box: abs(box.center().y - tie.center().y))
    for shape in [*cell.under(tech.ACTIV, tie), *cell.under(tech.CONT, tie)]:
        shape.delete()
    cell.write(out)
    return row


def shorten_tie(clean, out):
    """The bottom n+ tie cut back by one grid step at its right end."""
    cell = Cell(clean)
    ties = list((cell.region(tech.ACTIV) - cell.region(tech.PSD)).each())
    tie = min(ties, key=lambda polygon: polygon.bbox().bottom).bbox()
    cell.cut(tech.ACTIV, db.Box(tie.right - STEP, tie.bottom, tie.right, tie.top))
    cell.write(out)
    return tie


def move_shape(clean, out, layer, end="left"):
    """The leftmost shape of layer moved one grid step right, or the rightmost one step left."""
    cell = Cell(clean)
    if end == "left":
        shape = min(cell.shapes(layer).each(), key=lambda shape: (shape.bbox().left, shape.bbox().bottom))
    else:
        shape = max(cell.shapes(layer).each(), key=lambda shape: (shape.bbox().right, shape.bbox().top))
    shape.transform(db.Trans(STEP if end == "left" else -STEP, 0))
    moved = shape.bbox()
    cell.write(out)
    return moved


# ------------------------------------------------------------------------------
# Hierarchy
# ------------------------------------------------------------------------------

def nested_fdai(clean, out, name):
    """The clean top cell renamed name, in its GDS and netlist, and placed once in a new top cell chip."""
    cell = Cell(clean)
    old = cell.top.name
    cell.top.name = name
    chip = cell.layout.create_cell("chip")
    chip.insert(db.CellInstArray(cell.top.cell_index(), db.Trans()))
    out = Path(out)
    cell.layout.write(str(out))
    netlist = re.sub(rf"\b{old}\b", name, cell.path.with_suffix(".spice").read_text())
    ports = " ".join(re.search(rf"^\.subckt {name} (.*)$", netlist, re.MULTILINE).group(1).split())
    out.with_suffix(".spice").write_text(f"{netlist}\n.subckt chip {ports}\nXunit {ports} {name}\n.ends\n")


# ------------------------------------------------------------------------------
# Ring and quad defects that sign-off passes
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Defect:
    cell: str
    options: tuple
    draw: object
    arguments: tuple
    reasons: tuple


RING_SUB   = ("--ring", "sub")
RING_NWELL = ("--ring", "nwell")
WHOLE      = ("--point-symmetric",)

DEFECTS = {
    "ring_nwell_bottom_gap":
        Defect("ring_nwell", RING_NWELL, cut_side, ("bottom",),
               ("FAIL ring_nwell: n+ tap ring open at",)),
    "ring_sub_left_gap":
        Defect("ring_sub", RING_SUB, cut_side, ("left",),
               ("FAIL ring_sub: p+ tap ring open at",)),
    "ring_nwell_right_contacts":
        Defect("ring_nwell", RING_NWELL, remove_side_contacts, ("right",),
               ("FAIL ring_nwell: contacts round the ring open",)),
    "ring_nwell_top_contact":
        Defect("ring_nwell", RING_NWELL, remove_ring_contact, ("top",),
               ("FAIL ring_nwell: contacts round the ring open",)),
    "quad_dummy_removed":
        Defect("quad", WHOLE, remove_dummy, ("left",),
               ("FAIL quad: GatPoly not point-symmetric",
                "0 dummy fingers at the left end and 1 at the right end",
                "3 dummy fingers on S, the netlist declares 4")),
    "quad_bottom_tie_removed":
        Defect("quad", WHOLE, remove_tie, ("bottom",),
               ("FAIL quad: Activ not point-symmetric",
                "no n+ tie along the whole row at (0, 0;")),
}


def main(build, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name, defect in DEFECTS.items():
        defect.draw(Path(build) / f"{defect.cell}.gds", out / f"{name}.gds", *defect.arguments)
        print(out / f"{name}.gds")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_cases.py BUILD_FOLDER OUT_FOLDER")
    main(*sys.argv[1:])

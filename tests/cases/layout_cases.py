# ------------------------------------------------------------------------------
# layout_cases.py   defects drawn into clean cells for the layout check
# ------------------------------------------------------------------------------
"""Defect cells for arclad check layout, drawn from clean built cells.

Each case reads a clean GDS, edits its shapes with klayout.db, writes the
defect GDS to out and copies the clean netlist beside it. A case that
changes one shape returns its box in nm. The cells are flat, as the
generators write them.
"""

import re
import shutil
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
        """Outer box and hole box of the p+ tap ring."""
        taps = (self.region(tech.ACTIV) & self.region(tech.PSD)) - self.region(tech.NWELL)
        ring = next(polygon for polygon in taps.each() if polygon.holes())
        hole = db.Box()
        for point in ring.each_point_hole(0):
            hole += point
        return ring.bbox(), hole

    def right_contacts(self):
        """Contacts of the ring's right side between its corners, upward."""
        _, hole = self.ring()
        column = [shape.bbox() for shape in self.shapes(tech.CONT).each()]
        return sorted((box for box in column if box.left >= hole.right and hole.bottom <= box.bottom
                       and box.top <= hole.top), key=lambda box: box.bottom)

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


def remove_dummy(clean, out, end):
    """The dummy finger at the left or right end of the cell removed, with its contact and Metal1 stub."""
    cell = Cell(clean)
    shapes = fingers(cell)
    poly = shapes[0] if end == "left" else max(shapes, key=lambda shape: shape.bbox().right)
    removed = gate_box(cell, poly.polygon)
    contacts = cell.under(tech.CONT, poly.bbox())
    stubs = [shape for contact in contacts for shape in cell.under(tech.METAL1, contact.bbox())]
    for shape in [poly, *contacts, *stubs]:
        shape.delete()
    cell.write(out)
    return removed


# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------

def right_side_gap(cell):
    """A slot one grid step high across the ring's right side, between two of its middle contacts."""
    outer, hole = cell.ring()
    column = cell.right_contacts()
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


def remove_ring_contact(clean, out):
    """The middle contact of the ring's right side removed."""
    cell = Cell(clean)
    column = cell.right_contacts()
    removed = column[len(column) // 2]
    for shape in cell.under(tech.CONT, removed):
        shape.delete()
    cell.write(out)
    return removed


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


# ------------------------------------------------------------------------------
# Hierarchy
# ------------------------------------------------------------------------------

def nested_fdai(clean, out, name):
    """The clean top cell renamed name, in its GDS and netlist, and placed in a new top cell."""
    cell = Cell(clean)
    old = cell.top.name
    cell.top.name = name
    chip = cell.layout.create_cell("chip")
    chip.insert(db.CellInstArray(cell.top.cell_index(), db.Trans()))
    out = Path(out)
    cell.layout.write(str(out))
    netlist = cell.path.with_suffix(".spice").read_text()
    out.with_suffix(".spice").write_text(re.sub(rf"\b{old}\b", name, netlist))

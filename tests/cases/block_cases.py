# ------------------------------------------------------------------------------
# block_cases.py   defects drawn into a copy of the built filter block
# ------------------------------------------------------------------------------
"""Defect blocks for arclad check layout, drawn from a clean built lpf5.

Each case reads the clean block, edits the shapes of one of its placed
cells or its placements with klayout.db, writes the whole block to out and
copies the clean netlist beside it. A case that moves or removes a shape
returns its box in the block's frame, in nm.
"""

from pathlib import Path

import klayout.db as db

from arclad import tech
from cases import layout_cases
from cases.layout_cases import STEP, fingers, gate_box

RING_LAYERS = (tech.ACTIV, tech.PSD, tech.CONT, tech.METAL1)


class Part(layout_cases.Cell):
    """One placed cell of a block, its shapes edited in place; writing writes the whole block."""

    def __init__(self, path, name):
        super().__init__(path)
        block = self.top
        self.top = self.layout.cell(name)
        if self.top is None:
            raise ValueError(f"no cell {name} in {path}")
        self.placement = next(instance.trans for instance in block.each_inst()
                              if instance.cell_index == self.top.cell_index())

    def in_block(self, box):
        return box.transformed(self.placement)


def fdai_name(index):
    return f"lpf5_fdai{index}"


def ring_left_out(clean, out, index):
    """The substrate ring of FDAI index left out, its Activ, pSD, contacts and Metal1. Returns its outer box."""
    part = Part(clean, fdai_name(index))
    outer, hole = part.ring()
    frame = db.Region(outer) - db.Region(hole)
    for layer in RING_LAYERS:
        kept = db.Region(part.shapes(layer)) - frame
        part.shapes(layer).clear()
        part.shapes(layer).insert(kept)
    part.write(out)
    return part.in_block(outer)


def move_quad_finger(clean, out, name="lpf5_M5", index=2):
    """The index-th gate finger from the left of the quad's lower row moved one grid step right, with its head."""
    part = Part(clean, name)
    activ = part.region(tech.ACTIV)
    gates = [poly for poly in fingers(part) if not (db.Region(poly.polygon) & activ).is_empty()]
    lowest = min(gate_box(part, poly.polygon).bottom for poly in gates)
    row = [poly for poly in gates if gate_box(part, poly.polygon).bottom == lowest]
    poly = row[index]
    for contact in part.under(tech.CONT, poly.bbox()):
        contact.transform(db.Trans(STEP, 0))
    poly.transform(db.Trans(STEP, 0))
    moved = gate_box(part, poly.polygon)
    part.write(out)
    return part.in_block(moved)


def remove_pair_dummy(clean, out, name="lpf5_M11"):
    """The leftmost dummy finger of the pair removed, with its contacts and Metal1 stub."""
    part = Part(clean, name)
    removed = layout_cases.drop_dummy(part, "left")
    part.write(out)
    return part.in_block(removed)


def without_fdais(clean, out, indexes):
    """The block with the placements of the FDAIs of indexes taken out."""
    cell = layout_cases.Cell(clean)
    for index in indexes:
        child = cell.layout.cell(fdai_name(index))
        for instance in list(cell.top.each_inst()):
            if instance.cell_index == child.cell_index():
                instance.delete()
        cell.layout.prune_cell(child.cell_index(), -1)
    cell.write(Path(out))

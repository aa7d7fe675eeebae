# ------------------------------------------------------------------------------
# mos.py   multi-finger thick-oxide PMOS with its own n-well
# ------------------------------------------------------------------------------
"""Finger MOS: nf gate fingers on one Activ strip, bulk tied to the source.

The source diffusions and the n-well tie meet on the Metal1 bus below the
row. Drains and gates go up to Metal2 tracks D and G.
"""

from arclad import tech
from arclad.prim import row
from arclad.prim.output import render
from arclad.prim.sizes import add_device, device, spice_length

HELP  = "multi-finger thick-oxide PMOS"
PORTS = ["D", "G", "S"]


def add_arguments(command):
    add_device(command)


def build(name, arguments):
    sizes = device(arguments)
    return layout(name, sizes), schematic(name, sizes)


def layout(name, sizes):
    fingers = sizes.fingers
    diffusions = ["S" if index % 2 == 0 else "D" for index in range(fingers + 1)]
    cell = row.Row(gates=["G"] * fingers, diffusions=diffusions, bus="S",
                   finger_width=sizes.finger_width, length=sizes.length)

    canvas = row.Canvas(name)
    strips = row.Strips()
    row.draw_row(canvas, cell, strips)
    row.draw_tracks(canvas, strips, ["D", "G"], sizes.finger_width + row.TRACK_START,
                    cell.x, cell.x + cell.activ_width)
    canvas.label(tech.METAL1_TEXT, "S", cell.x + cell.activ_width // 2, (row.TIE_TOP + row.TIE_BOTTOM) // 2)
    return canvas


def schematic(name, sizes):
    return render("mos.spice.j2", name=name, device=sizes.device, ports=PORTS,
                  w=spice_length(sizes.width), l=spice_length(sizes.length), ng=sizes.fingers)

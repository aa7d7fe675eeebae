# ------------------------------------------------------------------------------
# mos.py   multi-finger thick-oxide PMOS or NMOS
# ------------------------------------------------------------------------------
"""Finger MOS: nf gate fingers on one Activ strip, alternating source and drain.

A PMOS lies in its own n-well with its bulk tied to the source. The source
diffusions and the n-well tie meet on the Metal1 bus below the row, and
drains and gates go up to Metal2 tracks D and G.

An NMOS has its bulk B on the p+ substrate tap below the row. Drains,
gates and sources go up to Metal2 tracks D, G and S.
"""

from arclad import tech
from arclad.prim import row
from arclad.prim.output import render
from arclad.prim.sizes import add_device, device, spice_length

HELP  = "multi-finger thick-oxide PMOS or NMOS"
PORTS = {row.PMOS: ["D", "G", "S"], row.NMOS: ["D", "G", "S", "B"]}
BUS   = {row.PMOS: "S", row.NMOS: "B"}


def add_arguments(command):
    add_device(command)


def build(name, arguments):
    sizes = device(arguments)
    return layout(name, sizes), schematic(name, sizes)


def layout(name, sizes):
    fingers = sizes.fingers
    bus = BUS[sizes.device]
    diffusions = ["S" if index % 2 == 0 else "D" for index in range(fingers + 1)]
    cell = row.Row(gates=["G"] * fingers, diffusions=diffusions, bus=bus,
                   finger_width=sizes.finger_width, length=sizes.length, device=sizes.device)

    canvas = row.Canvas(name)
    strips = row.Strips()
    row.draw_row(canvas, cell, strips)
    tracks = [port for port in PORTS[sizes.device] if port != bus]
    row.draw_tracks(canvas, strips, tracks, sizes.finger_width + row.TRACK_START, cell.x, cell.x + cell.activ_width)
    canvas.label(tech.METAL1_TEXT, bus, cell.x + cell.activ_width // 2, (cell.tie_top + cell.tie_bottom) // 2)
    return canvas


def schematic(name, sizes):
    return render("mos.spice.j2", name=name, device=sizes.device, ports=PORTS[sizes.device],
                  bulk=BUS[sizes.device], w=spice_length(sizes.width), l=spice_length(sizes.length),
                  ng=sizes.fingers)

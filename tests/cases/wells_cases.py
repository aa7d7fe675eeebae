# ------------------------------------------------------------------------------
# wells_cases.py   small drawn wells for the n-well junction tests
# ------------------------------------------------------------------------------
"""A small lpf5 top cell of tapped n-wells, and its extracted netlist.

Each net of NETS gets WELLS_PER_NET wells in a row, each well with an n+
tap, a contact and a Metal1 pad, the pads of a row joined by a Metal1 bar.
A net named in capitals carries a Metal1 label, and ct1 carries none, as
the sense's nets of the drawn filter do. Every shape is offset by ORIGIN,
so that each well corner is an odd count of 5 nm steps, negative for the
first rows and positive for the last. The netlist beside this file names
pieces after the corners of the first XAP, YAP and ct1 wells, in steps of
5 nm. COARSE_ORIGIN puts every corner on 10 nm, and coarse() gives the
netlist for it, its names in steps of 10 nm.
"""

from pathlib import Path

import klayout.db as db

from arclad import tech
from arclad.tech import nm

HERE    = Path(__file__).resolve().parent
NETLIST = HERE / "wells_extracted.spice"
BENCH   = HERE / "wells_bench.sp"

NETS = ("XAP", "XAN", "XBP", "XBN", "OUTP", "OUTN", "YAP", "YAN", "YBP", "YBN", "VINT", "ct1")
WELLS_PER_NET = 2

ORIGIN        = -49.995
COARSE_ORIGIN = -49.99
WELL_WIDTH    = 4.0
WELL_SPAN     = 6.0
WELL_PITCH    = 10.0
ROW_PITCH     = 10.0
TAP           = 1.0
CONTACT       = 0.16
PAD           = 0.5


def box(left, bottom, width, height):
    return db.Box(nm(left), nm(bottom), nm(left + width), nm(bottom + height))


def centred(x, y, size):
    return box(x - size / 2, y - size / 2, size, size)


def corner(net, index=0, origin=ORIGIN):
    """Lower left corner of a well in um."""
    return origin + index * WELL_PITCH, origin + NETS.index(net) * ROW_PITCH


def coarse():
    """The netlist with its names in steps of 10 nm, for a cell drawn at COARSE_ORIGIN."""
    return (NETLIST.read_text().replace("w_n9999_n9999", "w_n4999_n4999").replace("w_n9999_2001", "w_n4999_1001")
            .replace("w_n9999_12001", "w_n4999_6001"))


def area_and_perimeter():
    """Area in um2 and perimeter in um of every drawn well."""
    return WELL_WIDTH * WELL_SPAN, 2 * (WELL_WIDTH + WELL_SPAN)


def draw(path, drop=(), untapped=(), top="lpf5", origin=ORIGIN):
    """Write the cell to path, without the wells of the nets in drop and without taps on those in untapped."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(top)
    shapes = {layer: cell.shapes(layout.layer(*layer))
              for layer in (tech.NWELL, tech.ACTIV, tech.CONT, tech.METAL1, tech.METAL1_TEXT)}

    for net in NETS:
        if net in drop:
            continue
        centres = []
        for index in range(WELLS_PER_NET):
            left, bottom = corner(net, index, origin)
            shapes[tech.NWELL].insert(box(left, bottom, WELL_WIDTH, WELL_SPAN))
            centres.append((left + WELL_WIDTH / 2, bottom + WELL_SPAN / 2))
        if net in untapped:
            continue
        for x, y in centres:
            shapes[tech.ACTIV].insert(centred(x, y, TAP))
            shapes[tech.CONT].insert(centred(x, y, CONTACT))
            shapes[tech.METAL1].insert(centred(x, y, PAD))
        (first_x, y), (last_x, _) = centres[0], centres[-1]
        shapes[tech.METAL1].insert(box(first_x - PAD / 2, y - PAD / 2, last_x - first_x + PAD, PAD))
        if net.isupper():
            shapes[tech.METAL1_TEXT].insert(db.Text(net, db.Trans(nm(first_x), nm(y))))

    layout.write(str(path))
    return Path(path)

# ------------------------------------------------------------------------------
# quad.py   cross-coupled PMOS pair as a point-symmetric quad
# ------------------------------------------------------------------------------
"""Cross-coupled pair of two equal PMOS devices A and B on two rows.

A has drain P and gate N, B has drain N and gate P, and both have source
S, which is also their bulk. This is the negative-Gm cell of the filter.

Each device is split into units of two fingers around one drain. The
bottom row holds units ABAB... and the top row is the bottom row turned
180 degrees about the quad's centre, so it reads BABA... and each device
lies on the diagonals. The whole drawing is point-symmetric, wiring
included, so the gates of A, the gates of B and the wiring of P and N are
each their own image under the turn.

Both rows share one n-well. The four Metal2 tracks between the rows run
P, N, N, P upward. Each row reaches the two tracks on its side, and
vertical Metal1 straps beyond the row ends join the two P tracks (outer
strap) and the two N tracks (inner strap). The end source strip of each
row runs on to the other row's tie, which joins the two ties as S.

With an odd count of units on each row (nf twice an odd number), the
straps are crossed: the outer strap joins the lower P track to the upper
track of the other pair, so the tracks run P, N, P, N upward and the top
row holds the units of the other device. A turned onto B, the drawing
stays point-symmetric, and each device has nf / 2 units.
"""

from dataclasses import dataclass

import klayout.db as db

from arclad import InputError, tech
from arclad.prim import row
from arclad.prim.output import render
from arclad.prim.sizes import add_device, device, spice_length
from arclad.tech import nm

HELP  = "cross-coupled pair as a point-symmetric quad"
PORTS = ["P", "N", "S"]
DRAIN = {"A": "P", "B": "N"}
GATE  = {"A": "N", "B": "P"}
GROUP = 2
DRAWN = (row.PMOS,)

# ------------------------------------------------------------------------------
# Strap positions (nm, from the left end of the bottom row's Activ)
# ------------------------------------------------------------------------------

HALF      = row.STRIP // 2
SOURCE_X  = row.CONT_ACTIV + row.CONT // 2
STRAP_GAP = row.STRIP + nm(tech.METAL1_SPACE)
INNER_X   = SOURCE_X - STRAP_GAP
OUTER_X   = INNER_X - STRAP_GAP
VIA_REACH = row.VIA // 2 + row.VIA_ENDCAP
TRACK_END = row.VIA // 2 + nm(tech.METAL2_ENDCAP_VIA1)


@dataclass(frozen=True)
class Plan:
    sizes: object
    dummies: int

    def __post_init__(self):
        if self.dummies < 0:
            raise InputError(f"dummies {self.dummies} is below 0")
        if self.sizes.fingers % GROUP:
            raise InputError(f"quad needs nf a multiple of {GROUP}, in units of two fingers around one drain; "
                             f"nf is {self.sizes.fingers}")

    @property
    def units(self):
        """Units of two fingers on each row."""
        return self.sizes.fingers // 2

    @property
    def crossed(self):
        return self.units % 2 == 1


def add_arguments(command):
    add_device(command, DRAWN)
    command.add_argument("--dummies", type=int, default=1, help="dummy fingers at each end of each row")


def build(name, arguments):
    plan = Plan(device(arguments, DRAWN), arguments.dummies)
    return layout(name, plan), schematic(name, plan)


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def bottom_row(plan):
    gates = ["S"] * plan.dummies
    diffusions = ["S"] * (plan.dummies + 1)
    for unit in ("AB" * plan.units)[:plan.units]:
        gates += [GATE[unit]] * 2
        diffusions += [DRAIN[unit], "S"]
    gates += ["S"] * plan.dummies
    diffusions += ["S"] * plan.dummies
    return row.Row(gates=gates, diffusions=diffusions, bus="S",
                   finger_width=plan.sizes.finger_width, length=plan.sizes.length)


def draw_half(half, bottom, tracks, centre_y, crossed=False):
    """The bottom row, its two tracks and the left straps, for one half.

    Crossed, each strap joins its track to the other net's track of the
    turned half, and each track runs on to the turned half's strap of the
    other kind on the right.
    """
    strips = row.Strips()
    row.draw_row(half, bottom, strips)
    width = bottom.activ_width
    turn = 2 * centre_y
    other = {"P": "N", "N": "P"}
    straps = {"P": OUTER_X, "N": INNER_X}

    # Tracks and straps
    for net, strap_x in straps.items():
        y = tracks[net]
        upper = turn - tracks[other[net]] if crossed else turn - y
        left = strap_x - TRACK_END
        right = width - (straps[other[net]] if crossed else strap_x) + TRACK_END
        row.draw_tracks(half, strips, [net], y, left, right, labels=False)
        half.box(tech.METAL1, strap_x - HALF, min(y, upper) - VIA_REACH, strap_x + HALF, max(y, upper) + VIA_REACH)
        for via_y in (y, upper):
            half.box(tech.VIA1, strap_x - row.VIA // 2, via_y - row.VIA // 2,
                     strap_x + row.VIA // 2, via_y + row.VIA // 2)

    # Source strip up to the other tie
    half.box(tech.METAL1, SOURCE_X - HALF, row.TIE_BOTTOM, SOURCE_X + HALF, turn - row.TIE_BOTTOM)


@dataclass(frozen=True)
class Drawn:
    """Extents of a drawn quad (nm): its Activ width, the centre of the turn and the lower tracks."""

    width:    int
    centre_y: int
    tracks:   dict


def draw(canvas, plan):
    """Both rows, their tracks and straps and the well into canvas, without labels."""
    bottom = bottom_row(plan)
    width = bottom.activ_width
    first = plan.sizes.finger_width + row.TRACK_START
    tracks = {"P": first, "N": first + row.TRACK_PITCH}
    centre_y = first + row.TRACK_PITCH + row.TRACK_PITCH // 2

    half = row.Canvas(canvas.cell.name + "_half", canvas.layout)
    draw_half(half, bottom, tracks, centre_y, plan.crossed)
    canvas.cell.insert(db.CellInstArray(half.cell.cell_index(), db.Trans()))
    canvas.cell.insert(db.CellInstArray(half.cell.cell_index(), db.Trans(db.Trans.R180, width, 2 * centre_y)))
    canvas.cell.flatten(True)

    # One well over both rows
    well = (-row.WELL, row.TIE_BOTTOM - row.WELL, width + row.WELL, 2 * centre_y - row.TIE_BOTTOM + row.WELL)
    canvas.box(tech.NWELL, *well)
    canvas.box(tech.THICKGATEOX, *well)
    return Drawn(width, centre_y, tracks)


def layout(name, plan):
    canvas = row.Canvas(name)
    drawn = draw(canvas, plan)

    # Port labels
    middle = row.snap(drawn.width // 2)
    canvas.label(tech.METAL2_TEXT, "P", middle, drawn.tracks["P"])
    canvas.label(tech.METAL2_TEXT, "N", middle, drawn.tracks["N"])
    canvas.label(tech.METAL1_TEXT, "S", middle, (row.TIE_TOP + row.TIE_BOTTOM) // 2)
    return canvas


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def schematic(name, plan):
    sizes = plan.sizes
    dummy_fingers = 4 * plan.dummies
    return render("quad.spice.j2", name=name, ports=PORTS, device=sizes.device,
                  w=spice_length(sizes.width), l=spice_length(sizes.length), ng=sizes.fingers,
                  dummy_w=spice_length(dummy_fingers * sizes.finger_width), dummy_ng=dummy_fingers)

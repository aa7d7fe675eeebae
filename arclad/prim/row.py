# ------------------------------------------------------------------------------
# row.py   finger rows of thick-oxide PMOS and NMOS
# ------------------------------------------------------------------------------
"""Drawing of finger rows, their ties and their Metal2 tracks.

A row is one Activ strip of gate fingers with a tie strip below it whose
Metal1 is the row's bus. A PMOS row (sg13_hv_pmos) lies in its own n-well
under pSD, and its tie is n+ in the well, so the bus is the well's net. An
NMOS row (sg13_hv_nmos) is n+ diffusion in the substrate under a
ThickGateOx rectangle, and its tie is a p+ substrate tap, so the bus is the
bulk net, normally VSS. Each diffusion and gate whose net is the bus goes
down to it on Metal1. Every other diffusion and gate goes up on a vertical
Metal1 strip to a horizontal Metal2 track of its net. The coordinates below
are in nm, with the row's Activ starting at x = 0 and y = 0.
"""

from dataclasses import dataclass, field

import klayout.db as db

from arclad import tech
from arclad.tech import nm

# ------------------------------------------------------------------------------
# Derived dimensions (nm)
# ------------------------------------------------------------------------------

CONT       = nm(tech.CONT_SIZE)
CONT_PITCH = nm(tech.CONT_SIZE) + nm(tech.CONT_SPACE)
CONT_ACTIV = nm(tech.ACTIV_ENCLOSE_CONT)
CONT_GATE  = nm(tech.ACTIV_CONT_SPACE_POLY)
DIFF_INNER = 2 * CONT_GATE + CONT
DIFF_END   = CONT_GATE + CONT + CONT_ACTIV
STRIP      = nm(tech.VIA1_SIZE) + 2 * nm(tech.METAL1_ENCLOSE_VIA1)
VIA        = nm(tech.VIA1_SIZE)
VIA_ENDCAP = nm(tech.METAL1_ENDCAP_VIA1)
M1_ENDCAP  = nm(tech.METAL1_ENDCAP_CONT)
HEAD_CONT  = nm(tech.POLY_CONT_SPACE_ACT)
HEAD       = HEAD_CONT + CONT + nm(tech.POLY_ENCLOSE_CONT)
ENDCAP     = nm(tech.POLY_ENDCAP)
PSD_GATE   = nm(tech.PSD_ENCLOSE_GATE_HV)
PSD_SIDE   = nm(tech.PSD_ENCLOSE_PACTIV)
WELL       = nm(tech.NWELL_ENCLOSE_PHV)
TIE_HEIGHT = CONT + 2 * CONT_ACTIV

# The tie sits as high as pSD.d1 and a dummy's downward gate head allow.
TIE_TOP    = -max(PSD_GATE + nm(tech.PSD_SPACE_NTIE),
                  HEAD + nm(tech.POLY_SPACE_ACTIV),
                  HEAD_CONT + CONT + HEAD_CONT)
TIE_BOTTOM = TIE_TOP - TIE_HEIGHT

TRACK       = 300
TRACK_PITCH = 600
TRACK_START = HEAD + 300
WELL_GAP    = nm(tech.NWELL_SPACE_OTHER)

MIN_FINGER = CONT + 2 * CONT_ACTIV
MAX_FINGER = nm(tech.LATCHUP_NTIE_REACH) + TIE_TOP

PMOS = "sg13_hv_pmos"
NMOS = "sg13_hv_nmos"

# The tap's pSD keeps pSD.j1 from the gates and pSD.d from the n+ diffusion,
# and the tap keeps clear of a dummy's downward gate head as the n-well tie does.
TAP_PSD    = nm(tech.PSD_ENCLOSE_PTIE)
TAP_TOP    = -max(nm(tech.PSD_SPACE_NGATE_HV) + TAP_PSD,
                  nm(tech.PSD_SPACE_NACTIV) + TAP_PSD,
                  HEAD + nm(tech.POLY_SPACE_ACTIV),
                  HEAD_CONT + CONT + HEAD_CONT)
TAP_BOTTOM = TAP_TOP - TIE_HEIGHT
THICKOX    = max(nm(tech.THICKOX_OVER_ACTIV), nm(tech.THICKOX_OVER_GATE))


def snap(value):
    grid = nm(tech.GRID)
    return (value // grid) * grid


def snap_up(value):
    grid = nm(tech.GRID)
    return -(-value // grid) * grid


def contact_starts(low, high):
    """Lower edges of the most contacts that fit from low to high, centred."""
    count = (high - low - CONT) // CONT_PITCH + 1
    span = count * CONT_PITCH - (CONT_PITCH - CONT)
    first = low + snap((high - low - span) // 2)
    return [first + index * CONT_PITCH for index in range(count)]


def spread(low, high, size, step):
    """Lower edges of the most cuts of size at step from low to high, centred."""
    if high - low < size:
        return []
    count = (high - low - size) // step + 1
    first = snap(low + (high - low - (count - 1) * step - size) // 2)
    return [first + index * step for index in range(count)]


def via_array(canvas, layer, box, size, step, margin):
    """Cuts of layer filling box at step, margin inside its edges, centred; returns their count."""
    left, bottom, right, top = box
    xs = spread(left + margin, right - margin, size, step)
    ys = spread(bottom + margin, top - margin, size, step)
    for x in xs:
        for y in ys:
            canvas.box(layer, x, y, x + size, y + size)
    return len(xs) * len(ys)


def pitch(length):
    return length + DIFF_INNER


def tie_top(device):
    return TAP_TOP if device == NMOS else TIE_TOP


def max_finger(device):
    """Widest finger whose far edge is within the tie's latch-up reach."""
    return nm(tech.DEVICES[device]["tie_reach"]) + tie_top(device)


# ------------------------------------------------------------------------------
# Row description
# ------------------------------------------------------------------------------

@dataclass
class Row:
    """One row: gate nets of its fingers, nets of its diffusions, its bus and device."""

    gates: list
    diffusions: list
    bus: str
    finger_width: int
    length: int
    x: int = 0
    device: str = PMOS

    @property
    def nmos(self):
        return self.device == NMOS

    @property
    def activ_width(self):
        count = len(self.gates)
        return 2 * DIFF_END + count * self.length + (count - 1) * DIFF_INNER

    @property
    def well_left(self):
        return self.x - WELL

    @property
    def well_right(self):
        return self.x + self.activ_width + WELL

    @property
    def tie_top(self):
        return tie_top(self.device)

    @property
    def tie_bottom(self):
        return self.tie_top - TIE_HEIGHT

    @property
    def tie(self):
        """Metal1 of the tie, the bus, as (left, bottom, right, top)."""
        return self.x, self.tie_bottom, self.x + self.activ_width, self.tie_top

    @property
    def outline(self):
        """The n-well of a PMOS row or the ThickGateOx of an NMOS row, as (left, bottom, right, top)."""
        right = self.x + self.activ_width
        if self.nmos:
            # The thick oxide reaches over the upward gate heads too, so that no gate poly crosses its edge.
            top = self.finger_width + max(THICKOX, HEAD)
            return self.x - THICKOX, self.tie_bottom - THICKOX, right + THICKOX, top
        return self.well_left, self.tie_bottom - WELL, self.well_right, self.finger_width + WELL

    def gate_x(self, index):
        return self.x + DIFF_END + index * pitch(self.length)

    def diffusion_centre(self, index):
        if index == 0:
            return self.x + CONT_ACTIV + CONT // 2
        if index == len(self.gates):
            return self.x + self.activ_width - CONT_ACTIV - CONT // 2
        return self.gate_x(index) - DIFF_INNER // 2


@dataclass
class Strips:
    """Vertical Metal1 strips that go up to the tracks, by net."""

    starts: dict = field(default_factory=dict)

    def add(self, net, x_centre, y_start):
        self.starts.setdefault(net, []).append((x_centre, y_start))


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Canvas:
    """A cell and its layers, with box drawing in nm."""

    def __init__(self, name, layout=None):
        if layout is None:
            layout = db.Layout()
            layout.dbu = tech.DBU
        self.layout = layout
        self.cell = self.layout.create_cell(name)
        self.layers = {}

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layer(layer)).insert(db.Box(left, bottom, right, top))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layer(layer)).insert(db.Text(text, db.Trans(x, y)))

    def layer(self, layer):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        return self.layers[layer]

    def contact_column(self, x_centre, bottom, top):
        """Contacts centred in x on x_centre between bottom and top; returns their span."""
        starts = contact_starts(bottom, top)
        for y in starts:
            self.box(tech.CONT, x_centre - CONT // 2, y, x_centre + CONT // 2, y + CONT)
        return starts[0], starts[-1] + CONT

    def contact_line(self, y_centre, left, right):
        """Contacts centred in y on y_centre between left and right."""
        for x in contact_starts(left, right):
            self.box(tech.CONT, x, y_centre - CONT // 2, x + CONT, y_centre + CONT // 2)

    def write(self, path):
        self.layout.write(str(path))


def draw_row(canvas, row, strips):
    """Draw one row and its tie, and its well or thick oxide; add its upward strips to strips.

    Returns the row's outline (left, bottom, right, top), its n-well or its
    ThickGateOx.
    """
    width, length = row.finger_width, row.length
    left, right = row.x, row.x + row.activ_width
    bottom = row.tie_bottom
    half = STRIP // 2

    canvas.box(tech.ACTIV, left, 0, right, width)
    if not row.nmos:
        canvas.box(tech.PSD, left - PSD_SIDE, -PSD_GATE, right + PSD_SIDE, width + PSD_GATE)

    # Diffusion contacts and strips
    for index, net in enumerate(row.diffusions):
        x = row.diffusion_centre(index)
        low, high = canvas.contact_column(x, CONT_ACTIV, width - CONT_ACTIV)
        if net == row.bus:
            canvas.box(tech.METAL1, x - half, bottom, x + half, high + M1_ENDCAP)
        else:
            strips.add(net, x, low - M1_ENDCAP)

    # Gate fingers with a contacted head
    for index, net in enumerate(row.gates):
        x = row.gate_x(index)
        centre = snap(x + length // 2)
        if net == row.bus:
            canvas.box(tech.GATPOLY, x, -HEAD, x + length, width + ENDCAP)
            canvas.box(tech.CONT, centre - CONT // 2, -HEAD_CONT - CONT, centre + CONT // 2, -HEAD_CONT)
            canvas.box(tech.METAL1, centre - half, bottom, centre + half, -HEAD_CONT + M1_ENDCAP)
        else:
            canvas.box(tech.GATPOLY, x, -ENDCAP, x + length, width + HEAD)
            canvas.box(tech.CONT, centre - CONT // 2, width + HEAD_CONT, centre + CONT // 2,
                       width + HEAD_CONT + CONT)
            strips.add(net, centre, width + HEAD_CONT - M1_ENDCAP)

    # Tie strip and bus
    top = row.tie_top
    canvas.box(tech.ACTIV, left, bottom, right, top)
    canvas.contact_line((bottom + top) // 2, left + CONT_ACTIV, right - CONT_ACTIV)
    canvas.box(tech.METAL1, left, bottom, right, top)

    # Well or tap implant, and thick oxide
    outline = row.outline
    if row.nmos:
        canvas.box(tech.PSD, left - TAP_PSD, bottom - TAP_PSD, right + TAP_PSD, top + TAP_PSD)
    else:
        canvas.box(tech.NWELL, *outline)
    canvas.box(tech.THICKGATEOX, *outline)
    return outline


def draw_tracks(canvas, strips, order, first_y, left, right, labels=True):
    """Metal2 tracks at first_y, first_y + pitch, ... with a via on each strip.

    Each strip of a net runs on Metal1 from its start up to the via of its
    net's track. Returns the centre line of each track by net.
    """
    half = STRIP // 2
    centres = {}
    for index, net in enumerate(order):
        y = first_y + index * TRACK_PITCH
        centres[net] = y
        for x, start in strips.starts.get(net, []):
            canvas.box(tech.METAL1, x - half, min(start, y - VIA // 2), x + half, y + VIA // 2 + VIA_ENDCAP)
            canvas.box(tech.VIA1, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
        canvas.box(tech.METAL2, left, y - TRACK // 2, right, y + TRACK // 2)
        if labels:
            canvas.label(tech.METAL2_TEXT, net, (left + right) // 2, y)
    return centres


def draw_bus_tracks(canvas, rows, order, left, right, labels=True, width=TRACK):
    """Metal2 tracks of width below the rows for their buses, one per bus net.

    Each diffusion on a row's bus drops on a Metal1 stub through the tie to
    a via on its net's track, so that a source reaches its track through as
    many vias as the row has sources.
    """
    half = STRIP // 2
    gap = TRACK_PITCH - TRACK
    centres = {}
    for index, net in enumerate(order):
        y = TIE_BOTTOM - WELL - gap // 2 - width // 2 - index * (width + gap)
        centres[net] = y
        for row in rows:
            if row.bus != net:
                continue
            for position, diffusion in enumerate(row.diffusions):
                if diffusion != net:
                    continue
                x = row.diffusion_centre(position)
                canvas.box(tech.METAL1, x - half, y - VIA // 2 - VIA_ENDCAP, x + half, TIE_BOTTOM)
                canvas.box(tech.VIA1, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
        canvas.box(tech.METAL2, left, y - width // 2, right, y + width // 2)
        if labels:
            canvas.label(tech.METAL2_TEXT, net, (left + right) // 2, y)
    return centres

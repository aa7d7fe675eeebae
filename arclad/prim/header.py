# ------------------------------------------------------------------------------
# header.py   thick-oxide PMOS sleep header with its gate switch
# ------------------------------------------------------------------------------
"""Sleep header: PMOS MH feeds VINT from VDD and mirrors a bias at GATE.

MH's gate GATE takes a bias from a mirror reference outside the cell. When
SLEEP is high, the switch MS pulls GATE to VDD, so that MH is off. MS is a
PMOS driven by SLEEPB from the inverter MP and MN, because a PMOS gated by
SLEEP conducts on the wrong level and an NMOS from VDD leaves GATE a
threshold below VDD.

MH, MS and MP are finger rows side by side in one n-well tied to VDD, with
their n-well ties joined on Metal1. MN sits in the p-substrate to the right
of the well, with a p+ substrate tap tied to VSS below it. One ThickGateOx
rectangle covers all four devices. Drains and gates that are not on VDD or
VSS go up to Metal2 tracks GATE, VINT, SLEEPB and SLEEP, each over the
devices it joins.

MS carries the mirror's reference current in sleep and is sized to hold
GATE within a few millivolts of VDD with 20 uA drawn out of GATE.
"""

import math

from arclad import tech
from arclad.prim import row
from arclad.prim.output import render
from arclad.prim.sizes import Sizes, check, length_nm, spice_length
from arclad.tech import nm

HELP   = "thick-oxide PMOS sleep header with gate switch"
PORTS  = ["VDD", "VSS", "VINT", "GATE", "SLEEP"]
TRACKS = ["GATE", "VINT", "SLEEPB", "SLEEP"]

# ------------------------------------------------------------------------------
# Fixed devices (nm)
# ------------------------------------------------------------------------------

SWITCH   = Sizes("sg13_hv_pmos", 20000, nm(tech.POLY_LENGTH_HV_PMOS), 4)
PULLUP   = Sizes("sg13_hv_pmos", 1000,  nm(tech.POLY_LENGTH_HV_PMOS), 1)
PULLDOWN = Sizes("sg13_hv_nmos", 500,   nm(tech.POLY_LENGTH_HV_NMOS), 1)

# ------------------------------------------------------------------------------
# Substrate side (nm)
# ------------------------------------------------------------------------------

WELL_TO_NMOS = max(nm(tech.NWELL_SPACE_NACTIV_HV), nm(tech.NWELL_SPACE_PTIE_HV))
TAP_PSD      = nm(tech.PSD_ENCLOSE_PTIE)
TAP_TOP      = -max(nm(tech.PSD_SPACE_NGATE_HV) + TAP_PSD,
                    nm(tech.PSD_SPACE_NACTIV) + TAP_PSD,
                    row.ENDCAP + nm(tech.POLY_SPACE_ACTIV))
TAP_BOTTOM   = TAP_TOP - row.TIE_HEIGHT
THICKOX      = nm(tech.THICKOX_OVER_ACTIV)


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

def default_fingers(width):
    """Fewest fingers of at most row.MAX_FINGER each, on the grid.

    When no count gives an on-grid finger of at least row.MIN_FINGER, the
    fewest within MAX_FINGER is returned and the size check names the fault.
    """
    grid = nm(tech.GRID)
    fewest = max(1, math.ceil(width / row.MAX_FINGER - 1e-9))
    fingers = fewest
    while width / fingers >= row.MIN_FINGER:
        finger = width / fingers
        if abs(finger - round(finger)) < 1e-6 and round(finger) % grid == 0:
            return fingers
        fingers += 1
    return fewest


def header_sizes(arguments):
    fingers = arguments.nf
    if fingers is None:
        fingers = default_fingers(length_nm(arguments.w, "w"))
    return check("sg13_hv_pmos", arguments.w, arguments.l, fingers)


def add_arguments(command):
    command.add_argument("--w", required=True, help="total width of MH, as 40u")
    command.add_argument("--l", required=True, help="gate length of MH, as 0.5u")
    command.add_argument("--nf", type=int, help="gate fingers of MH, by default the fewest within the tie's reach")


def build(name, arguments):
    sizes = header_sizes(arguments)
    return layout(name, sizes), schematic(name, sizes)


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def alternating(fingers, source, drain):
    return [source if index % 2 == 0 else drain for index in range(fingers + 1)]


def pmos_rows(sizes):
    """MH, MS and MP as rows whose wells abut into one."""
    plans = [(sizes,  "GATE",   alternating(sizes.fingers, "VDD", "VINT")),
             (SWITCH, "SLEEPB", alternating(SWITCH.fingers, "VDD", "GATE")),
             (PULLUP, "SLEEP",  ["VDD", "SLEEPB"])]
    rows, x = [], 0
    for device, gate, diffusions in plans:
        cell = row.Row(gates=[gate] * device.fingers, diffusions=diffusions, bus="VDD",
                       finger_width=device.finger_width, length=device.length, x=x)
        rows.append(cell)
        x = cell.well_right + row.WELL
    return rows


def draw_pulldown(canvas, x, strips, label=True):
    """MN with its gate head up and its source down to a p+ tap, labelled VSS if label; returns its right edge."""
    width, length = PULLDOWN.finger_width, PULLDOWN.length
    right = x + 2 * row.DIFF_END + length
    half = row.STRIP // 2

    canvas.box(tech.ACTIV, x, 0, right, width)

    # Gate with a contacted head
    gate = x + row.DIFF_END
    centre = row.snap(gate + length // 2)
    canvas.box(tech.GATPOLY, gate, -row.ENDCAP, gate + length, width + row.HEAD)
    canvas.box(tech.CONT, centre - row.CONT // 2, width + row.HEAD_CONT,
               centre + row.CONT // 2, width + row.HEAD_CONT + row.CONT)
    strips.add("SLEEP", centre, width + row.HEAD_CONT - row.M1_ENDCAP)

    # Source down, drain up
    source = x + row.CONT_ACTIV + row.CONT // 2
    _, high = canvas.contact_column(source, row.CONT_ACTIV, width - row.CONT_ACTIV)
    canvas.box(tech.METAL1, source - half, TAP_BOTTOM, source + half, high + row.M1_ENDCAP)
    drain = right - row.CONT_ACTIV - row.CONT // 2
    low, _ = canvas.contact_column(drain, row.CONT_ACTIV, width - row.CONT_ACTIV)
    strips.add("SLEEPB", drain, low - row.M1_ENDCAP)

    # Substrate tap
    canvas.box(tech.ACTIV, x, TAP_BOTTOM, right, TAP_TOP)
    canvas.box(tech.PSD, x - TAP_PSD, TAP_BOTTOM - TAP_PSD, right + TAP_PSD, TAP_TOP + TAP_PSD)
    canvas.contact_line((TAP_BOTTOM + TAP_TOP) // 2, x + row.CONT_ACTIV, right - row.CONT_ACTIV)
    canvas.box(tech.METAL1, x, TAP_BOTTOM, right, TAP_TOP)
    if label:
        canvas.label(tech.METAL1_TEXT, "VSS", (x + right) // 2, (TAP_BOTTOM + TAP_TOP) // 2)
    return right


def draw_header_tracks(canvas, strips, spans, first_y):
    """One Metal2 track per net, over the Activ of the devices it joins.

    A track as long as the Activ it serves, as in the other generators,
    keeps a track with a single via above the Metal2 least area (M2.d).
    """
    for index, net in enumerate(TRACKS):
        left = min(low for low, _ in spans[net])
        right = max(high for _, high in spans[net])
        row.draw_tracks(canvas, strips, [net], first_y + index * row.TRACK_PITCH, left, right,
                        labels=net in PORTS)


def net_spans(rows, pulldown):
    """Activ extents in x of the devices on each track's net."""
    spans = {net: [] for net in TRACKS}
    for cell in rows:
        for net in set(cell.gates + cell.diffusions) - {cell.bus}:
            spans[net].append((cell.x, cell.x + cell.activ_width))
    for net in ("SLEEP", "SLEEPB"):
        spans[net].append(pulldown)
    return spans


def layout(name, sizes):
    canvas = row.Canvas(name)
    strips = row.Strips()

    # PMOS rows in one well
    rows = pmos_rows(sizes)
    for cell in rows:
        row.draw_row(canvas, cell, strips)
    tallest = max(cell.finger_width for cell in rows)
    well = (rows[0].well_left, row.TIE_BOTTOM - row.WELL, rows[-1].well_right, tallest + row.WELL)
    canvas.box(tech.NWELL, *well)

    # VDD ties joined
    tie_left, tie_right = rows[0].x, rows[-1].x + rows[-1].activ_width
    canvas.box(tech.METAL1, tie_left, row.TIE_BOTTOM, tie_right, row.TIE_TOP)
    canvas.label(tech.METAL1_TEXT, "VDD", rows[0].x + rows[0].activ_width // 2,
                 (row.TIE_BOTTOM + row.TIE_TOP) // 2)

    # Inverter NMOS and tap
    left = well[2] + WELL_TO_NMOS
    right = draw_pulldown(canvas, left, strips)
    canvas.box(tech.THICKGATEOX, well[0], well[1], right + THICKOX, well[3])

    draw_header_tracks(canvas, strips, net_spans(rows, (left, right)), tallest + row.TRACK_START)
    return canvas


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def instance(name, drain, gate, source, sizes):
    return {"name": name, "drain": drain, "gate": gate, "source": source, "model": sizes.device,
            "w": spice_length(sizes.width), "l": spice_length(sizes.length), "ng": sizes.fingers}


def schematic(name, sizes):
    devices = [instance("XMH", "VINT",   "GATE",   "VDD", sizes),
               instance("XMS", "GATE",   "SLEEPB", "VDD", SWITCH),
               instance("XMP", "SLEEPB", "SLEEP",  "VDD", PULLUP),
               instance("XMN", "SLEEPB", "SLEEP",  "VSS", PULLDOWN)]
    return render("header.spice.j2", name=name, ports=PORTS, devices=devices)

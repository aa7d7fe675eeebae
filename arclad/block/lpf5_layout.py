# ------------------------------------------------------------------------------
# lpf5_layout.py   the filter layout drawn whole from the sizing report
# ------------------------------------------------------------------------------
"""Layout of lpf5, drawn from the same sizing report as its schematic.

The parts follow the floorplan of arclad architecture, Section 1.5, from
the top edge down, each centred on the block's vertical axis with the
p half on the left:

    row 1       the header, MH and MB in one row, MS and MP in its well, MN,
                the VCM replica, the sense's resistors right of the header
                and the sense's devices in a band below it
    row 2       Md as a pair, M1 as a quad, the clamp MCA, C1
    row 3       FDAI 1 in its substrate ring
    row 4       M5 as a quad, the clamp MCB, C3
    row 5       FDAI 2 in its substrate ring
    row 6       M9 as a quad, the clamp MCC, M11 as a pair, C5

The header is drawn with its n-well tie down and turned over, so that the
VDD rail lies on the top edge and the VINT rail faces the core. The X
nets of the p half run on a channel of Metal4 and Metal5 left of the parts
and those of the n half on one right of them. Each pair and quad meets
its channel on a feeder of Metal2 and Metal4 in parallel, and each array
on its P bus (TopMetal1) or its N bus (Metal5). The bias current of the
core flows through these feeders, and any resistance in a source's path
degenerates that device's gm, so they are wide. INP and INN run down
thin outer channels from the top edge to Md.

VINT, VSS and VCM run down the axis on lanes of TopMetal2: VCM on the
axis, a VINT lane on each side of it and a VSS lane outside each VINT
lane. Each quad lies under a plate of Metal4 to TopMetal1 on its ties, and
each VSS bar, the header's VINT rail and the replica's VCM track climb
via stacks to their lanes. The VCM lane ends on the sense, and VG11 leaves
the sense on the axis lane below it for M11's gate track. VG3 runs from
the sense down a Metal3 line outside the p side's input line, and meets
the G track of each FDAI on Metal2, so that it passes the X channel once
at each FDAI and runs beside no X or Y net. Every port is labelled once,
on metal on the top edge and the outputs on the bottom edge, and VINT and
VCM on their lanes.

The matched parts, FDAI 1 and FDAI 2, Md, M11, the three quads and the
three clamps, stay cells of their own, each flat and labelled with the
block's nets in its own cell, so that the layout check finds them. The
sign-off reads net labels of the top cell alone, so those labels make no
pin. Everything else, the sense included, is flat in the top cell.

Coordinates are in nm, with the axis at x = 0 and the top edge at y = 0.
"""

from dataclasses import dataclass, field

import klayout.db as db

from arclad import InputError, tech
from arclad.block import fdai_layout, lpf5, sense_layout
from arclad.prim import caparray, header, pair, quad, row
from arclad.tech import nm

# ------------------------------------------------------------------------------
# Dimensions (nm)
# ------------------------------------------------------------------------------

GAP        = 4000
BAR        = 1500
TIE_BAR    = 1500
RAIL       = 6000
CHANNEL    = 6000
CHANNEL_IN = 4000
CHANNEL_UP = 3000
FEEDER     = row.TRACK
FEED       = 4000
NECK       = 1000
PORT_GAP   = 2000
EDGE       = 1000

# The sense: VDD comes down SUPPLY_OUT left of the header's rail and the
# resistors stand RESISTOR_GAP right of the header. VB leaves the replica at
# VB_X, clear of the VCM stack on the axis, and VG3 runs down GATE_OUT
# outside the p side's input line.
SUPPLY_OUT   = 1000
RESISTOR_GAP = 2000
VB_X         = -4000
GATE_OUT     = 3000

# Lanes of TopMetal2 as (net, left, right); the n-side lanes mirror them.
# Lanes wider than 2.5 um keep 5 um apart over their long parallel runs (TM2.bR).
SPINES = (("VCM", -1000, 1000), ("VINT", 6000, 12000), ("VSS", 17000, 23000))

# Via stacks from Metal1 up to TopMetal2: each cut with its size, its space
# in an array (Vn.b1 for the lower cuts) and its enclosure by the metal below and above.
LADDER = (tech.METAL1, tech.METAL2, tech.METAL3, tech.METAL4, tech.METAL5, tech.TOPMETAL1, tech.TOPMETAL2)
CUTS = (
    (tech.VIA1,    nm(tech.VIA1_SIZE),    nm(tech.VIAN_SPACE_ARRAY), 50,  50),
    (tech.VIA2,    nm(tech.VIAN_SIZE),    nm(tech.VIAN_SPACE_ARRAY), 50,  50),
    (tech.VIA3,    nm(tech.VIAN_SIZE),    nm(tech.VIAN_SPACE_ARRAY), 50,  50),
    (tech.VIA4,    nm(tech.VIAN_SIZE),    nm(tech.VIAN_SPACE_ARRAY), 50,  50),
    (tech.TOPVIA1, nm(tech.TOPVIA1_SIZE), nm(tech.TOPVIA1_SPACE), nm(tech.METAL5_ENCLOSE_TV1),
     nm(tech.TOPMETAL1_ENCLOSE_TV1)),
    (tech.TOPVIA2, nm(tech.TOPVIA2_SIZE), nm(tech.TOPVIA2_SPACE), nm(tech.TOPMETAL1_ENCLOSE_TV2),
     nm(tech.TOPMETAL2_ENCLOSE_TV2)),
)
M2, M3, M4, M5, TM1, TM2 = range(1, 7)
PAD = nm(tech.TOPMETAL2_WIDTH)


# ------------------------------------------------------------------------------
# Via arrays and stacks
# ------------------------------------------------------------------------------

def cuts(canvas, level, box):
    """An array of the cut above LADDER[level] filling box within both enclosures; its count."""
    layer, size, space, below, above = CUTS[level]
    count = row.via_array(canvas, layer, box, size, size + space, max(below, above))
    if not count:
        left, bottom, right, top = box
        raise InputError(f"no {layer} cut fits in {(right - left) / 1000:g} by {(top - bottom) / 1000:g} um")
    return count


def stack(canvas, box, low, high):
    """Plates of every metal from LADDER[low] to LADDER[high] on box, with full cut arrays between."""
    for level in range(low, high + 1):
        canvas.box(LADDER[level], *box)
    for level in range(low, high):
        cuts(canvas, level, box)


def centred_box(x, y, width, height):
    return (x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def lanes(net):
    """x extents of the TopMetal2 lanes of net, p side first."""
    found = [(left, right) for name, left, right in SPINES if name == net]
    left, right = found[0]
    if left < 0:
        return [(left, right)]
    return [(-right, -left), (left, right)]


# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------

@dataclass
class Part:
    """A part drawn in a cell of its own, with named places in its own frame."""

    cell: object
    places: dict = field(default_factory=dict)
    trans: db.Trans = field(default_factory=db.Trans)

    @property
    def box(self):
        return self.cell.bbox().transformed(self.trans)

    def y(self, name):
        return self.trans.trans(db.Point(0, self.places[name])).y

    def span(self, name):
        """A named (low y, high y) of the part in the block's frame."""
        low, high = self.places[name]
        ends = sorted((self.y_of(low), self.y_of(high)))
        return ends[0], ends[1]

    def y_of(self, value):
        return self.trans.trans(db.Point(0, value)).y


def centred(canvas, width):
    """Shift that centres a drawing of width drawn from x = 0."""
    return row.snap(-width // 2)


def insert(parent, cell, dx, dy=0):
    parent.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(dx, dy)))


# Header ------------------------------------------------------------------------

def header_part(layout, report, mirror):
    """MH with MB, MS, MP and MN, the VDD and VINT rails, the ports on Metal3 and the replica.

    Drawn with the tie down; the block turns it over. MB is the last
    finger of MH's row and shares its source diffusion with MH's last finger,
    so that its source is tapped at MH's source (design review, DR22). The
    row's dummy stands at MH's end, and the schematic says why MB's end has none.
    """
    canvas = row.Canvas("lpf5_header", layout)
    strips = row.Strips()
    mh = mirror.header

    # MH and MB, then MS and MP in the same well
    diffusions = ["VDD", "VDD"] + ["VINT" if finger % 2 == 0 else "VDD" for finger in range(mh.fingers)]
    main = row.Row(gates=["VDD"] + ["IBIAS"] * (mh.fingers + 1),
                   diffusions=diffusions + ["IBIAS"], bus="VDD",
                   finger_width=mh.finger_width, length=mh.length)
    main.x = centred(canvas, main.activ_width)
    switch = row.Row(gates=["SLEEPB"] * header.SWITCH.fingers,
                     diffusions=["VDD" if index % 2 == 0 else "IBIAS" for index in range(header.SWITCH.fingers + 1)],
                     bus="VDD", finger_width=header.SWITCH.finger_width, length=header.SWITCH.length,
                     x=main.well_right + row.WELL)
    pullup = row.Row(gates=["SLEEP"], diffusions=["VDD", "SLEEPB"], bus="VDD",
                     finger_width=header.PULLUP.finger_width, length=header.PULLUP.length,
                     x=switch.well_right + row.WELL)
    rows = [main, switch, pullup]
    for cell in rows:
        row.draw_row(canvas, cell, strips)
    tallest = max(cell.finger_width for cell in rows)
    well = (main.well_left, row.TIE_BOTTOM - row.WELL, pullup.well_right, tallest + row.WELL)
    canvas.box(tech.NWELL, *well)
    canvas.box(tech.METAL1, main.x, row.TIE_BOTTOM, pullup.x + pullup.activ_width, row.TIE_TOP)

    # MN in the substrate
    pulldown_left = well[2] + header.WELL_TO_NMOS
    pulldown_right = header.draw_pulldown(canvas, pulldown_left, strips, label=False)
    canvas.box(tech.THICKGATEOX, well[0], well[1], pulldown_right + header.THICKOX, well[3])

    # Thin tracks and the port lines
    first = tallest + row.TRACK_START
    ibias_x = pulldown_right + PORT_GAP
    sleep_x = ibias_x + PORT_GAP
    spans = {"IBIAS": (main.x, ibias_x + 2 * FEEDER),
             "SLEEPB": (switch.x, pulldown_right),
             "SLEEP": (pullup.x, sleep_x + 2 * FEEDER)}
    edge = row.TIE_BOTTOM - RAIL
    lines = {}
    for index, (net, (left, right)) in enumerate(spans.items()):
        y = first + index * row.TRACK_PITCH
        row.draw_tracks(canvas, strips, [net], y, left, right, labels=False)
        if net in ("IBIAS", "SLEEP"):
            x = ibias_x if net == "IBIAS" else sleep_x
            lines[net], lines[net + "_X"] = y, x
            canvas.box(tech.VIA2, *centred_box(x, y, row.VIA, row.VIA))
            canvas.box(tech.METAL3, x - FEEDER // 2, edge, x + FEEDER // 2, y + FEEDER // 2 + 50)
            canvas.label(tech.METAL3_TEXT, net, x, edge + FEEDER)

    # VINT rail over MH's drains
    rail = first + 3 * row.TRACK_PITCH - row.TRACK // 2
    left, right = main.x, main.x + main.activ_width
    # The replica's VINT track lies on the rail's upper edge, so the strips' vias keep below it.
    for x, start in strips.starts["VINT"]:
        half = row.STRIP // 2
        canvas.box(tech.METAL1, x - half, start, x + half, rail + RAIL - 2 * row.TRACK + 50)
        via_column(canvas, x, rail + 100, rail + RAIL - 2 * row.TRACK)
    stack(canvas, (left, rail, right, rail + RAIL), M2, M3)

    # VDD rail under the tie, each source of MH and MB reached below it
    for index, net in enumerate(main.diffusions):
        if net == "VDD":
            x = main.diffusion_centre(index)
            canvas.box(tech.METAL1, x - row.STRIP // 2, edge + 50, x + row.STRIP // 2, row.TIE_BOTTOM)
            via_column(canvas, x, edge + 100, row.TIE_BOTTOM - 100)
    stack(canvas, (left, edge, right, row.TIE_BOTTOM), M2, M3)
    canvas.label(tech.METAL3_TEXT, "VDD", 0, edge + RAIL // 2)

    # Replica above the VINT rail, its VINT bus track on the rail
    replica, places = replica_part(layout, report)
    dy = rail + RAIL - places["VINT"] - row.TRACK // 2
    insert(canvas, replica, 0, dy)

    # MN's tap down to the replica's VSS bar on Metal4
    tap_x = row.snap((pulldown_left + pulldown_right) // 2)
    tap_y = (header.TAP_BOTTOM + header.TAP_TOP) // 2
    canvas.box(tech.VIA1, *centred_box(tap_x, tap_y, row.VIA, row.VIA))
    for layer in (tech.METAL2, tech.METAL3):
        canvas.box(layer, *centred_box(tap_x, tap_y, 600, 600))
    canvas.box(tech.VIA2, *centred_box(tap_x, tap_y, row.VIA, row.VIA))
    canvas.box(tech.VIA3, *centred_box(tap_x, tap_y, row.VIA, row.VIA))
    bar_low, bar_high = places["BAR"]
    bar_y = dy + (bar_low + bar_high) // 2
    vss_right = lanes("VSS")[1][1]
    canvas.box(tech.METAL4, tap_x - 300, tap_y - 300, tap_x + 300, bar_y + 300)
    canvas.box(tech.METAL4, vss_right - 300, bar_y - 300, tap_x + 300, bar_y + 300)

    places = {"VDD_RAIL": (edge, row.TIE_BOTTOM), "VINT_RAIL": (rail, rail + RAIL), "RAIL_X": (left, right),
              "VSS_BAR": (dy + bar_low, dy + bar_high), "VCM": dy + places["VCM"], "VB": dy + places["VB"],
              "MH_HALF": main.activ_width // 2, **lines}
    return Part(canvas.cell, places)


def via_column(canvas, x, low, high):
    """Via1 up a strip at x from low to high, at the least space of a single column."""
    pitch = row.VIA + nm(tech.VIA1_SPACE)
    for y in row.spread(low, high, row.VIA, pitch):
        canvas.box(tech.VIA1, x - row.VIA // 2, y, x + row.VIA // 2, y + row.VIA)


def replica_part(layout, report):
    """MR1, MR2 and MR3, each in its own well, with their tracks; places in the cell's frame."""
    canvas = row.Canvas("lpf5_replica", layout)
    strips = row.Strips()
    rows, x = [], 0
    count = lpf5.REPLICA_DUMMIES
    for device, sizes in lpf5.replica_sizes(report):
        fingers = [device.drain if index % 2 == 0 else device.source for index in range(sizes.fingers)]
        cell = row.Row(gates=[device.source] * count + [device.gate] * sizes.fingers + [device.source] * count,
                       diffusions=[device.source] * (count + 1) + fingers + [device.source] * count,
                       bus=device.source, finger_width=sizes.finger_width, length=sizes.length, x=x)
        row.draw_row(canvas, cell, strips)
        rows.append(cell)
        x = cell.well_right + row.WELL_GAP + row.WELL
    width = rows[-1].x + rows[-1].activ_width
    shift = centred(canvas, width)
    tallest = max(cell.finger_width for cell in rows)
    first = tallest + row.TRACK_START
    order = ["NR", "VCM", "VB", "VSS"]
    diodes(canvas, rows, strips, {net: first + index * row.TRACK_PITCH for index, net in enumerate(order)})

    # Tracks above and bus tracks below, joined for NR and VCM at the ends
    left, right = -1000, width + 1000
    above = row.draw_tracks(canvas, strips, order, first, left, right, labels=False)
    below = row.draw_bus_tracks(canvas, rows, ["NR", "VCM", "VINT"], left, right, labels=False)
    for net, x in (("NR", left + FEEDER), ("VCM", right - FEEDER)):
        for y in (above[net], below[net]):
            canvas.box(tech.VIA2, *centred_box(x, y, row.VIA, row.VIA))
        canvas.box(tech.METAL3, x - FEEDER // 2, below[net] - FEEDER // 2 - 50,
                   x + FEEDER // 2, above[net] + FEEDER // 2 + 50)

    # VSS bar out to the VSS lanes
    reach = lanes("VSS")[1][1] + 1000
    bar = above["VSS"] - row.TRACK // 2
    canvas.box(tech.METAL2, -reach - shift, bar, reach - shift, bar + BAR)

    moved = row.Canvas("lpf5_replica_placed", layout)
    insert(moved, canvas.cell, shift)
    return moved.cell, {"VINT": below["VINT"], "VCM": above["VCM"], "VB": above["VB"], "BAR": (bar, bar + BAR)}


def diodes(canvas, rows, strips, tracks):
    """Each gate of a diode row joined on Metal1 to the drain beside it at its track.

    A gate and its drain lie less than a Via1 pitch apart at 0.4 um, so
    only the drains take a via to the track.
    """
    half = row.STRIP // 2
    for cell in rows:
        net = cell.gates[len(cell.gates) // 2]
        if net not in cell.diffusions:
            continue
        gates = {row.snap(cell.gate_x(index) + cell.length // 2)
                 for index, gate in enumerate(cell.gates) if gate == net}
        drains = [cell.diffusion_centre(index) for index, diffusion in enumerate(cell.diffusions)
                  if diffusion == net]
        y = tracks[net]
        kept = []
        for x, start in strips.starts[net]:
            if x not in gates:
                kept.append((x, start))
                continue
            drain = min(drains, key=lambda centre: abs(centre - x))
            canvas.box(tech.METAL1, x - half, start, x + half, y + half)
            canvas.box(tech.METAL1, min(x, drain) - half, y - half, max(x, drain) + half, y + half)
        strips.starts[net] = kept


# Pairs, quads and arrays ------------------------------------------------------

def pair_part(layout, report, name):
    """Md or M11 with its twin, centred; places: the track of each net and the VSS bar."""
    plan = lpf5.pair_plan(report, name)
    nets = lpf5.pair_nets(name)
    canvas = row.Canvas(f"lpf5_{name}_drawn", layout)
    gates = [nets["GA"]] if nets["GA"] == nets["GB"] else [nets["GA"], nets["GB"]]
    rows, tracks = pair.draw(canvas, plan, nets, gates + ["VSS"], bus_width=fdai_layout.BUS_TRACK)
    width = rows[-1].x + rows[-1].activ_width
    bar = tracks["VSS"] - row.TRACK // 2
    canvas.box(tech.METAL2, 0, bar, width, bar + BAR)

    # Metal3 over the source tracks, as the FDAI has it
    half = fdai_layout.BUS_TRACK // 2
    for net in (nets["SA"], nets["SB"]):
        y = tracks[net]
        canvas.box(tech.METAL3, 0, y - half, width, y + half)
        cuts(canvas, M2, (fdai_layout.OVERLAY_PITCH, y - half, width - fdai_layout.OVERLAY_PITCH, y + half))

    shift = centred(canvas, width)
    placed = row.Canvas(f"lpf5_{name}", layout)
    insert(placed, canvas.cell, shift)
    placed.cell.flatten(True)
    places = {net: y for net, y in tracks.items()}
    places.update({"BAR": (bar, bar + BAR), "LEFT": shift, "RIGHT": shift + width})
    return Part(placed.cell, places)


def clamp_part(layout, name):
    """A port's clamp, centred; places: the upper and lower track of each half, and the ends.

    Each device's gate and drain join on an upper track and its source on a
    lower one, so each net has a track above the row and one below it,
    which the channel joins.
    """
    plan = lpf5.clamp_plan()
    nets = lpf5.clamp_nets(name)
    positive, negative = lpf5.CLAMPS[name]
    canvas = row.Canvas(f"lpf5_{name}_drawn", layout)
    rows, strips = pair.draw_rows(canvas, plan, nets)
    width = rows[-1].x + rows[-1].activ_width
    upper = row.draw_tracks(canvas, strips, [negative, positive], plan.sizes.finger_width + row.TRACK_START,
                            0, width)
    lower = row.draw_bus_tracks(canvas, rows, [nets["SA"], nets["SB"]], 0, width)

    shift = centred(canvas, width)
    placed = row.Canvas(f"lpf5_{name}", layout)
    insert(placed, canvas.cell, shift)
    placed.cell.flatten(True)
    places = {"P_UPPER": upper[positive], "N_UPPER": upper[negative], "P_LOWER": lower[positive],
              "N_LOWER": lower[negative], "LEFT": shift, "RIGHT": shift + width}
    return Part(placed.cell, places)


def quad_part(layout, report, name):
    """M1, M5 or M9 as a quad under its VINT plate, centred; places: the lower P and N tracks."""
    plan = lpf5.quad_plan(report, name)
    canvas = row.Canvas(f"lpf5_{name}_drawn", layout)
    drawn = quad.draw(canvas, plan)
    width, turn = drawn.width, 2 * drawn.centre_y

    # Ties to Metal2 and Metal3 bars, and the plate from Metal4 to TopMetal1
    pitch = row.VIA + nm(tech.VIA1_SPACE)
    tie_y = (row.TIE_BOTTOM + row.TIE_TOP) // 2
    bars = [(0, row.TIE_BOTTOM - TIE_BAR, width, row.TIE_TOP),
            (0, turn - row.TIE_TOP, width, turn - row.TIE_BOTTOM + TIE_BAR)]
    for y in (tie_y, turn - tie_y):
        for x in row.spread(100, width - 100, row.VIA, pitch):
            canvas.box(tech.VIA1, x, y - row.VIA // 2, x + row.VIA, y + row.VIA // 2)
    for box in bars:
        canvas.box(tech.METAL2, *box)
        canvas.box(tech.METAL3, *box)
        cuts(canvas, M2, box)
        cuts(canvas, M3, box)
    plate = (0, bars[0][1], width, bars[1][3])
    stack(canvas, plate, M4, M5)

    # Each track carries a drain and the other device's gate, so Metal3 over
    # it, under the plate, halves its resistance.
    half = row.TRACK // 2
    lower = sorted(drawn.tracks.values())
    for y in lower + [turn - y for y in lower]:
        canvas.box(tech.METAL3, 0, y - half, width, y + half)
        cuts(canvas, M2, (fdai_layout.OVERLAY_PITCH // 2, y - half, width - fdai_layout.OVERLAY_PITCH // 2, y + half))

    # TopMetal1 reaches out under both VINT lanes.
    reach = lanes("VINT")[1][1]
    shift = centred(canvas, width)
    over = (min(0, -reach - shift), plate[1], max(width, reach - shift), plate[3])
    canvas.box(tech.TOPMETAL1, *over)
    cuts(canvas, M5, plate)

    # Reach of the lower tracks; crossed straps run each track on to the other kind's strap
    outer = quad.OUTER_X - quad.TRACK_END
    n_right = width - (quad.OUTER_X if plan.crossed else quad.INNER_X) + quad.TRACK_END

    # Labels of the block's nets, for the layout check
    middle = row.snap(width // 2)
    for port, net in zip(("P", "N"), lpf5.QUADS[name]):
        canvas.label(tech.METAL2_TEXT, net, middle, drawn.tracks[port])
    canvas.label(tech.METAL2_TEXT, "VINT", middle, bars[0][1] + TIE_BAR // 2)

    placed = row.Canvas(f"lpf5_{name}", layout)
    insert(placed, canvas.cell, shift)
    placed.cell.flatten(True)
    places = {"P": drawn.tracks["P"], "N": drawn.tracks["N"], "P_LEFT": shift + outer, "N_RIGHT": shift + n_right,
              "PLATE": (plate[1], plate[3]), "PLATE_X": (shift + over[0], shift + over[2]), "WIDTH": width}
    return Part(placed.cell, places)


def array_part(layout, name, array):
    """The differential array of a capacitor, centred; places: the first channel's buses."""
    unit = caparray.Unit(array.plan.width, array.plan.length, slots=True)
    shapes, _ = caparray.differential(array.plan, unit)
    box = db.Box()
    for _, corners in shapes:
        box += db.Box(*corners)
    shift = row.snap(-(box.left + box.right) // 2)
    canvas = row.Canvas(f"lpf5_{name}", layout)
    for layer, (x1, y1, x2, y2) in shapes:
        canvas.box(layer, x1 + shift, y1, x2 + shift, y2)
    bus = caparray.Channel(unit).bus
    return Part(canvas.cell, {"BUS": (bus, bus + caparray.BUS), "LEFT": box.left + shift,
                              "RIGHT": box.right + shift})


def fdai_part(layout, report, index):
    """FDAI INDEX in a cell of its own, labelled with the block's nets there."""
    nets = lpf5.FDAI_NETS[index]
    canvas, places = fdai_layout.layout(f"lpf5_fdai{index}", report, index, names=nets, layout=layout)
    tracks = {nets[net]: value for net, value in places.tracks.items()}
    found = {net: y for net, (y, _, _) in tracks.items()}
    found["BAR"] = places.bar[:2]
    found["G"], found["G_LEFT"] = places.gate[0], places.gate[1]
    return Part(canvas.cell, found), tracks


# Sense -------------------------------------------------------------------------

def sense_part(block, top, outer):
    """The sense's resistors right of the header and its band below it, wired to the block's nets; the Band.

    VDD comes down from the left end of the header's VDD rail, IBIAS and
    SLEEP down their port lines and VB down from the replica's track, each
    on Metal3 to the channel. VSS, VINT and VCM drop from their lanes and
    VG11 rises to its lane on the axis.
    """
    canvas = block.canvas
    rail_left = top.places["RAIL_X"][0]
    supply_x = rail_left - SUPPLY_OUT

    # Resistors beside the header, below the top edge
    resistors = sense_layout.resistor_group(block.layout)
    box = resistors.cell.bbox()
    trans = db.Trans(top.box.right + RESISTOR_GAP - box.left, -EDGE - box.top)
    canvas.cell.insert(db.CellInstArray(resistors.cell.cell_index(), trans))

    ports = {net: (top.places[net + "_X"], top.y(net)) for net in ("IBIAS", "SLEEP")}
    ports["VB"] = (VB_X, top.y("VB"))
    outer_nets = [sense_layout.Outer("VDD", supply_x, "up"),
                  sense_layout.Outer("INP", -outer, "through"), sense_layout.Outer("INN", outer, "through"),
                  sense_layout.Outer("VG3", -outer - GATE_OUT, "down"),
                  sense_layout.Outer("VCM", 0, "stack"), sense_layout.Outer("VG11", 0, "stack")]
    outer_nets += [sense_layout.Outer(net, x, "up") for net, (x, _) in ports.items()]
    for net in ("VINT", "VSS"):
        outer_nets += [sense_layout.Outer(net, (left + right) // 2, "stack") for left, right in lanes(net)]
    band = sense_layout.draw_band(canvas, block.cursor, (resistors, trans), outer_nets)

    # Metal3 lines down to the channel
    rail = top.span("VDD_RAIL")
    block.box(tech.METAL3, supply_x - FEEDER // 2, rail[0], rail_left + FEEDER, rail[1])
    ports["VDD"] = (supply_x, rail[0])
    canvas.box(tech.VIA2, *centred_box(VB_X, top.y("VB"), row.VIA, row.VIA))
    for net, (x, y) in ports.items():
        block.box(tech.METAL3, x - FEEDER // 2, y + sense_layout.VIA_END, x + FEEDER // 2,
                  band.lines[net] - sense_layout.VIA_END)

    block.cursor = band.box.bottom - GAP
    return band


def draw_gate_line(block, band, outer, fdai1, fdai2):
    """VG3 from the channel down a Metal3 line outside the p side to the G track of each FDAI."""
    x = -outer - GATE_OUT
    gates = [part.y("G") for part in (fdai1, fdai2)]
    block.box(tech.METAL3, x - FEEDER // 2, band.lines["VG3"] + sense_layout.VIA_END, x + FEEDER // 2,
              min(gates) - sense_layout.VIA_END)
    for part, y in zip((fdai1, fdai2), gates):
        block.box(tech.VIA2, *centred_box(x, y, row.VIA, row.VIA))
        block.box(tech.METAL2, x - FEEDER // 2, y - FEEDER // 2, part.places["G_LEFT"] + FEEDER, y + FEEDER // 2)


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

class Block:
    """The parts placed down the axis and the wiring between them."""

    def __init__(self, name):
        self.canvas = row.Canvas(name)
        self.layout = self.canvas.layout
        self.cursor = 0

    def place(self, part, mirrored=False):
        """Part below the last one, GAP apart; the header turned over about the x axis."""
        turn = db.Trans(db.Trans.M0, 0, 0) if mirrored else db.Trans()
        box = part.cell.bbox().transformed(turn)
        part.trans = db.Trans(0, self.cursor - box.top) * turn
        self.canvas.cell.insert(db.CellInstArray(part.cell.cell_index(), part.trans))
        self.cursor = part.box.bottom - GAP
        return part

    def box(self, layer, left, bottom, right, top):
        self.canvas.box(layer, min(left, right), min(bottom, top), max(left, right), max(bottom, top))


def layout(name, report, mirror, arrays):
    """The block NAME from REPORT, its Mirror and capacitor arrays; returns the canvas."""
    block = Block(name)
    drawing = block.layout

    # Parts, and the channels beside the widest of them
    named = {array.name: array for array in arrays}
    fdai1, tracks1 = fdai_part(drawing, report, 1)
    fdai2, tracks2 = fdai_part(drawing, report, 2)
    parts = {"header": header_part(drawing, report, mirror), "Md": pair_part(drawing, report, "Md"),
             "M1": quad_part(drawing, report, "M1"), "MCA": clamp_part(drawing, "MCA"),
             "C1": array_part(drawing, "C1", named["C1"]), "FDAI 1": fdai1, "M5": quad_part(drawing, report, "M5"),
             "MCB": clamp_part(drawing, "MCB"), "C3": array_part(drawing, "C3", named["C3"]), "FDAI 2": fdai2,
             "M9": quad_part(drawing, report, "M9"), "MCC": clamp_part(drawing, "MCC"),
             "M11": pair_part(drawing, report, "M11"), "C5": array_part(drawing, "C5", named["C5"])}
    half = max(max(-part.box.left, part.box.right) for part in parts.values())
    inner = row.snap_up(half + CHANNEL_IN + CHANNEL // 2)
    outer = inner + CHANNEL // 2 + CHANNEL_UP

    # Parts down the axis, the sense below the header
    top = block.place(parts["header"], mirrored=True)
    band = sense_part(block, top, outer)
    md, m1, mca, c1 = (block.place(parts[name]) for name in ("Md", "M1", "MCA", "C1"))
    block.place(fdai1)
    m5, mcb, c3 = (block.place(parts[name]) for name in ("M5", "MCB", "C3"))
    block.place(fdai2)
    m9, mcc, m11, c5 = (block.place(parts[name]) for name in ("M9", "MCC", "M11", "C5"))
    bottom = block.cursor + GAP
    x_of = {"P": -inner, "N": inner}
    wires = []

    # The quads' tracks carry both a drain and the other device's gate, so a
    # resistance there raises the negative Gm, and they are fed as sources are.
    def feed(side, net, x_from, y, kind="thin", width=fdai_layout.BUS_TRACK):
        wires.append((side, net, x_from, y, kind, width))

    # The clamps carry no current at the operating point, so their feeders are thin.
    for name, clamp in (("MCA", mca), ("MCB", mcb), ("MCC", mcc)):
        for side, end, net in zip("PN", ("LEFT", "RIGHT"), lpf5.CLAMPS[name]):
            for track in ("UPPER", "LOWER"):
                feed(side, net, clamp.places[end], clamp.y(f"{side}_{track}"))

    # Row 2
    feed("P", "XAP", md.places["LEFT"], md.y("XAP"), "source")
    feed("N", "XAN", md.places["RIGHT"], md.y("XAN"), "source")
    feed("P", "XAP", m1.places["P_LEFT"], m1.y("P"), "source", row.TRACK)
    feed("N", "XAN", m1.places["N_RIGHT"], m1.y("N"), "source", row.TRACK)
    bus = c1.span("BUS")
    feed("P", "XAP", c1.places["LEFT"], (bus[0] + bus[1]) // 2, "top")
    feed("N", "XAN", c1.places["RIGHT"], (bus[0] + bus[1]) // 2, "bottom")

    # FDAI 1, row 4, FDAI 2
    for part, tracks in ((fdai1, tracks1), (fdai2, tracks2)):
        for net, (y, left, right) in tracks.items():
            side = "P" if net.endswith("P") else "N"
            feed(side, net, left if side == "P" else right, part.y_of(y), "source")
    feed("P", "XBP", m5.places["P_LEFT"], m5.y("P"), "source", row.TRACK)
    feed("N", "XBN", m5.places["N_RIGHT"], m5.y("N"), "source", row.TRACK)
    bus = c3.span("BUS")
    feed("P", "XBP", c3.places["LEFT"], (bus[0] + bus[1]) // 2, "top")
    feed("N", "XBN", c3.places["RIGHT"], (bus[0] + bus[1]) // 2, "bottom")

    # Row 6
    feed("P", "OUTP", m9.places["P_LEFT"], m9.y("P"), "source", row.TRACK)
    feed("N", "OUTN", m9.places["N_RIGHT"], m9.y("N"), "source", row.TRACK)
    feed("P", "OUTP", m11.places["LEFT"], m11.y("OUTP"), "source")
    feed("N", "OUTN", m11.places["RIGHT"], m11.y("OUTN"), "source")
    bus = c5.span("BUS")
    feed("P", "OUTP", c5.places["LEFT"], (bus[0] + bus[1]) // 2, "top")
    feed("N", "OUTN", c5.places["RIGHT"], (bus[0] + bus[1]) // 2, "bottom")

    draw_channels(block, wires, x_of, bottom)

    # Inputs down the outer channels
    for side, net in (("P", "INP"), ("N", "INN")):
        x = -outer if side == "P" else outer
        y = md.y(net)
        end = md.places["LEFT"] if side == "P" else md.places["RIGHT"]
        block.box(tech.METAL2, x + (FEEDER if side == "N" else -FEEDER), y - FEEDER // 2, end, y + FEEDER // 2)
        block.box(tech.VIA2, *centred_box(x, y, row.VIA, row.VIA))
        block.box(tech.METAL3, x - FEEDER, y - FEEDER // 2 - 50, x + FEEDER, -EDGE)
        block.canvas.label(tech.METAL3_TEXT, net, x, -EDGE - FEEDER)

    draw_spines(block, top, md, m1, m5, m9, m11, fdai1, fdai2, bottom, band)
    draw_gate_line(block, band, outer, fdai1, fdai2)

    # Extents for the datasheet and the hand checks, kept before the parts are flattened
    block.canvas.parts = {name: part.box for name, part in parts.items()}
    block.canvas.parts.update({f"sense {name}": box for name, box in band.boxes.items()})
    block.canvas.parts["sense"] = band.box
    block.canvas.spans = {"VINT rail": top.span("VINT_RAIL"), "M1": m1.span("PLATE"), "M5": m5.span("PLATE"),
                          "M9": m9.span("PLATE"), "M9 width": m9.places["WIDTH"], "MH half": top.places["MH_HALF"]}
    matched = (md, m1, mca, fdai1, m5, mcb, fdai2, m9, mcc, m11)
    flatten_except(block.canvas, {part.cell.cell_index() for part in matched})
    return block.canvas


def flatten_except(canvas, kept):
    """Every instance of the top cell flattened into it but those of the kept cells, and the cells left unused dropped."""
    for instance in list(canvas.cell.each_inst()):
        if instance.cell_index not in kept:
            instance.flatten()
    for cell in list(canvas.layout.top_cells()):
        if cell.cell_index() != canvas.cell.cell_index():
            canvas.layout.prune_cell(cell.cell_index(), -1)


def draw_channels(block, wires, x_of, bottom):
    """Feeders to the channels, and each channel net from its highest feeder to its lowest.

    A channel is Metal4 and Metal5 in parallel. A source feeder leaves its
    track at the track's width, widens one NECK beyond the part, and runs
    on Metal2 and Metal4 in parallel from a Metal3 pad to the channel. A
    thin feeder is one Metal2 track, an array's P bus runs on TopMetal1 and
    its N bus on Metal5.
    """
    canvas = block.canvas
    extents = {}
    for side, net, x_from, y, kind, width in wires:
        sign = -1 if side == "P" else 1
        x = x_of[side]
        near = x - sign * CHANNEL // 2
        if kind == "source":
            neck = x_from + sign * NECK
            pad = neck + sign * PAD
            wide = fdai_layout.BUS_TRACK
            block.box(tech.METAL2, x_from - sign * NECK, y - width // 2, neck, y + width // 2)
            block.box(tech.METAL2, neck, y - wide // 2, x + sign * CHANNEL // 2, y + wide // 2)
            block.box(tech.METAL4, neck, y - FEED // 2, x + sign * CHANNEL // 2, y + FEED // 2)
            for low, high in ((neck, pad), (near, x + sign * CHANNEL // 2)):
                box = (min(low, high), y - wide // 2, max(low, high), y + wide // 2)
                canvas.box(tech.METAL3, *box)
                cuts(canvas, M2, box)
                cuts(canvas, M3, box)
        elif kind == "thin":
            block.box(tech.METAL2, x_from, y - FEEDER // 2, x + sign * CHANNEL // 2, y + FEEDER // 2)
            box = (min(near, x + sign * CHANNEL // 2), y - FEED // 2, max(near, x + sign * CHANNEL // 2),
                   y + FEED // 2)
            canvas.box(tech.METAL3, *box)
            canvas.box(tech.VIA2, *centred_box(x, y, row.VIA, row.VIA))
            cuts(canvas, M3, box)
        else:
            layer = tech.TOPMETAL1 if kind == "top" else tech.METAL5
            block.box(layer, x_from, y - caparray.BUS // 2, x + sign * CHANNEL // 2, y + caparray.BUS // 2)
            if kind == "top":
                box = (min(near, x + sign * CHANNEL // 2), y - caparray.BUS // 2,
                       max(near, x + sign * CHANNEL // 2), y + caparray.BUS // 2)
                cuts(canvas, M5, box)
        low, high = extents.get(net, (y, y))
        extents[net] = (min(low, y), max(high, y))

    # Channels, joined Metal4 to Metal5 along their length
    for net, (low, high) in extents.items():
        side = "P" if net.endswith("P") else "N"
        x = x_of[side]
        if net.startswith("OUT"):
            low = bottom + EDGE
            canvas.label(tech.METAL4_TEXT, net, x, low + FEEDER)
        box = (x - CHANNEL // 2, low - FEED // 2, x + CHANNEL // 2, high + FEED // 2)
        canvas.box(tech.METAL4, *box)
        canvas.box(tech.METAL5, *box)
        cuts(canvas, M4, box)


def draw_spines(block, top, md, m1, m5, m9, m11, fdai1, fdai2, bottom, band):
    """The TopMetal2 lanes and the stacks that join each part to them."""
    canvas = block.canvas

    # VINT: the header's rail and each quad's plate
    rail = top.span("VINT_RAIL")
    lowest = m9.span("PLATE")[0]
    for left, right in lanes("VINT"):
        stack(canvas, (left, rail[0], right, rail[1]), M3, TM2)
        block.box(tech.TOPMETAL2, left, rail[0], right, lowest)
        for quad_part_ in (m1, m5, m9):
            low, high = quad_part_.span("PLATE")
            plate_left, plate_right = quad_part_.places["PLATE_X"]
            box = (max(left, plate_left), low, min(right, plate_right), high)
            cuts(canvas, TM1, box)
    canvas.label(tech.TOPMETAL2_TEXT, "VINT", (lanes("VINT")[0][0] + lanes("VINT")[0][1]) // 2,
                 (rail[0] + lowest) // 2)

    # VSS: every bar, from the top edge down to the lowest bar
    # Each FDAI's bar has its Metal3 and Via2 already, so its stacks start on Metal3.
    bars = [(top.span("VSS_BAR"), M2), (md.span("BAR"), M2), (fdai1.span("BAR"), M3), (fdai2.span("BAR"), M3),
            (m11.span("BAR"), M2)]
    lowest = min(low for (low, _), _ in bars)
    for left, right in lanes("VSS"):
        for (low, high), first in bars:
            stack(canvas, (left, low, right, high), first, TM1)
            tm1 = centred_box((left + right) // 2, (low + high) // 2, right - left, max(high - low, PAD))
            canvas.box(tech.TOPMETAL1, *tm1)
            cuts(canvas, TM1, tm1)
        block.box(tech.TOPMETAL2, left, -EDGE // 2, right, lowest - PAD)
    canvas.label(tech.TOPMETAL2_TEXT, "VSS", (lanes("VSS")[0][0] + lanes("VSS")[0][1]) // 2, -EDGE)

    # VCM from the top edge to the replica and the sense, VG11 from the sense to M11's gate track
    left, right = lanes("VCM")[0]
    ends = (top.y_of(top.places["VCM"]), m11.y("VG11"))
    for y in ends:
        canvas.box(tech.VIA2, *centred_box(0, y, row.VIA, row.VIA))
        stack(canvas, centred_box(0, y, PAD, PAD), M3, TM2)
    block.box(tech.TOPMETAL2, left, -EDGE // 2, right, band.lines["VCM"] - PAD // 2)
    block.box(tech.TOPMETAL2, left, band.lines["VG11"] + PAD // 2, right, ends[1] - PAD // 2)
    canvas.label(tech.TOPMETAL2_TEXT, "VCM", 0, -EDGE)

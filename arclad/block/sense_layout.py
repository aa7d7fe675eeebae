# ------------------------------------------------------------------------------
# sense_layout.py   the common-mode sense of the filter layout
# ------------------------------------------------------------------------------
"""Layout of the common-mode sense of lpf5, drawn in row 1 of the block.

The devices of arclad.size.sense stand in a band of two rows below the
header, with a routing channel between them. The upper row is turned over
about the x axis, so that the Metal2 tracks of both rows face the channel.
The rhigh resistors stand in one array of vertical bars right of the
header, and their heads reach Metal2 tracks above and below the bars.

Each matched pair of sense.PAIRS is drawn point-symmetric with its dummy
fingers at both ends of its row. A pair of devices of one finger each is
one row DA A S B DB, so its end dummies are off devices from each drain to
the row's bus, which dummies() lists with that drain. Every other pair is
common-centroid, ABBA, in one well where both devices share their source
and with a well for each run of one device where they do not.

The channel holds one Metal4 line for each net of the sense. Every pin of
a group reaches its net's line on a Metal3 stub, and the block brings its
own nets in on Metal3 lines that end on the channel or on stacks from its
TopMetal2 lanes. Stubs keep a whole STUB_PITCH apart wherever their spans
in y overlap, so that no two nets share a Metal3 column.

Coordinates are in nm. Each group is drawn in its own cell from x = 0 and
the band is drawn in the frame of the block that places it.
"""

from dataclasses import dataclass, field

import klayout.db as db

from arclad import InputError, tech
from arclad.prim import pair, res, row
from arclad.prim.sizes import check
from arclad.size import sense
from arclad.tech import nm

# ------------------------------------------------------------------------------
# Dimensions (nm)
# ------------------------------------------------------------------------------

GROUP_GAP   = 2000
TRACK_REACH = 1400
REACH_TOP   = 5500
STUB        = 300
STUB_PITCH  = 700
LINE        = 300
LINE_PITCH  = 700
CHANNEL_GAP = 1500
BAR_GAP     = 2000
TAP_GAP     = 1500
TAP_WIDTH   = row.TIE_HEIGHT

VIA       = nm(tech.VIAN_SIZE)
VIA_HALF  = VIA // 2
VIA_END   = VIA_HALF + 50
M5_PAD    = nm(tech.TOPVIA1_SIZE) + 2 * nm(tech.METAL5_ENCLOSE_TV1)
TM1_PAD   = nm(tech.TOPVIA2_SIZE) + 2 * nm(tech.TOPMETAL1_ENCLOSE_TV2)

# Channel lines from the top down. VCM drops from its lane and VG11 rises to
# its lane on the axis, so they lie at the two ends of the channel, more than
# a TopMetal2 space apart.
LINES = ("VCM", "VDD", "IBIAS", "SLEEP", "NB", "SB", "CT1", "CT2", "CG3", "CVB", "CMI", "CX1", "CX2", "VB", "VG3",
         "INP", "INN", "VINT", "VSS", "VG11")

# Rows of the band, left to right; the upper row is turned over. The
# resistors' stubs come down over the right end of the upper row, so the
# single devices stand there, and the amplifier's pairs stand in the lower row.
UPPER = (("ST1", "ST2"), ("STA", "STB"), ("SB4",), ("SCC",), ("SB2", "SB3"), ("SN1", "SN2"), ("SB1",), ("SO",),
         ("SSL",))
LOWER = (("SC1", "SC2"), ("SFA", "SFB"), ("SC3", "SC4"))

# Resistors of the array, left to right. The inputs' resistors stand in
# mirror images about their array's centre, each twin turned over in x.
DIVIDER = ("RA", "RB2", "RB1")
INPUTS  = ("RN1", "RC1", "RN3", "RN4", "RC2", "RN2")

DEVICES   = {device.name: device for device in sense.DEVICES}
RESISTORS = {item.name: item for item in sense.RESISTORS}


# ------------------------------------------------------------------------------
# Plans
# ------------------------------------------------------------------------------

def sizes_of(name):
    device = DEVICES[name]
    return check(device.model, f"{device.w:g}u", f"{device.l:g}u", device.nf)


def pair_plan(first, second):
    """A pair of devices of more than one finger: ABBA, a well for each source unless they share it."""
    wells = "shared" if DEVICES[first].source == DEVICES[second].source else "split"
    return pair.Plan(sizes_of(first), "ccent", sense.DUMMIES, wells)


def pair_nets(first, second):
    a, b = DEVICES[first], DEVICES[second]
    return {"DA": a.drain, "GA": a.gate, "DB": b.drain, "GB": b.gate, "S": a.source, "SA": a.source,
            "SB": b.source}


def dummies():
    """Dummy fingers of the sense's pairs as (name, net, sizes, fingers, drain or None)."""
    listed = []
    for first, second in sense.PAIRS:
        sizes = sizes_of(first)
        if sizes.fingers == 1:
            for device in (DEVICES[first], DEVICES[second]):
                listed.append((f"XDUMMY_{device.name}", device.bulk, sizes, 1, device.drain))
                if sense.DUMMIES > 1:
                    listed.append((f"XDUMMY_{device.name}_END", device.bulk, sizes, sense.DUMMIES - 1, None))
            continue
        nets = pair_nets(first, second)
        for port, count in pair.dummy_fingers(pair_plan(first, second)).items():
            listed.append((f"XDUMMY_{first}_{nets[port]}", nets[port], sizes, count, None))
    return listed


# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

@dataclass
class Pin:
    """Where a stub may leave Metal2 for the channel: the net, the centre line and the span of x."""

    net:  str
    y:    int
    low:  int
    high: int
    far:  bool = False


@dataclass
class Group:
    """Devices or resistors drawn in a cell of their own, with their pins in its frame."""

    cell: object
    pins: list = field(default_factory=list)


def tie_pin(canvas, cell):
    """The row's bus carried from its tie out past the row's right end on Metal2."""
    _, bottom, right, top = cell.tie
    y = (bottom + top) // 2
    canvas.box(tech.VIA1, right - 250 - row.VIA // 2, y - row.VIA // 2, right - 250 + row.VIA // 2,
               y + row.VIA // 2)
    canvas.box(tech.METAL2, right - 400, y - row.TRACK // 2, right + TRACK_REACH, y + row.TRACK // 2)
    return Pin(cell.bus, y, right + STUB, right + TRACK_REACH - STUB, far=True)


def track_pins(centres, left, right):
    return [Pin(net, y, left + STUB, right - STUB) for net, y in centres.items()]


def unique(nets, bus):
    return [net for net in dict.fromkeys(nets) if net != bus]


def single_group(layout, name):
    """One device of one finger or more in a row of its own, with no dummies."""
    device = DEVICES[name]
    sizes = sizes_of(name)
    bus = device.bulk
    diffusions = [device.source if index % 2 == 0 else device.drain for index in range(sizes.fingers + 1)]
    cell = row.Row(gates=[device.gate] * sizes.fingers, diffusions=diffusions, bus=bus,
                   finger_width=sizes.finger_width, length=sizes.length, device=sizes.device)
    return row_group(layout, name, cell, unique(diffusions[1::2] + [device.gate] + diffusions[::2], bus))


def twin_group(layout, first, second):
    """Two devices of one finger as one row DA A S B DB between their end dummies."""
    a, b = DEVICES[first], DEVICES[second]
    sizes = sizes_of(first)
    bus = a.bulk
    ends = sense.DUMMIES
    cell = row.Row(gates=[bus] * ends + [a.gate, b.gate] + [bus] * ends,
                   diffusions=[bus] * ends + [a.drain, a.source, b.drain] + [bus] * ends, bus=bus,
                   finger_width=sizes.finger_width, length=sizes.length, device=sizes.device)
    return row_group(layout, first, cell, unique([a.drain, a.gate, b.gate, b.drain], bus))


def row_group(layout, name, cell, tracks):
    canvas = row.Canvas(f"lpf5_sense_{name}", layout)
    strips = row.Strips()
    row.draw_row(canvas, cell, strips)
    left, right = cell.x - TRACK_REACH, cell.x + cell.activ_width + TRACK_REACH
    centres = row.draw_tracks(canvas, strips, tracks, cell.finger_width + row.TRACK_START, left, right,
                              labels=False)
    return Group(canvas.cell, track_pins(centres, left, right) + [tie_pin(canvas, cell)])


def pair_group(layout, first, second):
    """A pair of row.pair, its tracks run on beyond the rows, its sources brought out at the ends."""
    plan = pair_plan(first, second)
    nets = pair_nets(first, second)
    canvas = row.Canvas(f"lpf5_sense_{first}", layout)
    tracks = unique([nets["GA"], nets["DA"], nets["DB"], nets["GB"]], None)
    rows, centres = pair.draw(canvas, plan, nets, tracks, labels=False)
    left, right = rows[0].x, rows[-1].x + rows[-1].activ_width
    half = row.TRACK // 2
    pins = []
    for net in tracks:
        y = centres[net]
        canvas.box(tech.METAL2, left - TRACK_REACH, y - half, right + TRACK_REACH, y + half)
    pins += track_pins({net: centres[net] for net in tracks}, left - TRACK_REACH, right + TRACK_REACH)
    if plan.wells == "shared":
        pins.append(tie_pin(canvas, rows[-1]))
        return Group(canvas.cell, pins)

    # Sources of a split pair leave on their bus tracks, A at the left end and B at the right.
    for net, sign, end in ((nets["SA"], -1, left), (nets["SB"], 1, right)):
        y = centres[net]
        far = end + sign * TRACK_REACH
        canvas.box(tech.METAL2, min(end, far), y - half, max(end, far), y + half)
        low, high = sorted((end + sign * STUB, far - sign * STUB))
        pins.append(Pin(net, y, low, high, far=True))
    return Group(canvas.cell, pins)


def group(layout, names):
    if len(names) == 1:
        return single_group(layout, names[0])
    if sizes_of(names[0]).fingers == 1:
        return twin_group(layout, *names)
    return pair_group(layout, *names)


# ------------------------------------------------------------------------------
# Resistor array
# ------------------------------------------------------------------------------

def resistor_group(layout):
    """Every resistor of the sense as bars side by side, heads joined to Metal2 tracks above and below.

    The inputs' resistors, all of one length, stand at the least space. The
    divider and RA stand left of them, each BAR_GAP from the next, because
    bars of unequal length at the least space would leave the head of the
    shorter one under the other's silicide block. A p+ substrate tap stands
    left of them all on the VSS track above.
    """
    canvas = row.Canvas("lpf5_sense_resistors", layout)
    heads, x = [], 0
    for names in (DIVIDER, INPUTS):
        for index, name in enumerate(names):
            item = RESISTORS[name]
            plan = res.check(f"{item.w:g}u", f"{item.l:g}u", item.bars)
            drawn_cell = row.Canvas(f"lpf5_sense_{name}", layout)
            drawn = res.draw(drawn_cell, plan, {"PLUS": item.plus, "MINUS": item.minus, "VSS": "VSS"},
                             tap=False, labels=False)
            turned = names is INPUTS and index >= len(names) // 2
            trans = db.Trans(db.Trans.M90, x + plan.span, 0) if turned else db.Trans(x, 0)
            canvas.cell.insert(db.CellInstArray(drawn_cell.cell.cell_index(), trans))
            for net, box in drawn.ports.items():
                heads.append((net, box.transformed(trans), box.center().y > plan.length // 2))
            x += plan.span + (res.SPACE if names is INPUTS else BAR_GAP)
        x += BAR_GAP - res.SPACE
    right = x - BAR_GAP
    canvas.cell.flatten(True)

    # Tracks above the tallest bar and below the lowest head
    tallest = max(box.top for _, box, up in heads if up)
    lowest = min(box.bottom for _, box, up in heads if not up)
    nets = {True: [], False: []}
    for net, _, up in heads:
        if net not in nets[up]:
            nets[up].append(net)
    first = {True: tallest + 1000 + row.TRACK // 2, False: lowest - 1000 - row.TRACK // 2}
    tracks = {up: {net: first[up] + (1 if up else -1) * index * row.TRACK_PITCH
                   for index, net in enumerate(nets[up])} for up in (True, False)}

    # Tap for the bars' substrate, left of the array
    tap_left = -res.IMPLANT_SIDE - TAP_GAP - TAP_WIDTH
    tap = (tap_left, 0, tap_left + TAP_WIDTH, tallest)
    canvas.box(tech.ACTIV, *tap)
    canvas.box(tech.PSD, tap[0] - res.TAP_PSD, tap[1] - res.TAP_PSD, tap[2] + res.TAP_PSD, tap[3] + res.TAP_PSD)
    canvas.contact_column((tap[0] + tap[2]) // 2, row.CONT_ACTIV, tallest - row.CONT_ACTIV)
    heads.append(("VSS", db.Box(*tap), True))

    # Each head up or down on Metal1 to a via on its net's track
    spans = {}
    for net, box, up in heads:
        y = tracks[up][net]
        low, high = (box.bottom, y + VIA_END) if up else (y - VIA_END, box.top)
        canvas.box(tech.METAL1, box.left, low, box.right, high)
        x = box.center().x
        canvas.box(tech.VIA1, x - row.VIA // 2, y - row.VIA // 2, x + row.VIA // 2, y + row.VIA // 2)
        left, far = spans.get((up, net), (x, x))
        spans[(up, net)] = (min(left, x), max(far, x))

    # Tracks above run out past the right end, where their stubs go down beside the bars.
    pins = []
    half = row.TRACK // 2
    for (up, net), (low, high) in spans.items():
        y = tracks[up][net]
        if up:
            canvas.box(tech.METAL2, low - half, y - half, right + REACH_TOP, y + half)
            pins.append(Pin(net, y, right + STUB_PITCH, right + REACH_TOP - STUB, far=True))
        else:
            canvas.box(tech.METAL2, low - TRACK_REACH, y - half, high + TRACK_REACH, y + half)
            pins.append(Pin(net, y, low - TRACK_REACH + STUB, high + TRACK_REACH - STUB))
    return Group(canvas.cell, pins)


# ------------------------------------------------------------------------------
# Band and channel
# ------------------------------------------------------------------------------

@dataclass
class Outer:
    """A net brought to the channel by the block: a Metal3 line through x, or a stack up to TopMetal2.

    reach is "up" for a Metal3 line that comes down from above and ends on
    the channel, "down" for one that leaves it downwards, "through" for one
    that passes, and "stack" for a stack from the line to a lane.
    """

    net:   str
    x:     int
    reach: str


class Stubs:
    """Metal3 columns taken, as (x, low, high)."""

    def __init__(self):
        self.taken = []

    def free(self, x, low, high):
        return all(abs(x - other) >= STUB_PITCH or high + STUB_PITCH <= bottom or low - STUB_PITCH >= top
                   for other, bottom, top in self.taken)

    def take(self, x, low, high):
        self.taken.append((x, low, high))

    def place(self, pin, line_y):
        """The x nearest the middle of the pin's span whose column to line_y is free, or None."""
        low, high = sorted((pin.y, line_y))
        middle = row.snap((pin.low + pin.high) // 2)
        step = STUB_PITCH // 2
        for offset in range(0, pin.high - pin.low + step, step):
            for x in (middle - offset, middle + offset):
                if pin.low <= x <= pin.high and self.free(x, low, high):
                    self.take(x, low, high)
                    return x
        return None


@dataclass
class Band:
    """Where the band lies in the block: its box, the line of each net and the groups' boxes."""

    box:    db.Box
    lines:  dict
    boxes:  dict


def moved(pin, trans):
    """The pin in the frame that trans takes its group to."""
    low, high = trans.trans(db.Point(pin.low, pin.y)), trans.trans(db.Point(pin.high, pin.y))
    return Pin(pin.net, low.y, min(low.x, high.x), max(low.x, high.x), pin.far)


def row_width(groups):
    return sum(item.cell.bbox().width() for _, item in groups) + GROUP_GAP * (len(groups) - 1)


def place_row(canvas, groups, left, top, turned):
    """Groups side by side from left with their tops at top; pins in the block's frame and the row's bottom."""
    pins, boxes, x, bottom = [], {}, left, top
    for name, item in groups:
        turn = db.Trans(db.Trans.M0, 0, 0) if turned else db.Trans()
        box = item.cell.bbox().transformed(turn)
        trans = db.Trans(x - box.left, top - box.top) * turn
        canvas.cell.insert(db.CellInstArray(item.cell.cell_index(), trans))
        placed = item.cell.bbox().transformed(trans)
        boxes[name] = placed
        pins += [moved(pin, trans) for pin in item.pins]
        x = placed.right + GROUP_GAP
        bottom = min(bottom, placed.bottom)
    return pins, boxes, bottom


def draw_band(canvas, top, resistors, outer):
    """The two rows, each centred on x = 0, the channel and the stubs below top; returns the Band.

    resistors is the resistor group placed by the block, as (Group, Trans),
    and outer the block's nets as Outer.
    """
    layout = canvas.layout
    upper = [(" ".join(names), group(layout, names)) for names in UPPER]
    lower = [(" ".join(names), group(layout, names)) for names in LOWER]

    upper_pins, boxes, upper_bottom = place_row(canvas, upper, row.snap(-row_width(upper) // 2), top, turned=True)
    first = upper_bottom - CHANNEL_GAP - LINE // 2
    lines = {net: first - index * LINE_PITCH for index, net in enumerate(LINES)}
    lower_top = lines[LINES[-1]] - LINE // 2 - CHANNEL_GAP
    lower_pins, lower_boxes, bottom = place_row(canvas, lower, row.snap(-row_width(lower) // 2), lower_top,
                                                turned=False)
    boxes.update(lower_boxes)

    item, trans = resistors
    resistor_pins = [moved(pin, trans) for pin in item.pins]
    boxes["resistors"] = item.cell.bbox().transformed(trans)

    # The block's Metal3 lines first, then the narrowest spans
    stubs = Stubs()
    high, low = max(box.top for box in boxes.values()), bottom
    ends = {}
    for item in outer:
        y = lines[item.net]
        ends.setdefault(item.net, []).append(item.x)
        if item.reach == "up":
            stubs.take(item.x, y, high + STUB_PITCH)
        elif item.reach == "down":
            stubs.take(item.x, low - STUB_PITCH, y)
        elif item.reach == "through":
            stubs.take(item.x, low - STUB_PITCH, high + STUB_PITCH)
        if item.reach == "stack":
            drop(canvas, item.x, y)
        else:
            via(canvas, tech.VIA3, item.x, y)

    pins = sorted(upper_pins + lower_pins + resistor_pins, key=lambda pin: (not pin.far, pin.high - pin.low))
    for pin in pins:
        y = lines[pin.net]
        x = stubs.place(pin, y)
        if x is None:
            raise InputError(f"no free Metal3 column for the stub of {pin.net} at y {pin.y / 1000:g} um")
        via(canvas, tech.VIA2, x, pin.y)
        via(canvas, tech.VIA3, x, y)
        canvas.box(tech.METAL3, x - STUB // 2, min(pin.y, y) - VIA_END, x + STUB // 2, max(pin.y, y) + VIA_END)
        ends.setdefault(pin.net, []).append(x)

    # Lines from their first to their last column
    for net, xs in ends.items():
        y = lines[net]
        canvas.box(tech.METAL4, min(xs) - VIA_END, y - LINE // 2, max(xs) + VIA_END, y + LINE // 2)

    box = db.Box()
    for placed in boxes.values():
        box += placed
    return Band(db.Box(box.left, bottom, box.right, box.top), lines, boxes)


def via(canvas, layer, x, y):
    canvas.box(layer, x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)


def drop(canvas, x, y):
    """From a Metal4 line at (x, y) up to TopMetal2 through pads of Metal5 and TopMetal1."""
    via(canvas, tech.VIA4, x, y)
    canvas.box(tech.METAL5, x - M5_PAD // 2, y - M5_PAD // 2, x + M5_PAD // 2, y + M5_PAD // 2)
    size = nm(tech.TOPVIA1_SIZE)
    canvas.box(tech.TOPVIA1, x - size // 2, y - size // 2, x + size // 2, y + size // 2)
    canvas.box(tech.TOPMETAL1, x - TM1_PAD // 2, y - TM1_PAD // 2, x + TM1_PAD // 2, y + TM1_PAD // 2)
    size = nm(tech.TOPVIA2_SIZE)
    canvas.box(tech.TOPVIA2, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

# ------------------------------------------------------------------------------
# caparray.py   arrays of cap_cmim units, single or differential
# ------------------------------------------------------------------------------
"""Array of equal MIM capacitor units of the kit's device cap_cmim.

Each unit is a MIM rectangle w wide (x) and l long (y) on a Metal5 bottom
plate that encloses it by MIM.c. A grid of Vmim squares inside the MIM
(MIM.d) joins it to a TopMetal1 top plate that encloses each via by TV1.d.
The plates are centred on the MIM.

The single array puts all units in parallel on a near-square grid. One
Metal5 sheet joins the bottom plates (MINUS), and TopMetal1 straps join
each top plate to its neighbours (PLUS).

The differential array is a checkerboard of an even number of rows and
columns. Unit A has its top plate on P and its bottom plate on N, unit B
the other way round, so that P and N each see the same number of top and
bottom plates. The rows go in pairs with a channel between them, where a
TopMetal1 bus of P runs over a Metal5 bus of N. Each unit of the lower row
sends its top plate up on a TopMetal1 strap (left) and its bottom plate up
on a Metal5 strap (right). The straps of A reach their buses directly. The
straps of B change layer on a TopVia1, N down to Metal5 and P up to
TopMetal1. The upper row is the lower row turned by 180 degrees about the
channel's centre, wiring included. With more than one pair, stacked spines
at both sides join the channels, the right one the left one turned. Every
pair is the same drawing, so the whole array is point-symmetric about its
centre, and so are the units of A and the units of B.

The wiring of P and N is not alike in one respect: the buses and spines of
N are on Metal5, nearer the substrate, and those of P on TopMetal1.

Coordinates are in nm, with the first unit's MIM at x = 0 and y = 0.
"""

import math
from dataclasses import dataclass

from arclad import InputError, tech
from arclad.prim import row
from arclad.prim.output import render
from arclad.prim.sizes import length_nm, on_grid, spice_length
from arclad.tech import nm

HELP  = "array of cap_cmim units, single or differential common-centroid"
UNITS = ("cap_cmim",)

# ------------------------------------------------------------------------------
# Derived dimensions (nm)
# ------------------------------------------------------------------------------

VIA           = nm(tech.VMIM_SIZE)
VIA_PITCH     = VIA + nm(tech.VMIM_SPACE)
VIA_INSET     = nm(tech.MIM_ENCLOSE_VIA)
TOP_OVER_VIA  = nm(tech.TOPMETAL1_ENCLOSE_TV1)
BOTTOM_MARGIN = nm(tech.METAL5_ENCLOSE_MIM)
MIM_GAP       = nm(tech.MIM_SPACE)
TOP_WIDTH     = nm(tech.TOPMETAL1_WIDTH)
TOP_GAP       = nm(tech.TOPMETAL1_SPACE)
TOP_MIM_GAP   = nm(tech.TOPMETAL1_SPACE_MIM)
TV1           = nm(tech.TOPVIA1_SIZE)
TV1_BOTTOM    = nm(tech.METAL5_ENCLOSE_TV1)
TV1_TOP       = nm(tech.TOPMETAL1_ENCLOSE_TV1)

# Metal5 of different nets keeps the M5.f space everywhere, which also
# covers M5.b and M5.e.
BOTTOM_GAP    = nm(tech.METAL5_SPACE_10UM)

STRAP = TOP_WIDTH
BUS   = TOP_WIDTH
SLOTS = 2 * STRAP + TOP_GAP


# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Plan:
    """Unit device and size (nm), unit count and arrangement."""

    unit: str
    cells: int
    diff: bool
    width: int
    length: int

    def __post_init__(self):
        if self.unit not in UNITS:
            raise InputError(f"unknown unit '{self.unit}'; known: {', '.join(UNITS)}")
        if self.cells < 1:
            raise InputError(f"cells {self.cells} is below 1")
        if self.diff and self.cells % 4:
            raise InputError(f"--diff needs cells a multiple of 4, so that A and B fill a checkerboard of even "
                             f"rows and columns point-symmetric about its centre; cells is {self.cells}")
        least = nm(tech.MIM_WIDTH)
        for what, size in (("w", self.width), ("l", self.length)):
            if size < least:
                raise InputError(f"{what} {size / 1000:g} um is below {least / 1000:g} um, "
                                 f"the least MIM width ({tech.MIM_WIDTH.name})")
        area = self.width * self.length / 1e6
        if area < tech.MIM_AREA_LEAST.value:
            raise InputError(f"unit area {area:g} um2 is below {tech.MIM_AREA_LEAST.value:g} um2, "
                             f"the least MIM area ({tech.MIM_AREA_LEAST.name})")
        if area > tech.MIM_AREA_MOST.value:
            raise InputError(f"unit area {area:g} um2 is above {tech.MIM_AREA_MOST.value:g} um2, "
                             f"the largest MIM area ({tech.MIM_AREA_MOST.name}); use more cells")

    @property
    def ports(self):
        return ["P", "N"] if self.diff else ["PLUS", "MINUS"]

    @property
    def grid(self):
        """Rows and columns."""
        if self.diff:
            quarter = self.cells // 4
            pairs = max(divisor for divisor in range(1, math.isqrt(quarter) + 1) if quarter % divisor == 0)
            return 2 * pairs, 2 * (quarter // pairs)
        columns = math.isqrt(self.cells - 1) + 1
        return -(-self.cells // columns), columns

    def kind(self, row_index, column):
        if not self.diff:
            return "A"
        return "A" if (row_index + column) % 2 == 0 else "B"

    def nets(self, kind):
        """Top and bottom plate nets of a unit of that kind."""
        if not self.diff:
            return "PLUS", "MINUS"
        return ("P", "N") if kind == "A" else ("N", "P")

    def places(self):
        """Row and column of each unit, row by row from the bottom left."""
        rows, columns = self.grid
        return [divmod(index, columns) for index in range(self.cells)]


def unit_capacitance(width, length):
    """Capacitance (F) of one cap_cmim unit of WIDTH by LENGTH nm at typical."""
    return (tech.CMIM_FARAD_PER_UM2 * width * length / 1e6
            + tech.CMIM_FARAD_PER_UM * 2 * (width + length) / 1e3)


# Largest side of a square unit for a given capacitance. Smaller units give a
# finer checkerboard and more wiring.
UNIT_MOST = 25_000


def differential_plan(capacitance, unit="cap_cmim"):
    """Differential array of equal square units that makes CAPACITANCE (F) between P and N.

    The count is the fewest multiple of 4 whose units are at most UNIT_MOST
    on a side and whose checkerboard is at most twice as wide as it is tall.
    The side is then solved for the capacitance and put on the grid.
    """
    if not math.isfinite(capacitance) or capacitance <= 0:
        raise InputError(f"capacitance {capacitance:g} F is not a positive number")
    grid = nm(tech.GRID)
    cells = 4 * max(1, math.ceil(capacitance / unit_capacitance(UNIT_MOST, UNIT_MOST) / 4))
    while True:
        rows, columns = Plan(unit, cells, True, UNIT_MOST, UNIT_MOST).grid
        if columns <= 2 * rows:
            break
        cells += 4
    area, edge = tech.CMIM_FARAD_PER_UM2 / 1e6, 4 * tech.CMIM_FARAD_PER_UM / 1e3
    side = (-edge + math.sqrt(edge ** 2 + 4 * area * capacitance / cells)) / (2 * area)
    side = grid * round(side / grid)
    return Plan(unit, cells, True, side, side)


def add_arguments(command):
    command.add_argument("--unit", required=True, help="unit device, cap_cmim")
    command.add_argument("--cells", required=True, type=int, help="number of units")
    command.add_argument("--diff", action="store_true",
                         help="differential P N array, A and B units placed common-centroid")
    command.add_argument("--w", default="10u", help="drawn MIM width of one unit, as 10u")
    command.add_argument("--l", default="10u", help="drawn MIM length of one unit, as 10u")


def build(name, arguments):
    width = on_grid(length_nm(arguments.w, "w"), "w")
    length = on_grid(length_nm(arguments.l, "l"), "l")
    plan = Plan(arguments.unit, arguments.cells, arguments.diff, width, length)
    return layout(name, plan), schematic(name, plan)


# ------------------------------------------------------------------------------
# Unit cell
# ------------------------------------------------------------------------------

def via_starts(size):
    """Lower edges of the most Vmim that fit in a MIM of that size, centred."""
    count = (size - 2 * VIA_INSET - VIA) // VIA_PITCH + 1
    span = count * VIA_PITCH - (VIA_PITCH - VIA)
    first = row.snap((size - span) // 2)
    return [first + index * VIA_PITCH for index in range(count)]


def spanning(*extents):
    """Least extent (low, high) that holds all the given ones."""
    return min(low for low, _ in extents), max(high for _, high in extents)


def centred(low, high, size, least):
    """An extent made symmetric about the MIM (0 to size) and at least least long."""
    low = min(low, size - high)
    short = least - (size - 2 * low)
    if short > 0:
        low -= row.snap_up((short + 1) // 2)
    return low, size - low


@dataclass(frozen=True)
class Unit:
    """One MIM unit with its plates; extents relative to the MIM's lower left corner."""

    width: int
    length: int
    slots: bool

    @property
    def vias(self):
        return via_starts(self.width), via_starts(self.length)

    @property
    def middle(self):
        return row.snap(self.width // 2), row.snap(self.length // 2)

    @property
    def slot_span(self):
        """Extent in x of the two straps of a differential unit."""
        return self.middle[0] - SLOTS // 2, self.middle[0] + SLOTS // 2

    @property
    def top(self):
        """Top plate extents (x low, x high, y low, y high); over both straps in a differential array."""
        xs, ys = self.vias
        x = (xs[0] - TOP_OVER_VIA, xs[-1] + VIA + TOP_OVER_VIA)
        if self.slots:
            x = spanning(x, self.slot_span)
        x = centred(*x, self.width, TOP_WIDTH)
        y = centred(ys[0] - TOP_OVER_VIA, ys[-1] + VIA + TOP_OVER_VIA, self.length, TOP_WIDTH)
        return (*x, *y)

    @property
    def bottom(self):
        """Bottom plate extents (x low, x high, y low, y high); under both straps in a differential array."""
        x = (-BOTTOM_MARGIN, self.width + BOTTOM_MARGIN)
        if self.slots:
            x = centred(*spanning(x, self.slot_span), self.width, 0)
        return (*x, -BOTTOM_MARGIN, self.length + BOTTOM_MARGIN)

    def pitch(self, axis, apart):
        """Least unit pitch along axis 0 (x) or 1 (y); apart: bottom plates of different nets."""
        size = (self.width, self.length)[axis]
        top = self.top[2 * axis:2 * axis + 2]
        bottom = self.bottom[2 * axis:2 * axis + 2]
        need = [size + MIM_GAP,
                top[1] - top[0] + TOP_GAP,
                top[1] + TOP_MIM_GAP]
        if apart:
            need.append(bottom[1] - bottom[0] + BOTTOM_GAP)
        return row.snap_up(max(need))

    def shapes(self):
        """(layer, box) of the unit's MIM, plates and vias."""
        xs, ys = self.vias
        top, bottom = self.top, self.bottom
        drawn = [(tech.MIM, (0, 0, self.width, self.length)),
                 (tech.METAL5, (bottom[0], bottom[2], bottom[1], bottom[3])),
                 (tech.TOPMETAL1, (top[0], top[2], top[1], top[3]))]
        drawn += [(tech.VMIM, (x, y, x + VIA, y + VIA)) for x in xs for y in ys]
        return drawn


# ------------------------------------------------------------------------------
# Shapes and their placement
# ------------------------------------------------------------------------------

def moved(shapes, dx, dy):
    return [(layer, (x1 + dx, y1 + dy, x2 + dx, y2 + dy)) for layer, (x1, y1, x2, y2) in shapes]


def turned(shapes, x_sum, y_sum):
    """Shapes turned by 180 degrees about (x_sum / 2, y_sum / 2)."""
    return [(layer, (x_sum - x2, y_sum - y2, x_sum - x1, y_sum - y1)) for layer, (x1, y1, x2, y2) in shapes]


def top_via(x_low, y_low):
    """A TopVia1 with the lower edge at y_low, centred in the strap from x_low."""
    x = x_low + (STRAP - TV1) // 2
    return (tech.TOPVIA1, (x, y_low, x + TV1, y_low + TV1))


# ------------------------------------------------------------------------------
# Differential array
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Channel:
    """Heights of the straps from a lower-row unit up to its channel's buses."""

    unit: Unit

    @property
    def down_via(self):
        """Lower edge of the TopVia1 where B's top plate strap goes down to Metal5."""
        return self.unit.bottom[3] + BOTTOM_GAP + TV1_BOTTOM

    @property
    def up_via(self):
        """Lower edge of the TopVia1 where B's bottom plate strap goes up to TopMetal1."""
        return self.unit.top[3] + TOP_GAP + TV1_TOP

    @property
    def bus(self):
        """Lower edge of the stacked buses."""
        return max(self.down_via + TV1 + TV1_TOP + TOP_GAP,
                   self.up_via + TV1 + TV1_BOTTOM + BOTTOM_GAP)

    def straps(self, kind, x):
        """Straps of a lower-row unit at x, up to the buses."""
        unit = self.unit
        left = x + unit.slot_span[0]
        middle_y = unit.middle[1]
        right = left + STRAP + TOP_GAP
        if kind == "A":
            return [(tech.TOPMETAL1, (left, middle_y, left + STRAP, self.bus)),
                    (tech.METAL5, (right, middle_y, right + STRAP, self.bus))]
        down, up = self.down_via, self.up_via
        return [(tech.TOPMETAL1, (left, middle_y, left + STRAP, down + TV1 + TV1_TOP)),
                top_via(left, down),
                (tech.METAL5, (left, down - TV1_BOTTOM, left + STRAP, self.bus)),
                (tech.METAL5, (right, middle_y, right + STRAP, up + TV1 + TV1_BOTTOM)),
                top_via(right, up),
                (tech.TOPMETAL1, (right, up - TV1_TOP, right + STRAP, self.bus))]


def differential(plan, unit):
    rows, columns = plan.grid
    channel = Channel(unit)
    x_pitch = unit.pitch(0, apart=True)
    y_pitch = unit.pitch(1, apart=True)
    x_sum = (columns - 1) * x_pitch + unit.width

    # Lower row with its straps
    lower = []
    for column in range(columns):
        x = column * x_pitch
        lower += moved(unit.shapes(), x, 0)
        lower += channel.straps(plan.kind(0, column), x)

    # Pair of rows around one channel
    bus_y = channel.bus
    pair_sum = 2 * bus_y + BUS
    pair = lower + turned(lower, x_sum, pair_sum)
    pair_pitch = pair_sum - unit.length + y_pitch
    pairs = rows // 2

    # Spines clear the plates and MIM of the outer columns on both layers.
    edge = min(unit.top[0], unit.bottom[0])
    if pairs > 1:
        edge = min(unit.bottom[0] - BOTTOM_GAP, unit.top[0] - TOP_GAP, -TOP_MIM_GAP) - BUS

    # Pairs and their buses
    shapes = []
    for index in range(pairs):
        y = index * pair_pitch
        shapes += moved(pair, 0, y)
        for layer in (tech.TOPMETAL1, tech.METAL5):
            shapes.append((layer, (edge, y + bus_y, x_sum - edge, y + bus_y + BUS)))

    # Spines joining the channels
    if pairs > 1:
        y_sum = (pairs - 1) * pair_pitch + pair_sum
        for layer in (tech.TOPMETAL1, tech.METAL5):
            spine = (layer, (edge, bus_y, edge + BUS, y_sum - bus_y))
            shapes += [spine, *turned([spine], x_sum, y_sum)]

    labels = [(tech.TOPMETAL1_TEXT, "P", edge + BUS // 2, bus_y + BUS // 2),
              (tech.METAL5_TEXT, "N", x_sum - edge - BUS // 2, bus_y + BUS // 2)]
    return shapes, labels


# ------------------------------------------------------------------------------
# Single array
# ------------------------------------------------------------------------------

def single(plan, unit):
    rows, columns = plan.grid
    x_pitch = unit.pitch(0, apart=False)
    y_pitch = unit.pitch(1, apart=False)
    top, bottom = unit.top, unit.bottom
    middle_x, middle_y = unit.middle
    half = STRAP // 2

    counts = [min(columns, plan.cells - index * columns) for index in range(rows)]
    shapes = []
    for index, count in enumerate(counts):
        y = index * y_pitch
        last = (count - 1) * x_pitch
        for column in range(count):
            shapes += moved(unit.shapes(), column * x_pitch, y)

        # Bottom plates as one Metal5 sheet
        shapes.append((tech.METAL5, (bottom[0], y + bottom[2], last + bottom[1], y + bottom[3])))
        if index and y_pitch > bottom[3] - bottom[2]:
            shapes.append((tech.METAL5, (bottom[0], y - y_pitch + bottom[3], last + bottom[1], y + bottom[2])))

        # Top plate straps
        for column in range(count - 1):
            x = column * x_pitch
            shapes.append((tech.TOPMETAL1, (x + top[1], y + middle_y - half, x + x_pitch + top[0],
                                            y + middle_y + half)))
        if index:
            for column in range(count):
                x = column * x_pitch + middle_x
                shapes.append((tech.TOPMETAL1, (x - half, y - y_pitch + top[3], x + half, y + top[2])))

    labels = [(tech.TOPMETAL1_TEXT, "PLUS", top[0] + TOP_OVER_VIA // 2, middle_y),
              (tech.METAL5_TEXT, "MINUS", -BOTTOM_MARGIN // 2, middle_y)]
    return shapes, labels


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def layout(name, plan):
    unit = Unit(plan.width, plan.length, slots=plan.diff)
    shapes, labels = (differential if plan.diff else single)(plan, unit)
    canvas = row.Canvas(name)
    for layer, box in shapes:
        canvas.box(layer, *box)
    for layer, text, x, y in labels:
        canvas.label(layer, text, x, y)
    return canvas


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def schematic(name, plan):
    rows, columns = plan.grid
    units = []
    for row_index, column in plan.places():
        top, bottom = plan.nets(plan.kind(row_index, column))
        units.append({"top": top, "bottom": bottom})
    arrangement = (f"differential, {rows} by {columns} checkerboard" if plan.diff
                   else f"{plan.cells} units in parallel")
    return render("caparray.spice.j2", name=name, arrangement=arrangement, ports=plan.ports,
                  device=plan.unit, w=spice_length(plan.width), l=spice_length(plan.length), units=units)

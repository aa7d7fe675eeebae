# ------------------------------------------------------------------------------
# res.py   rhigh poly resistor of straight bars in series
# ------------------------------------------------------------------------------
"""rhigh resistor: straight bars of equal width and length in series.

Each bar is an rhigh device of its own, a PolyRes body under SalBlock
between two GatPoly heads, each head with a row of contacts under Metal1.
One rectangle each of pSD, nSD and EXTBlock covers all bars and heads, as
the kit's deck and Magic recognise rhigh. The bars stand side by side at
the least GatPoly space, and Metal1 joins their heads alternately at the
top and at the bottom. PLUS is the bottom head of the first bar and MINUS
the free head of the last. A p+ substrate tap below the bars, labelled VSS,
gives the bars' third terminal its net.

The schematic lists each bar as an rhigh instance, in series from PLUS to
MINUS with its third terminal on VSS, and states the total resistance at
typical from the kit's model. Coordinates are in nm, with the body of the
first bar starting at x = 0 and y = 0.
"""

from dataclasses import dataclass

import klayout.db as db

from arclad import InputError, tech
from arclad.prim import row
from arclad.prim.output import render
from arclad.prim.sizes import length_nm, on_grid, spice_length
from arclad.tech import nm

HELP  = "rhigh poly resistor of straight bars in series"
PORTS = ["PLUS", "MINUS", "VSS"]

# ------------------------------------------------------------------------------
# Dimensions (nm)
# ------------------------------------------------------------------------------

SPACE        = nm(tech.POLY_SPACE)
CONT_SIDE    = nm(tech.POLY_ENCLOSE_CONT)
HEAD_CONT    = nm(tech.RHIGH_SALBLOCK_CONT)
HEAD         = HEAD_CONT + row.CONT + CONT_SIDE
SALBLOCK     = nm(tech.SALBLOCK_OVER_POLY)
IMPLANT_END  = max(nm(tech.RHIGH_IMPLANT_ENCLOSE), nm(tech.RHIGH_EXTBLOCK_ENCLOSE))
IMPLANT_SIDE = max(IMPLANT_END, SALBLOCK)
TAP_PSD      = nm(tech.PSD_ENCLOSE_PTIE)
TAP_GAP      = max(nm(tech.EXTBLOCK_SPACE_PSD), nm(tech.PSD_SPACE))
TAP_TOP      = -(HEAD + IMPLANT_END + TAP_GAP + TAP_PSD)
TAP_BOTTOM   = TAP_TOP - row.TIE_HEIGHT


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Plan:
    """Bar width and length in nm and the number of bars."""

    width: int
    length: int
    bars: int

    @property
    def pitch(self):
        return self.width + SPACE

    @property
    def span(self):
        return self.bars * self.width + (self.bars - 1) * SPACE

    def bar_x(self, index):
        return index * self.pitch

    @property
    def bar_ohms(self):
        """One bar at typical: the sheet over the narrowed width, and two ends."""
        width, length = self.width / 1000, self.length / 1000
        body = tech.RHIGH_OHM_PER_SQUARE * length / (width - tech.RHIGH_WIDTH_LOSS)
        ends = 2 * tech.RHIGH_END_OHM_METRE / (width * 1e-6)
        return body + ends

    @property
    def ohms(self):
        return self.bars * self.bar_ohms


def check(width, length, bars):
    """A Plan from the command's texts, or InputError with the first fault found."""
    if bars < 1:
        raise InputError(f"bars {bars} is below 1")

    width = on_grid(length_nm(width, "w"), "w")
    least = nm(tech.RHIGH_WIDTH)
    if width < least:
        raise InputError(f"w {width / 1000:g} um is below {least / 1000:g} um, "
                         f"the least rhigh width ({tech.RHIGH_WIDTH.name})")

    length = on_grid(length_nm(length, "l"), "l")
    least = nm(tech.RHIGH_LEAST_LENGTH)
    if length < least:
        raise InputError(f"l {length / 1000:g} um is below {least / 1000:g} um, "
                         f"the least length of the kit's rhigh (rhigh_minL)")
    return Plan(width, length, bars)


def add_arguments(command):
    command.add_argument("--w", required=True, help="width of each bar, as 0.5u")
    command.add_argument("--l", required=True, help="length of each bar's body between its heads, as 20u")
    command.add_argument("--bars", type=int, default=1, help="bars in series")


def build(name, arguments):
    plan = check(arguments.w, arguments.l, arguments.bars)
    return layout(name, plan), schematic(name, plan)


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

@dataclass
class Drawn:
    """Metal1 of each port by net, and the bounding box of every drawn shape, in nm."""

    ports: dict
    box: db.Box


def contact_rows(plan):
    """Lower and upper edge of the contacts at the bottom and at the top heads."""
    return {"bottom": (-HEAD_CONT - row.CONT, -HEAD_CONT),
            "top":    (plan.length + HEAD_CONT, plan.length + HEAD_CONT + row.CONT)}


def head_metal(canvas, plan, first, last, end):
    """Metal1 over the contacts of the heads of bars first to last at end; returns its box."""
    low, high = contact_rows(plan)[end]
    box = db.Box(plan.bar_x(first) + CONT_SIDE - row.M1_ENDCAP, low - row.M1_ENDCAP,
                 plan.bar_x(last) + plan.width - CONT_SIDE + row.M1_ENDCAP, high + row.M1_ENDCAP)
    canvas.box(tech.METAL1, box.left, box.bottom, box.right, box.top)
    return box


def draw(canvas, plan, nets=None, tap=True, labels=True):
    """Draw the resistor with each port on nets[port], its tap where tap; returns a Drawn.

    A block that ties the substrate by a ring of its own may leave the tap
    out, and then the third terminal is on that ring's net.
    """
    nets = nets or {port: port for port in PORTS}
    width, length = plan.width, plan.length
    right = plan.span

    # Bars with their heads and contacts
    for index in range(plan.bars):
        x = plan.bar_x(index)
        canvas.box(tech.POLYRES, x, 0, x + width, length)
        canvas.box(tech.GATPOLY, x, -HEAD, x + width, 0)
        canvas.box(tech.GATPOLY, x, length, x + width, length + HEAD)
        for low, high in contact_rows(plan).values():
            for start in row.contact_starts(x + CONT_SIDE, x + width - CONT_SIDE):
                canvas.box(tech.CONT, start, low, start + row.CONT, high)

    # Joins at alternate ends
    for index in range(plan.bars - 1):
        head_metal(canvas, plan, index, index + 1, "top" if index % 2 == 0 else "bottom")
    ports = {nets["PLUS"]: head_metal(canvas, plan, 0, 0, "bottom"),
             nets["MINUS"]: head_metal(canvas, plan, plan.bars - 1, plan.bars - 1,
                                       "top" if plan.bars % 2 else "bottom")}

    # Silicide block and implants
    canvas.box(tech.SALBLOCK, -SALBLOCK, 0, right + SALBLOCK, length)
    implant = (-IMPLANT_SIDE, -HEAD - IMPLANT_END, right + IMPLANT_SIDE, length + HEAD + IMPLANT_END)
    for layer in (tech.PSD, tech.NSD, tech.EXTBLOCK):
        canvas.box(layer, *implant)
    box = db.Box(*implant)

    # Substrate tap
    if tap:
        left, far = implant[0], implant[2]
        canvas.box(tech.ACTIV, left, TAP_BOTTOM, far, TAP_TOP)
        canvas.box(tech.PSD, left - TAP_PSD, TAP_BOTTOM - TAP_PSD, far + TAP_PSD, TAP_TOP + TAP_PSD)
        canvas.contact_line((TAP_BOTTOM + TAP_TOP) // 2, left + row.CONT_ACTIV, far - row.CONT_ACTIV)
        canvas.box(tech.METAL1, left, TAP_BOTTOM, far, TAP_TOP)
        ports[nets["VSS"]] = db.Box(left, TAP_BOTTOM, far, TAP_TOP)
        box += db.Box(left - TAP_PSD, TAP_BOTTOM - TAP_PSD, far + TAP_PSD, TAP_TOP + TAP_PSD)

    if labels:
        for net, port in ports.items():
            canvas.label(tech.METAL1_TEXT, net, port.center().x, port.center().y)
    return Drawn(ports, box)


def layout(name, plan):
    canvas = row.Canvas(name)
    draw(canvas, plan)
    return canvas


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def chain(plus, minus, bars, inner):
    """The two nodes of each of BARS bars in series from PLUS to MINUS, inner node K named inner(K)."""
    nodes = [plus, *(inner(index) for index in range(1, bars)), minus]
    return list(zip(nodes, nodes[1:]))


def schematic(name, plan):
    bars = [{"name": f"XR{index + 1}", "plus": plus, "minus": minus}
            for index, (plus, minus) in enumerate(chain("PLUS", "MINUS", plan.bars, lambda index: f"N{index}"))]
    return render("res.spice.j2", name=name, ports=PORTS, bars=bars, count=plan.bars,
                  w=spice_length(plan.width), l=spice_length(plan.length),
                  ohms=f"{plan.ohms:.1f}", bar_ohms=f"{plan.bar_ohms:.1f}")

# ------------------------------------------------------------------------------
# wells.py   n-well junctions of the drawn filter
# ------------------------------------------------------------------------------
"""N-well to substrate junctions of the drawn lpf5 (design review, DR23).

The kit's Magic extraction gives no capacitance from an n-well to the
substrate. Every PMOS of the core has its bulk on its own source, so each
core node carries the junctions of its own wells. Each merged NWell polygon
of the top cell is a well, with its area, its perimeter and the net of its
n+ tap. The net is read with the flat extraction of arclad.check.layout,
which joins the tap to its well and names nets by every label of the block.
It takes a few seconds on lpf5, so no lighter extraction is kept beside it.

A well on a net without a label is named through the extracted netlist.
Magic names the pieces of such a net NET__w_X_Y, where (X, Y) is the lower
left corner of one of the net's wells in Magic's internal unit. Every such
name of the netlist must land on a corner of a drawn well, under one unit
for all, and a labelled well's name must agree with its label. The unit
is read off the netlist, since the kit's Magic set-up declares a 10 nm
grid while the names of lpf5 come in steps of 5 nm.

Each well's junction is the kit's isolation-box junction ddnwpsub, whose
capacitance at xd = 0 and 27 C is

    C = CJ A / (1 + V/VJ)^MJ + CJSW P / (1 + V/PHP)^MJSW
        + CJSW_CORNER PJ_CORNER / (1 + V/PHP_CORNER)^MJSW_CORNER

with A in um2, P in um and V the well's level above the substrate. The
form holds at 27 C alone, since ngspice moves the junction potentials with
temperature. The corner term is a fixed perimeter of 14.4 um for each
instance, so a node's junction is summed well by well. A core node's
differential figure is the two halves' junctions in series.

The copy of an extracted netlist holds one ddnwpsub for each drawn well
inside the lpf5 subcircuit, from the well's node to the port VSS. The node
is the netlist's node of the well's net name where one exists, else the
first piece of that net. The decks of arclad.bench.run load no diode
library, so the copy loads the kit's diode corner library itself. A deck
that loads that library again draws ngspice's redefinition warnings only.

``python3 -m arclad.bench.wells GDS`` prints each core node's wells, and
with ``--netlist EXTRACTED --out COPY`` writes the copy.
"""

import argparse
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from arclad import tech
from arclad.bench.wiring import NODES
from arclad.check.layout import Extracted

TOP        = "lpf5"
SUBSTRATE  = "VSS"
JUNCTION   = "ddnwpsub"
LIBRARY    = ".lib cornerDIO.lib dio_tt"
NWELL_NAME = f"{tech.NWELL[0]}/{tech.NWELL[1]}"

# Candidate units of Magic's node names in database units (nm), finest first.
MAGIC_UNITS = (5, 10)
MAGIC_WELL  = re.compile(r"^(?P<net>.+?)__w_(?P<x>n?\d+)_(?P<y>n?\d+)(t\d+)?$")

# ------------------------------------------------------------------------------
# Kit junction
# ------------------------------------------------------------------------------

# ddnwpsub of the kit's diodes.lib, doutcaparea_mod and doutcapcorner_mod at xd = 0, in F/um2, F/um and V.
AREA_CJ     = 70.13e-18
AREA_MJ     = 0.3874
AREA_VJ     = 0.3357
EDGE_CJSW   = 471.3008e-18
EDGE_MJSW   = 0.2842892
EDGE_PHP    = 0.6372219
CORNER_PJ   = 14.4
CORNER_CJSW = 389.8354e-18
CORNER_MJSW = 0.3029153
CORNER_PHP  = 0.51


class WellError(Exception):
    """A drawing or a netlist whose wells cannot be read or tied."""


def counted(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def junction(area, perimeter, volts):
    """Capacitance in F of one well of area um2 and perimeter um, volts above the substrate."""
    for name, value in (("area", area), ("perimeter", perimeter), ("level", volts)):
        if not math.isfinite(value) or value < 0:
            raise WellError(f"{name} of {value:g} is outside the reverse-biased junction")
    return (AREA_CJ * area / (1 + volts / AREA_VJ) ** AREA_MJ
            + EDGE_CJSW * perimeter / (1 + volts / EDGE_PHP) ** EDGE_MJSW
            + CORNER_CJSW * CORNER_PJ / (1 + volts / CORNER_PHP) ** CORNER_MJSW)


# ------------------------------------------------------------------------------
# Drawn wells
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Well:
    """One merged NWell polygon, its size in um and um2, and its drawn net."""

    box:       db.Box
    corners:   frozenset
    area:      float
    perimeter: float
    drawn:     str
    tapped:    bool

    @property
    def net(self):
        """The label of the well's net, or None on a net without a label."""
        return None if self.drawn.startswith("$") else self.drawn

    @property
    def where(self):
        return f"({self.box.left * tech.DBU:g}, {self.box.bottom * tech.DBU:g}) um"


def inner_point(polygon):
    """A point inside polygon: the mean vertex of its first convex piece."""
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    return db.Point(round(sum(point.x for point in points) / len(points)),
                    round(sum(point.y for point in points) / len(points)))


def read(path):
    """Every well of the top cell of the GDS at path."""
    path = Path(path)
    if not path.is_file():
        raise WellError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise WellError(f"cannot read {path}: {str(error).splitlines()[0]}") from None
    if not math.isclose(layout.dbu, tech.DBU):
        raise WellError(f"{path} has a database unit of {layout.dbu:g} um, not {tech.DBU:g} um")
    top = layout.cell(TOP)
    if top is None:
        raise WellError(f"{path} holds no cell {TOP}")

    cell = Extracted(top)
    layer = cell.extraction.layer_by_name(NWELL_NAME)
    if layer is None:
        raise WellError(f"the layout extraction holds no layer {NWELL_NAME}")
    tapped = {index for _, index in cell.ties}

    wells = []
    for index, polygon in enumerate(cell.wells):
        net = cell.extraction.probe_net(layer, inner_point(polygon))
        if net is None:
            raise WellError(f"the well at {polygon.bbox()} nm lies on no extracted net")
        wells.append(Well(box=polygon.bbox(), corners=frozenset(polygon.each_point_hull()),
                          area=polygon.area() * tech.DBU ** 2, perimeter=polygon.perimeter() * tech.DBU,
                          drawn=net.expanded_name(), tapped=index in tapped))
    if not wells:
        raise WellError(f"{path} holds no NWell in {TOP}")
    return sorted(wells, key=lambda well: (well.box.bottom, well.box.left))


def faults(wells):
    """A well without a tap, or on a net of more than one label."""
    found = [f"the well at {well.where} has no n+ tap" for well in wells if not well.tapped]
    found += [f"the well at {well.where} lies on a net of more than one label, {well.drawn}"
              for well in wells if well.tapped and "," in well.drawn]
    return found


def refuse(problems):
    """Raise the first problem, with the count of the others."""
    if problems:
        others = f" and {counted(len(problems) - 1, 'other fault')}" if len(problems) > 1 else ""
        raise WellError(problems[0] + others)


# ------------------------------------------------------------------------------
# Core nodes
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Half:
    """The wells of one half of a core node."""

    net:   str
    wells: tuple

    @property
    def count(self):
        return len(self.wells)

    @property
    def area(self):
        return sum(well.area for well in self.wells)

    @property
    def perimeter(self):
        return sum(well.perimeter for well in self.wells)

    def junction(self, volts):
        return sum(junction(well.area, well.perimeter, volts) for well in self.wells)


def core(wells):
    """The two halves of each core node, each with its wells."""
    halves = {}
    for node, nets in NODES.items():
        pair = tuple(Half(net, tuple(well for well in wells if (well.net or "").lower() == net)) for net in nets)
        for half in pair:
            if not half.count:
                raise WellError(f"core node {node} has no well on {half.net}")
        halves[node] = pair
    return halves


def figures(halves, levels):
    """Junction of each half in F at its level in V, and the two in series, by core node."""
    volts = {net.lower(): value for net, value in levels.items()}
    found = {}
    for node, (plus, minus) in halves.items():
        for half in (plus, minus):
            if half.net not in volts:
                raise WellError(f"no level for {half.net} of core node {node}")
        first, second = plus.junction(volts[plus.net]), minus.junction(volts[minus.net])
        found[node] = (first, second, first * second / (first + second))
    return found


# ------------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------------

@dataclass
class Netlist:
    """The lpf5 subcircuit of an extracted netlist: its lines, ports, nodes and instances."""

    lines:     list
    start:     int
    end:       int
    ports:     list
    nodes:     list
    instances: set


def element_nodes(words, line):
    """The nodes of one element line."""
    kind = words[0][0].upper()
    if kind == "X":
        head = [word for word in words if "=" in word][:1]
        named = words[:words.index(head[0])] if head else words
        if len(named) < 3:
            raise WellError(f"unparsed instance line: {line.strip()}")
        return named[1:-1]
    count = {"R": 2, "C": 2, "L": 2, "D": 2, "V": 2, "I": 2, "M": 4}.get(kind)
    if count is None or len(words) < count + 2:
        raise WellError(f"unparsed element line: {line.strip()}")
    return words[1:1 + count]


def parse(text):
    """The lpf5 subcircuit of the netlist text."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] and [word.lower() for word in line.split()[:2]] == [".subckt", TOP]]
    if len(starts) != 1:
        raise WellError(f"the netlist holds {len(starts)} subcircuits {TOP}, not one")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends"), None)
    if end is None:
        raise WellError(f"the subcircuit {TOP} has no .ends")

    ports = lines[start].split()[2:]
    nodes, instances, seen = [], set(), set(ports)
    joined = []
    for line in lines[start + 1:end]:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        if words[0].lower().startswith("x") and any(word.lower() == JUNCTION for word in words):
            raise WellError(f"the netlist already holds {JUNCTION} junctions: {line.strip()}")
        instances.add(words[0].lower())
        for node in element_nodes(words, line):
            if node not in seen:
                seen.add(node)
                nodes.append(node)
    return Netlist(lines, start, end, ports, ports + nodes, instances)


def coordinate(text):
    return -int(text[1:]) if text.startswith("n") else int(text)


def magic_names(netlist):
    """Each node named after a well corner: (node, net, x, y) in Magic's unit."""
    found = []
    for node in netlist.nodes:
        match = MAGIC_WELL.match(node)
        if match:
            found.append((node, match["net"].lower(), coordinate(match["x"]), coordinate(match["y"])))
    return found


def landing(names, wells):
    """The unit in nm under which every name lands on a well corner, and the well of each name."""
    corners = {corner: well for well in wells for corner in well.corners}
    for unit in MAGIC_UNITS:
        landed = [corners.get(db.Point(x * unit, y * unit)) for _, _, x, y in names]
        if all(landed):
            return unit, landed
    for node, _, x, y in names:
        if not any(db.Point(x * unit, y * unit) in corners for unit in MAGIC_UNITS):
            raise WellError(f"the netlist's piece {node} names no corner of a drawn well")
    raise WellError("no one unit lands every piece named after a well on a drawn well corner")


@dataclass(frozen=True)
class Tie:
    """A well, the netlist's net and node it is tied to, and how the net was found."""

    well: Well
    net:  str
    node: str
    how:  str


def tie(wells, netlist):
    """The netlist's node of each well, failing on a well that no node can take."""
    refuse(faults(wells))

    names = magic_names(netlist)
    unit, landed = landing(names, wells) if names else (None, [])
    named = {}
    for (node, net, _, _), well in zip(names, landed):
        if well.net is not None and well.net.lower() != net:
            raise WellError(f"the netlist's piece {node} names the well at {well.where}, drawn on {well.net}")
        named.setdefault(well.drawn, {}).setdefault(net, node)

    by_net = {}
    for node in netlist.nodes:
        by_net.setdefault(node.split("__")[0].lower(), []).append(node)

    ties = []
    for well in wells:
        if well.net is not None:
            net, how = well.net.lower(), "label"
        else:
            found = named.get(well.drawn, {})
            if len(found) != 1:
                names = " and ".join(sorted(found)) if found else None
                raise WellError(f"the well at {well.where} lies on the unlabelled net {well.drawn}, "
                                f"which the netlist names {'as ' + names if names else 'by no piece'}")
            (net, piece), = found.items()
            how = f"piece name {piece}, in steps of {unit * tech.DBU:g} um"
        pieces = by_net.get(net)
        if not pieces:
            raise WellError(f"the netlist holds no node of {net} for the well at {well.where}")
        exact = [node for node in pieces if node.lower() == net]
        ties.append(Tie(well, net, exact[0] if exact else pieces[0], how))
    return ties


def substrate(netlist):
    ports = [port for port in netlist.ports if port.lower() == SUBSTRATE.lower()]
    if not ports:
        raise WellError(f"the subcircuit {TOP} has no port {SUBSTRATE}")
    return ports[0]


def annotated(netlist, ties):
    """Text of the netlist with one kit junction for each tied well."""
    ground = substrate(netlist)
    counts, added = {}, []
    for item in ties:
        label = re.sub(r"\W", "", item.net) or "net"
        counts[label] = counts.get(label, 0) + 1
        name = f"Xnwell_{label}_{counts[label]}"
        if name.lower() in netlist.instances:
            raise WellError(f"the netlist already holds an instance {name}")
        added.append(f"{name} {item.node} {ground} {JUNCTION} "
                     f"ab={item.well.area * 1e-12:.9g} pb={item.well.perimeter * 1e-6:.9g}")
    header = ["* N-well junctions of the drawn wells, one kit ddnwpsub each (design review, DR23).", LIBRARY]
    lines = netlist.lines
    return "\n".join(lines[:netlist.start] + header + lines[netlist.start:netlist.end] + added
                     + lines[netlist.end:]) + "\n"


def with_junctions(text, wells):
    """TEXT, an extracted netlist, with one kit junction for each of WELLS."""
    netlist = parse(text)
    return annotated(netlist, tie(wells, netlist))


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise WellError(message)


def half_text(half):
    return f"{half.net:<5} {counted(half.count, 'well'):>9} {half.area:9.2f} um2 {half.perimeter:8.2f} um"


def report(path, wells, seconds):
    """Lines of the reading: the count, each core node and each unlabelled net."""
    unlabelled = [well for well in wells if well.net is None]
    lines = [f"{len(wells)} wells in {path}, {len(wells) - len(unlabelled)} on labelled nets, "
             f"{len(unlabelled)} on unlabelled nets, read in {seconds:.1f} s"]
    for node, (plus, minus) in core(wells).items():
        lines.append(f"{node:<3} {half_text(plus)}   {half_text(minus)}")
    for net in sorted({well.drawn for well in unlabelled}, key=lambda name: (len(name), name)):
        held = [well for well in unlabelled if well.drawn == net]
        lines.append(f"unlabelled net {net}: {counted(len(held), 'well')} at {', '.join(well.where for well in held)}")
    return lines


def main(argv=None):
    parser = Parser(description="N-well junctions of the drawn lpf5.")
    parser.add_argument("gds", help="GDS of lpf5")
    parser.add_argument("--netlist", help="extracted netlist of lpf5")
    parser.add_argument("--out", help="copy of the extracted netlist with the junctions")
    try:
        arguments = parser.parse_args(argv)
        if (arguments.netlist is None) != (arguments.out is None):
            raise WellError("--netlist and --out go together")
        begun = time.perf_counter()
        wells = read(arguments.gds)
        refuse(faults(wells))
        lines = report(arguments.gds, wells, time.perf_counter() - begun)
        if arguments.netlist:
            try:
                text = Path(arguments.netlist).read_text()
            except (OSError, UnicodeDecodeError) as error:
                raise WellError(f"cannot read {arguments.netlist}: {error}") from None
            netlist = parse(text)
            ties = tie(wells, netlist)
            copy = annotated(netlist, ties)
            for net in sorted({item.well.drawn for item in ties if item.well.net is None}):
                item = next(item for item in ties if item.well.drawn == net)
                lines.append(f"unlabelled net {net} tied to {item.node} by the {item.how}")
            out = Path(arguments.out)
            try:
                out.parent.mkdir(parents=True, exist_ok=True)
                out.write_text(copy)
            except OSError as error:
                raise WellError(f"cannot write {out}: {error.strerror}") from None
            lines.append(f"wrote {out}: {len(ties)} {JUNCTION} junctions in {TOP}, loaded by {LIBRARY}")
    except WellError as error:
        print(f"FAIL wells: {error}")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

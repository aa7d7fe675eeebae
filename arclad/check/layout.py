# ------------------------------------------------------------------------------
# layout.py   ring, symmetry, dummy and tie check of cells
# ------------------------------------------------------------------------------
"""Layout check of FDAIs, rings, quads, matched pairs and blocks, from the GDS alone.

Each checked cell is copied flat and extracted with KLayout's netlist
extraction, one PMOS device per gate finger. The fingers are grouped into
devices by their gate, diffusion and bulk nets. A finger whose gate and
both diffusions are one net is a dummy. Every other device is paired with
its twin, whose net names swap a trailing P and N or else a trailing A and
B, and a device's source is the diffusion net on its bulk.

Each cell is checked for (b) the point symmetry of each pair and (c) the
dummy fingers and ties of each pair's rows. A cell of a ring kind is also
checked for (a) a closed tap ring of that kind round all its devices, and
a cell asked to be point-symmetric for (d) the point symmetry of every
drawn layer. A cell named fdai* is of the sub kind unless told otherwise.
The dummy fingers found on each bulk net are compared with the ng of the
dummy devices of the cell's subcircuit in the netlist beside the GDS,
instances of other subcircuits included.

A top cell that places cells is a block. It is extracted flat with every
label of its own and of its cells, and each placed cell that holds gate
fingers is a part, checked for (b) and (c) on the fingers inside its
placement, and an FDAI part, named fdai* or *_fdai*, for (a) as well. The
block must hold an FDAI part, every pair of the block's subcircuit must
lie in a part at its width, and the dummy fingers on the bulk nets of the
parts add up, over the whole block, to what the subcircuit declares.
"""

import math
import re
from collections import Counter
from dataclasses import dataclass

import klayout.db as db

from arclad import tech
from arclad.prim.output import read_cell
from arclad.tech import nm

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

# Metal stack from Metal1 up: each metal, the via above it and its labels.
METALS = (
    (tech.METAL1,    tech.VIA1,    tech.METAL1_TEXT),
    (tech.METAL2,    tech.VIA2,    tech.METAL2_TEXT),
    (tech.METAL3,    tech.VIA3,    tech.METAL3_TEXT),
    (tech.METAL4,    tech.VIA4,    tech.METAL4_TEXT),
    (tech.METAL5,    tech.TOPVIA1, tech.METAL5_TEXT),
    (tech.TOPMETAL1, tech.TOPVIA2, tech.TOPMETAL1_TEXT),
    (tech.TOPMETAL2, None,         tech.TOPMETAL2_TEXT),
)

# ------------------------------------------------------------------------------
# Check values
# ------------------------------------------------------------------------------

# The symmetry misfit is shrunk by 2 nm, less than half the 5 nm grid step,
# so that only shapes off by a whole step or more are left. A drawn width
# is the sum of its fingers in um, so 1 nm is well below a grid step.
FDAI_NAME       = re.compile(r"(^|_)fdai")
FDAI_RING       = "sub"
CONTACT_REACH   = nm(tech.CONT_SPACE) // 2
SLIVER          = 2
CAPACITORS      = ("cap_cmim",)
RESISTORS       = ("rhigh",)
WIDTH_TOLERANCE = 1e-3
SHOWN_GATES     = 2

# Tap of each ring kind and the net of its Metal1.
RINGS = {
    "sub":   ("p+", "VSS"),
    "nwell": ("n+", "VDD"),
}

# Kit names of the drawn layers, for the report.
LAYER_NAMES = {
    tech.ACTIV:   "Activ",   tech.GATPOLY: "GatPoly", tech.CONT:        "Cont",        tech.PSD:     "pSD",
    tech.NWELL:   "NWell",   tech.METAL1:  "Metal1",  tech.VIA1:        "Via1",        tech.METAL2:  "Metal2",
    tech.VIA2:    "Via2",    tech.METAL3:  "Metal3",  tech.VIA3:        "Via3",        tech.METAL4:  "Metal4",
    tech.VIA4:    "Via4",    tech.METAL5:  "Metal5",  tech.TOPVIA1:     "TopVia1",     tech.TOPMETAL1: "TopMetal1",
    tech.TOPVIA2: "TopVia2", tech.TOPMETAL2: "TopMetal2",
    tech.MIM:     "MIM",     tech.VMIM:    "Vmim",    tech.THICKGATEOX: "ThickGateOx", tech.PRBOUNDARY: "prBoundary",
}

PARAMETER = re.compile(r"^[A-Za-z_]\w*=\S+$")


class NetlistFault(Exception):
    """A netlist that the dummy count cannot read, with a one-line reason."""


# ------------------------------------------------------------------------------
# Text of the report
# ------------------------------------------------------------------------------

def um(value):
    return f"{value * tech.DBU:.3f}".rstrip("0").rstrip(".")


def where(box):
    return f"({um(box.left)}, {um(box.bottom)}; {um(box.right)}, {um(box.top)}) um"


def counted(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def centre_of(box):
    return f"({um((box.left + box.right) // 2)}, {um((box.bottom + box.top) // 2)}) um"


def half_turn(box):
    """Turn by 180 degrees about the centre of box."""
    return db.Trans(db.Trans.R180, box.left + box.right, box.bottom + box.top)


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

@dataclass
class Finger:
    """One gate finger: its gate shape in nm, its size in um and its nets by name."""

    gate: db.Polygon
    width: float
    length: float
    gate_net: str
    diffusions: frozenset
    bulk: str
    well: int
    row: int

    @property
    def dummy(self):
        return self.diffusions == {self.gate_net}

    @property
    def centre(self):
        return self.gate.bbox().center()


def containing(polygons, point):
    return next(index for index, polygon in enumerate(polygons) if polygon.inside(point))


class Extracted:
    """One cell copied flat, its merged layers and its gate fingers."""

    def __init__(self, source):
        self.name = source.name
        self.layout = db.Layout()
        self.layout.dbu = source.layout().dbu
        self.top = self.layout.create_cell(source.name)
        self.top.copy_tree(source)
        self.top.flatten(True)
        self.regions = {}

        self.wells = list(self.region(tech.NWELL).each())
        self.rows = list(self.region(tech.ACTIV).each())
        self.ties = [(tie, self.well_holding(tie)) for tie in self.taps("nwell").each()]
        self.gates = list((self.region(tech.GATPOLY) & self.region(tech.ACTIV) & self.region(tech.PSD)
                           & self.region(tech.NWELL)).each())
        self.extraction, self.metal1 = self.extract()
        self.fingers = self.read_fingers()

    def region(self, layer):
        if layer not in self.regions:
            self.regions[layer] = db.Region(self.top.begin_shapes_rec(self.layout.layer(*layer))).merged()
        return self.regions[layer]

    def taps(self, kind):
        """Tap diffusion of a ring kind: p+ off the n-well for sub, n+ in it for nwell."""
        activ, psd, well = self.region(tech.ACTIV), self.region(tech.PSD), self.region(tech.NWELL)
        return (activ & psd) - well if kind == "sub" else (activ - psd) & well

    def well_holding(self, polygon):
        shape = db.Region(polygon)
        return next((index for index, well in enumerate(self.wells)
                     if not shape.inside(db.Region(well)).is_empty()), None)

    def drawn(self):
        """Each layer of the cell that holds shapes, with its merged shapes, labels left out."""
        for index in self.layout.layer_indexes():
            region = db.Region(self.top.begin_shapes_rec(index)).merged()
            if not region.is_empty():
                info = self.layout.get_info(index)
                yield (info.layer, info.datatype), region

    def extract(self):
        extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))

        def make(layer):
            return extraction.make_layer(self.layout.layer(*layer), f"{layer[0]}/{layer[1]}")

        activ, poly, cont = make(tech.ACTIV), make(tech.GATPOLY), make(tech.CONT)
        psd, nwell, mim, vmim = make(tech.PSD), make(tech.NWELL), make(tech.MIM), make(tech.VMIM)
        metals = [make(metal) for metal, _, _ in METALS]

        # Devices
        gate = poly & activ & psd & nwell
        # Only n+ Activ inside an n-well is a tie. The check leaves NMOS devices
        # out, and their n+ diffusion would otherwise join the nets on both sides of each gate.
        diffusion = (activ & psd) - poly
        ntap = (activ - psd) & nwell
        for region, name in ((gate, "gate"), (diffusion, "diffusion"), (ntap, "ntap")):
            extraction.register(region, name)
        extraction.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"),
                                   {"SD": diffusion, "G": gate, "P": poly, "W": nwell})

        # Connectivity
        for conductor in (poly, diffusion, ntap, nwell, cont, mim, vmim):
            extraction.connect(conductor)
        for lower in (poly, diffusion, ntap, metals[0]):
            extraction.connect(lower, cont)
        extraction.connect(ntap, nwell)
        for (_, via, _), metal, upper in zip(METALS, metals, metals[1:]):
            cut = make(via)
            extraction.connect(cut)
            extraction.connect(metal, cut)
            extraction.connect(cut, upper)
        for (_, _, text), metal in zip(METALS, metals):
            extraction.connect(metal)
            extraction.connect(metal, extraction.make_text_layer(self.layout.layer(*text), f"{text[0]}/{text[1]}"))
        extraction.connect(mim, vmim)
        extraction.connect(vmim, metals[[metal for metal, _, _ in METALS].index(tech.TOPMETAL1)])

        extraction.extract_netlist()
        return extraction, metals[0]

    def read_fingers(self):
        circuit = self.extraction.netlist().circuit_by_name(self.name)
        fingers = []
        for device in circuit.each_device() if circuit else []:
            disp = device.trans.disp
            centre = db.Point(round(disp.x / self.layout.dbu), round(disp.y / self.layout.dbu))
            net = {terminal: device.net_for_terminal(terminal).expanded_name() for terminal in "SGDB"}
            fingers.append(Finger(gate=self.gates[containing(self.gates, centre)],
                                  width=device.parameter("W"), length=device.parameter("L"),
                                  gate_net=net["G"], diffusions=frozenset((net["S"], net["D"])), bulk=net["B"],
                                  well=containing(self.wells, centre), row=containing(self.rows, centre)))
        return fingers

    def nets_on_metal1(self, region):
        """Names of the nets whose Metal1 touches region."""
        circuit = self.extraction.netlist().circuit_by_name(self.name)
        return sorted({net.expanded_name() for net in circuit.each_net()
                       if not self.extraction.shapes_of_net(net, self.metal1, True).interacting(region).is_empty()})


class Part:
    """The shapes and fingers of an extracted block that lie in one of its placed cells."""

    def __init__(self, block, name, box):
        self.name, self.block, self.box = name, block, box
        self.fingers = [finger for finger in block.fingers if box.contains(finger.centre)]
        self.wells, self.rows, self.ties = block.wells, block.rows, block.ties

    def region(self, layer):
        return self.block.region(layer) & db.Region(self.box)

    def taps(self, kind):
        return self.block.taps(kind) & db.Region(self.box)

    def nets_on_metal1(self, region):
        return self.block.nets_on_metal1(region)


# ------------------------------------------------------------------------------
# Devices and pairs
# ------------------------------------------------------------------------------

# KLayout names a net without a label $n, and a net of two labels A,B.
def labelled(net):
    return not net.startswith("$") and "," not in net


def label_fault(net):
    return "is unlabelled" if net.startswith("$") else "carries more than one label"


def twin(net):
    """The net name with a trailing P and N swapped, or else a trailing A and B."""
    for one, other in (("P", "N"), ("A", "B")):
        if net.endswith(one):
            return net[:-1] + other
        if net.endswith(other):
            return net[:-1] + one
    return net


def twin_key(key):
    """The gate, diffusion and bulk nets of a device's twin."""
    gate, diffusions, bulk = key
    return twin(gate), frozenset(map(twin, diffusions)), twin(bulk)


@dataclass
class Device:
    """Fingers that share their gate, diffusion and bulk nets."""

    gate_net: str
    diffusions: frozenset
    bulk: str
    fingers: list

    @property
    def key(self):
        return self.gate_net, self.diffusions, self.bulk

    @property
    def twin_key(self):
        return twin_key(self.key)

    @property
    def nets(self):
        return sorted({self.gate_net, *self.diffusions, self.bulk})

    @property
    def width(self):
        return round(sum(finger.width for finger in self.fingers), 3)

    @property
    def lengths(self):
        return sorted({round(finger.length, 3) for finger in self.fingers})

    @property
    def label(self):
        ordered = sorted(self.diffusions, key=lambda net: (net == self.bulk, net))
        drain, source = ordered[0], ordered[-1]
        text = f"D={drain} G={self.gate_net} S={source}"
        return text if source == self.bulk else f"{text} B={self.bulk}"

    @property
    def size(self):
        return f"W {self.width:g} um L {' and '.join(f'{length:g}' for length in self.lengths)} um"

    def region(self):
        return db.Region([finger.gate for finger in self.fingers])


def devices(fingers):
    grouped = {}
    for finger in fingers:
        if not finger.dummy:
            key = finger.gate_net, finger.diffusions, finger.bulk
            grouped.setdefault(key, Device(*key, [])).fingers.append(finger)
    return sorted(grouped.values(), key=lambda device: device.label)


def pairs(found):
    """Pairs of twin devices in order, and each device left out with its reason."""
    by_key = {device.key: device for device in found}
    paired, left_out = [], []
    for device in found:
        unlabelled = [net for net in device.nets if not labelled(net)]
        other = by_key.get(device.twin_key)
        if unlabelled:
            left_out.append((device, f"net {unlabelled[0]} {label_fault(unlabelled[0])}"))
        elif other is None or other is device:
            left_out.append((device, "no twin device"))
        elif device.label < other.label:
            paired.append((device, other))
    return paired, left_out


# ------------------------------------------------------------------------------
# (a) Ring
# ------------------------------------------------------------------------------

def hole(polygon):
    """The largest hole of polygon as a region."""
    holes = [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]
    return db.Region(max(holes, key=lambda shape: shape.area()))


def closed(region):
    return any(polygon.holes() for polygon in region.each())


def largest(region):
    return max(region.each(), key=lambda polygon: polygon.bbox().area()).bbox()


def opening(ring, cover):
    """Box of the part of ring not under cover that cuts across it, else of the largest part."""
    bare = db.Region(ring) - cover
    outline = db.Edges(db.Polygon(list(ring.each_point_hull())))
    across = bare.interacting(outline).interacting(db.Edges(next(hole(ring).each())))
    return largest(across if not across.is_empty() else bare)


def gap(ring):
    """Box of the cut across an open ring, or None.

    The ring's width is taken as twice its area over its perimeter, which is
    exact for a closed frame and a little less for a cut one, and rounded to
    the grid, so that the frame of that width inside its bounding box lies
    on the ring but for the cut.
    """
    box = ring.bbox()
    grid = nm(tech.GRID)
    width = round(2 * ring.area() / max(ring.perimeter(), 1) / grid) * grid
    inner = box.enlarged(-width, -width)
    if width <= 0 or inner.empty():
        return None
    frame = db.Polygon(box)
    frame.insert_hole(inner)
    tap = db.Region(ring)
    return None if (db.Region(frame) - tap).is_empty() else opening(frame, tap)


def ring_faults(cell, kind):
    """Reasons the cell's tap ring of kind fails, and what a pass reports."""
    tap, net = RINGS[kind]
    fingers = cell.region(tech.GATPOLY) & cell.region(tech.ACTIV)
    units = cell.region(tech.MIM)
    summary = (f"{tap} tap ring closed round {counted(fingers.count(), 'finger')} "
               f"and {counted(units.count(), 'MIM unit')}")

    # Tap round the devices, closed or else open
    taps = list(cell.taps(kind).each())
    loops = [polygon for polygon in taps if polygon.holes()]
    around = [polygon for polygon in taps
              if any(polygon.bbox().contains(shape.bbox().center()) for shape in (fingers + units).each())]
    if not loops and not around:
        return [f"no {tap} tap ring"], summary
    if not loops:
        widest = max(around, key=lambda polygon: polygon.bbox().area())
        cut = gap(widest)
        return [f"{tap} tap ring open at {where(cut)}" if cut else
                f"{tap} tap ring open, diffusion at {where(widest.bbox())}"], summary
    ring = max(loops, key=lambda polygon: polygon.bbox().area())
    inside = hole(ring)
    faults = []

    # Devices in the hole
    for shapes, what in ((fingers, "gate finger"), (units, "MIM unit")):
        outside = shapes - inside
        if not outside.is_empty():
            faults.append(f"{what} outside the ring at {where(largest(outside))}")

    # Metal1 and contacts all round
    metal = cell.region(tech.METAL1) & db.Region(ring)
    if not closed(metal):
        faults.append(f"Metal1 over the ring open, no Metal1 at {where(opening(ring, metal))}")
    # Grown along each axis alone, neighbours one contact space apart merge along a side and round a corner,
    # but not past a missing contact, which leaves 0.52 um, nor diagonally past a missing corner contact.
    drawn = cell.region(tech.CONT) & db.Region(ring)
    contacts = (drawn.sized(CONTACT_REACH, 0) + drawn.sized(0, CONTACT_REACH)).merged()
    if not closed(contacts):
        faults.append(f"contacts round the ring open, no Cont within {um(CONTACT_REACH)} um "
                      f"of {where(opening(ring, contacts))}")

    # Ring net
    nets = cell.nets_on_metal1(metal)
    if nets != [net]:
        faults.append(f"ring Metal1 on net {' and '.join(nets) or 'none'}, not {net}")
    return faults, summary


# ------------------------------------------------------------------------------
# (b) Point symmetry
# ------------------------------------------------------------------------------

def distinct(first, second):
    """The first net of first's label that differs from second's, to name it by."""
    return next(mine for mine, theirs in zip(first.label.split(), second.label.split()) if mine != theirs)


def symmetry_fault(first, second):
    """None where the pair is point-symmetric, else the reason with the gates that miss."""
    a, b = first.region(), second.region()
    box = (a + b).bbox()
    turn = half_turn(box)

    # Cross, A onto B, or each onto itself as in common centroid
    cross = a.transformed(turn) ^ b
    own = (a.transformed(turn) ^ a) + (b.transformed(turn) ^ b)
    misfit = min(cross, own, key=lambda region: region.area())
    residue = misfit.sized(-SLIVER)
    if residue.is_empty():
        return None

    zone = residue + residue.transformed(turn)
    missing = sorted(((finger.gate.bbox(), distinct(device, other))
                      for device, other in ((first, second), (second, first)) for finger in device.fingers
                      if not db.Region(finger.gate).interacting(zone).is_empty()),
                     key=lambda item: (item[0].left, item[0].bottom))
    shown = ", ".join(f"gate of {name} at {where(gate)}" for gate, name in missing[:SHOWN_GATES])
    more = f" and {counted(len(missing) - SHOWN_GATES, 'more gate')}" if len(missing) > SHOWN_GATES else ""
    return f"not point-symmetric about {centre_of(box)}, {shown}{more}"


# ------------------------------------------------------------------------------
# (c) Dummies and ties
# ------------------------------------------------------------------------------

def rows_of(cell, wells):
    """Fingers of each row in the wells, ordered along the row, with the row's end names."""
    for well in sorted(wells):
        in_well = [finger for finger in cell.fingers if finger.well == well]
        for row in sorted({finger.row for finger in in_well}):
            line = [finger for finger in in_well if finger.row == row]
            xs = [finger.centre.x for finger in line]
            ys = [finger.centre.y for finger in line]
            along_x = max(xs) - min(xs) >= max(ys) - min(ys)
            line.sort(key=lambda finger: (finger.centre.x, finger.centre.y) if along_x
                      else (finger.centre.y, finger.centre.x))
            yield row, line, ("left", "right") if along_x else ("bottom", "top")


def dummy_faults(cell, wells):
    """Reasons the dummies of the wells' rows fail, and the dummy count at each end."""
    faults, ends = [], set()
    for row, line, (low, high) in rows_of(cell, wells):
        active = [index for index, finger in enumerate(line) if not finger.dummy]
        if not active:
            continue
        left, right = active[0], len(line) - 1 - active[-1]
        between = [finger for finger in line[active[0]:active[-1] + 1] if finger.dummy]
        if between:
            faults.append(f"dummy finger between active fingers at {where(between[0].gate.bbox())}")
        if left != right:
            faults.append(f"{counted(left, 'dummy finger')} at the {low} end and {right} at the {high} end "
                          f"of the row at {where(cell.rows[row].bbox())}")
        else:
            ends.add(left)
    counts = " and ".join(str(count) for count in sorted(ends))
    if len(ends) > 1:
        faults.append(f"rows with {counts} dummy fingers at each end")
    noun = "dummy finger" if ends == {1} else "dummy fingers"
    return faults, f"{counts} {noun} at each end"


def distance(first, second):
    across = max(0, first.left - second.right, second.left - first.right)
    up = max(0, first.bottom - second.top, second.bottom - first.top)
    return math.hypot(across, up)


def runs_along(tie, row, along_x):
    if along_x:
        return tie.left <= row.left and tie.right >= row.right
    return tie.bottom <= row.bottom and tie.top >= row.top


def tie_faults(cell, wells):
    """Reasons the rows of the wells lack a tie, and the count of rows.

    Each n+ tie of a well belongs to the rows of the well nearest to it, and
    each row needs one that runs along its whole length.
    """
    faults, count = [], 0
    for well in sorted(wells):
        rows = {row: low == "left" for row, line, (low, _) in rows_of(cell, {well})
                if not all(finger.dummy for finger in line)}
        count += len(rows)
        tied = set()
        for tie, holder in cell.ties:
            if holder != well or not rows:
                continue
            box = tie.bbox()
            nearest = min(distance(box, cell.rows[row].bbox()) for row in rows)
            for row, along_x in rows.items():
                span = cell.rows[row].bbox()
                if distance(box, span) == nearest and runs_along(box, span, along_x):
                    tied.add(row)
        for row in sorted(set(rows) - tied, key=lambda row: cell.rows[row].bbox().bottom):
            faults.append(f"no n+ tie along the whole row at {where(cell.rows[row].bbox())}")
    return faults, f"a tie on each row, {counted(count, 'row')} in {counted(len(wells), 'well')}"


def total_fault(net, found, declared):
    if declared is None:
        return f"dummy fingers on {net} not compared, the netlist is not read"
    if found[net] != declared[net]:
        return f"{counted(found[net], 'dummy finger')} on {net}, the netlist declares {declared[net]}"
    return None


# ------------------------------------------------------------------------------
# (d) Whole cell
# ------------------------------------------------------------------------------

def layer_name(layer):
    return LAYER_NAMES.get(layer, f"layer {layer[0]}/{layer[1]}")


def without_image(region, box):
    """Shapes of region with no image under the turn about the centre of box, opened by the sliver."""
    return (region - region.transformed(half_turn(box))).sized(-SLIVER).sized(SLIVER)


def whole_symmetry_faults(cell):
    """Reasons the cell's drawn layers are not point-symmetric about one centre.

    The centre is that of the bounding box of one of the layers, the one with
    the least misfit over all layers, so that a defect at the edge of one
    layer does not move it.
    """
    layers = sorted(cell.drawn())
    if not layers:
        return ["no drawn shapes"], ""
    boxes = sorted({region.bbox() for _, region in layers}, key=lambda box: (box.center().x, box.center().y))
    box = min(boxes, key=lambda box: sum(without_image(region, box).area() for _, region in layers))

    faults = []
    for layer, region in layers:
        alone = without_image(region, box)
        if not alone.is_empty():
            more = f" and {counted(alone.count() - 1, 'more shape')}" if alone.count() > 1 else ""
            faults.append(f"{layer_name(layer)} not point-symmetric about {centre_of(box)}, "
                          f"no image of the shape at {where(largest(alone))}{more}")
    return faults, f"{counted(len(layers), 'drawn layer')} point-symmetric about {centre_of(box)}"


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def subcircuits(text):
    """Ports and device lines of each subcircuit, by lower-case name."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = found[words[1].lower()] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            current[1].append(line.strip())
    return found


@dataclass
class Listed:
    """A device line of the netlist, its terminals on the nets of the subcircuit walked."""

    name: str
    nets: list
    model: str
    parameters: dict
    width: float = 0.0

    @property
    def key(self):
        drain, gate, source, bulk = self.nets
        return gate, frozenset((drain, source)), bulk


def listed_devices(text, name, source):
    """Devices of subcircuit NAME, through its instances, with their nets."""
    found = subcircuits(text)
    if name.lower() not in found:
        raise NetlistFault(f"no .subckt {name} in {source}")
    return list(walk(found, (name.lower(),), {}, "", source))


def walk(found, chain, outer, prefix, source):
    """Devices of the last subcircuit of chain, its ports mapped by outer."""
    ports, lines = found[chain[-1]]
    nets = {port: outer.get(port, port) for port in ports}
    for line in lines:
        words = line.split()
        positional = [word for word in words if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        shaped = (words[0][0] in "xX" and len(positional) >= 3 and words[:len(positional)] == positional
                  and all(PARAMETER.match(word) for word in words[len(positional):]))
        if not shaped:
            raise NetlistFault(f"unparsed device line '{line}' in {source}")
        instance, terminals, model = positional[0], positional[1:-1], positional[-1]
        mapped = [nets.get(terminal, prefix + terminal) for terminal in terminals]

        inner = model.lower()
        if inner in found and len(terminals) == len(found[inner][0]) and inner not in chain:
            connections = dict(zip(found[inner][0], mapped))
            yield from walk(found, (*chain, inner), connections, f"{prefix}{instance}.", source)
        elif len(terminals) == 4 and "ng" in parameters:
            if not parameters["ng"].isdigit():
                raise NetlistFault(f"unparsed device line '{line}' in {source}")
            yield Listed(prefix + instance, mapped, model, parameters)
        elif not ((len(terminals) == 2 and model.lower() in CAPACITORS)
                  or (len(terminals) == 3 and model.lower() in RESISTORS)):
            raise NetlistFault(f"unparsed device line '{line}' in {source}")


def declared_dummies(text, name, source):
    """Dummy fingers by net that subcircuit NAME declares, through its instances."""
    counts = Counter()
    for device in listed_devices(text, name, source):
        if len(set(device.nets)) == 1:
            counts[device.nets[0]] += int(device.parameters["ng"])
    return counts


def microns(value, line, source):
    """A SPICE length in um, from metres or with a scale suffix."""
    scales = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}
    match = re.fullmatch(r"(\d+(?:\.\d*)?|\.\d+)(e[-+]?\d+)?([unmp]?)", value.lower())
    if not match:
        raise NetlistFault(f"unparsed width {value} of {line} in {source}")
    number = float(match.group(1) + (match.group(2) or ""))
    return number * scales[match.group(3)] if match.group(3) else number * 1e6


def listed_pairs(text, name, source):
    """Twin devices of subcircuit NAME, each pair once, with their widths in um.

    A device's nets are drain, gate, source and bulk in order, and its twin
    is the device whose nets swap a trailing P and N, or else A and B.
    """
    by_key = {}
    for device in listed_devices(text, name, source):
        if len(set(device.nets)) == 1:
            continue
        if "w" not in device.parameters:
            raise NetlistFault(f"no width on {device.name} in {source}")
        device.width = microns(device.parameters["w"], device.name, source)
        by_key[device.key] = device
    found = []
    for key, device in sorted(by_key.items(), key=lambda item: item[1].name):
        other = by_key.get(twin_key(key))
        if other is not None and other is not device and device.name < other.name:
            found.append((device, other))
    return found


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def verdict(subject, faults, passed):
    return f"FAIL {subject}: {'; '.join(faults)}" if faults else f"PASS {subject}: {passed}"


def is_fdai(name):
    return bool(FDAI_NAME.search(name))


def pair_report(cell, totals):
    """Report lines of the pairs of a cell or part, its pairs and the bulk nets of its pairs.

    totals gives the dummy total faults of a bulk net for the pair's line,
    or is None where they are reported apart.
    """
    lines, checked = [], set()
    paired, left_out = pairs(devices(cell.fingers))
    if not paired:
        lines.append(f"FAIL {cell.name}: no matched pair")
    for first, second in paired:
        faults = []
        if (first.width, first.lengths) != (second.width, second.lengths):
            faults.append(f"unequal sizes, {first.size} against {second.size}")
        asymmetry = symmetry_fault(first, second)
        if asymmetry:
            faults.append(asymmetry)
        wells = {finger.well for device in (first, second) for finger in device.fingers}
        dummies, ends = dummy_faults(cell, wells)
        ties, tied = tie_faults(cell, wells)
        faults += dummies + ties
        for net in sorted({first.bulk, second.bulk}):
            checked.add(net)
            fault = totals(net) if totals else None
            if fault:
                faults.append(fault)
        lines.append(verdict(f"{cell.name} pair {first.label} / {second.label}", faults,
                             f"point-symmetric, {ends} and {tied}"))

    for device, reason in left_out:
        gate = device.fingers[0].gate.bbox()
        lines.append(f"FAIL {cell.name} device {device.label}: not in a pair, {reason}, gate at {where(gate)}")
    return lines, paired, checked


def check_cell(source, netlist, netlist_name, ring, whole):
    """Report lines of one cell: its ring and whole symmetry when asked, its pairs and dummy totals."""
    cell = Extracted(source)
    lines = []
    kind = ring or (FDAI_RING if is_fdai(cell.name) else None)
    if kind:
        lines.append(verdict(cell.name, *ring_faults(cell, kind)))
    if whole:
        lines.append(verdict(cell.name, *whole_symmetry_faults(cell)))

    try:
        declared = declared_dummies(netlist, cell.name, netlist_name)
    except NetlistFault as fault:
        declared = None
        lines.append(f"FAIL {cell.name}: {fault}")
    found = Counter(finger.bulk for finger in cell.fingers if finger.dummy)

    pair_lines, _, checked = pair_report(cell, lambda net: total_fault(net, found, declared))
    lines += pair_lines
    for net in sorted((set(found) | set(declared or {})) - checked):
        fault = total_fault(net, found, declared)
        if fault:
            lines.append(f"FAIL {cell.name}: {fault}")
    return lines


def missing_pairs(listed, paired):
    """Faults of the netlist's pairs that no checked part holds, or holds at another width."""
    drawn = {device.key: device for pair in paired for device in pair}
    faults = []
    for first, second in listed:
        names = f"{first.name} / {second.name}"
        found = [drawn.get(device.key) for device in (first, second)]
        if None in found:
            faults.append(f"pair {names} of the netlist is in no checked cell")
            continue
        for device, shape in zip((first, second), found):
            if abs(shape.width - device.width) > WIDTH_TOLERANCE:
                faults.append(f"{device.name} of the netlist is {device.width:g} um wide, drawn {shape.width:g} um")
    return faults


def check_block(source, netlist, netlist_name, ring, whole):
    """Report lines of a block: each placed cell that holds fingers as a part, then the block against its netlist.

    The block is extracted flat, so that every label of the block and of its
    cells names its net. A part named as an FDAI is held to a ring, and every
    part to its pairs' symmetry, dummies and ties. The netlist's pairs must each
    lie in a part, and the dummy fingers on each bulk net of the parts'
    pairs must add up to what the netlist declares.
    """
    block = Extracted(source)
    layout = source.layout()
    parts = sorted((Part(block, layout.cell(instance.cell_index).name, instance.bbox())
                    for instance in source.each_inst()), key=lambda part: part.name)
    parts = [part for part in parts if part.fingers]
    lines = []
    if whole:
        lines.append(f"FAIL {block.name}: every drawn layer is held to point symmetry in a flat cell, "
                     f"and {block.name} places cells")

    paired, checked = [], set()
    for part in parts:
        kind = ring or (FDAI_RING if is_fdai(part.name) else None)
        if kind:
            lines.append(verdict(part.name, *ring_faults(part, kind)))
        part_lines, part_pairs, part_nets = pair_report(part, None)
        lines += part_lines
        paired += part_pairs
        checked |= part_nets | {finger.bulk for finger in part.fingers if finger.dummy}

    faults = []
    fdais = [part.name for part in parts if is_fdai(part.name)]
    if not fdais:
        faults.append("no FDAI cell")
    listed = []
    try:
        declared = declared_dummies(netlist, block.name, netlist_name)
        listed = listed_pairs(netlist, block.name, netlist_name)
    except NetlistFault as fault:
        faults.append(str(fault))
    else:
        found = Counter(finger.bulk for finger in block.fingers if finger.dummy)
        faults += [fault for fault in (total_fault(net, found, declared) for net in sorted(checked)) if fault]
        faults += missing_pairs(listed, paired)
    passed = (f"{counted(len(fdais), 'FDAI cell')} and {counted(len(parts) - len(fdais), 'other part')}, "
              f"{counted(len(listed), 'pair')} of the netlist drawn in them, "
              f"dummy fingers as declared on {counted(len(checked), 'net')}")
    lines.append(verdict(block.name, faults, passed))
    return lines


def check(path, names=(), ring=None, whole=False):
    """Report lines of the GDS at path, PASS or FAIL.

    The cells checked are those of names, else the top cell as a block of
    its placed cells where it places any, else the top cell. ring is the
    ring kind of every checked cell or FDAI part, and whole asks each
    checked cell for the point symmetry of every drawn layer.
    """
    layout, top, netlist_path, netlist = read_cell(path)
    netlist_name = netlist_path.name
    lines = []
    if names:
        for name in dict.fromkeys(names):
            cell = layout.cell(name)
            if cell is None:
                lines.append(f"FAIL {name}: no cell {name} in GDS")
            else:
                lines += check_cell(cell, netlist, netlist_name, ring, whole)
        return lines

    if top.child_cells():
        return check_block(top, netlist, netlist_name, ring, whole)
    return check_cell(top, netlist, netlist_name, ring, whole)

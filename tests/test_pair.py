# ------------------------------------------------------------------------------
# test_pair.py   hand checks of the matched pairs read back from GDS
# ------------------------------------------------------------------------------
import klayout.db as db
import pytest

from arclad import tech
from conftest import run_arclad, stops_cleanly

PAIR = ["pair", "--dev", "sg13_hv_pmos", "--w", "6u", "--l", "1u", "--nf", "4"]


def fingers(gds):
    """Gate fingers in x order, each named A, B or dummy by the track its via sits on."""
    tracks = gds.labels(*tech.METAL2_TEXT)
    vias = list(gds.region(*tech.VIA1).each())
    owners = {}
    for device in "AB":
        y = tracks["G" + device][1]
        for via in vias:
            box = via.bbox()
            if box.bottom < y < box.top:
                owners[box.center().x] = device
    named = []
    for gate in sorted(gds.gates().each(), key=lambda polygon: polygon.bbox().left):
        box = gate.bbox()
        named.append((owners.get(box.center().x, "dummy"), box))
    return named


def rotated(boxes, centre):
    """Boxes turned by 180 degrees about centre."""
    turn = db.Trans(db.Trans.R180, 2 * centre.x, 2 * centre.y)
    return sorted((box.transformed(turn) for box in boxes), key=str)


def mirrored(boxes, centre):
    """Boxes mirrored about the vertical line through centre."""
    flip = db.Trans(db.Trans.M90, 2 * centre.x, 0)
    return sorted((box.transformed(flip) for box in boxes), key=str)


def netlist_lines(netlist):
    return [line.split() for line in netlist.splitlines() if line and not line.startswith("*")]


# ------------------------------------------------------------------------------
# Devices, areas and dummies
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("style", ["ccent", "interdig"])
@pytest.mark.parametrize("wells", ["shared", "split"])
def test_each_device_has_its_gate_area(cell, style, wells):
    gds, _ = cell(*PAIR, "--style", style, "--dummies", "1", "--wells", wells)
    named = fingers(gds)
    for device in "AB":
        boxes = [box for owner, box in named if owner == device]
        assert len(boxes) == 4
        assert sum(box.area() for box in boxes) == 6000 * 1000


@pytest.mark.parametrize("style, wells, wells_drawn", [
    ("ccent", "shared", 1), ("ccent", "split", 3), ("interdig", "shared", 1), ("interdig", "split", 4)])
def test_dummies_match_netlist(cell, style, wells, wells_drawn):
    gds, netlist = cell(*PAIR, "--style", style, "--dummies", "2", "--wells", wells)
    drawn = sum(1 for owner, _ in fingers(gds) if owner == "dummy")
    assert gds.region(*tech.NWELL).count() == wells_drawn
    assert drawn == 2 * 2 * wells_drawn
    listed = sum(int(word[3:]) for line in netlist_lines(netlist) if line[0].startswith("XDUMMY")
                 for word in line if word.startswith("ng="))
    assert listed == drawn


def test_no_dummies(cell):
    gds, netlist = cell(*PAIR, "--style", "ccent", "--dummies", "0")
    assert [owner for owner, _ in fingers(gds)] == list("AABBBBAA")
    assert "XDUMMY" not in netlist


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def test_ccent_order(cell):
    gds, _ = cell(*PAIR, "--style", "ccent", "--dummies", "1")
    order = [owner for owner, _ in fingers(gds)]
    assert order == ["dummy", "A", "A", "B", "B", "B", "B", "A", "A", "dummy"]


def test_interdig_order(cell):
    gds, _ = cell(*PAIR, "--style", "interdig", "--dummies", "1")
    order = [owner for owner, _ in fingers(gds)]
    assert order == ["dummy", "A", "A", "B", "B", "A", "A", "B", "B", "dummy"]


@pytest.mark.parametrize("wells", ["shared", "split"])
def test_ccent_is_point_symmetric(cell, wells):
    gds, _ = cell(*PAIR, "--style", "ccent", "--dummies", "1", "--wells", wells)
    named = fingers(gds)
    centre = gds.gates().bbox().center()
    for device in ("A", "B", "dummy"):
        boxes = [box for owner, box in named if owner == device]
        assert rotated(boxes, centre) == sorted(boxes, key=str), device
    wells_drawn = [polygon.bbox() for polygon in gds.region(*tech.NWELL).each()]
    assert mirrored(wells_drawn, centre) == sorted(wells_drawn, key=str)


def test_interdig_is_not_point_symmetric(cell):
    gds, _ = cell(*PAIR, "--style", "interdig", "--dummies", "1")
    named = fingers(gds)
    centre = gds.gates().bbox().center()
    boxes = [box for owner, box in named if owner == "A"]
    assert rotated(boxes, centre) != sorted(boxes, key=str)


def test_interdig_in_runs_turns_each_device_onto_the_other(cell):
    gds, netlist = cell("pair", "--dev", "sg13_hv_pmos", "--w", "12u", "--l", "0.5u", "--nf", "12",
                        "--style", "interdig", "--group", "3", "--dummies", "1", "--wells", "split")
    named = fingers(gds)
    assert [owner for owner, _ in named if owner != "dummy"] == list("AAAAAABBBBBB" * 2)
    assert gds.region(*tech.NWELL).count() == 4
    centre = gds.gates().bbox().center()
    boxes = {device: [box for owner, box in named if owner == device] for device in "AB"}
    assert rotated(boxes["A"], centre) == sorted(boxes["B"], key=str)
    assert rotated(boxes["B"], centre) == sorted(boxes["A"], key=str)
    dummies = [line for line in netlist_lines(netlist) if line[0].startswith("XDUMMY")]
    assert [line[-1] for line in dummies] == ["ng=4", "ng=4"]


@pytest.mark.parametrize("arguments", [
    ["--style", "interdig", "--group", "4"],
    ["--style", "interdig", "--group", "0"],
    ["--style", "ccent", "--group", "3"],
], ids=["not a divisor", "zero", "ccent"])
def test_bad_group_stops_cleanly(tmp_path, arguments):
    out = tmp_path / "out"
    result = run_arclad("prim", "pair", "--dev", "sg13_hv_pmos", "--w", "12u", "--l", "0.5u", "--nf", "12",
                        *arguments, "--out", str(out / "cell"))
    stops_cleanly(result, out)


@pytest.mark.parametrize("style", ["ccent", "interdig"])
def test_track_order(cell, style):
    gds, _ = cell(*PAIR, "--style", style, "--dummies", "1")
    tracks = gds.labels(*tech.METAL2_TEXT)
    assert sorted(tracks, key=lambda net: tracks[net][1]) == ["GA", "DA", "DB", "GB"]


# ------------------------------------------------------------------------------
# Ports and netlist
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("wells, sources", [("shared", ["S"]), ("split", ["SA", "SB"])])
def test_ports_are_labelled_on_metal(cell, wells, sources):
    gds, netlist = cell(*PAIR, "--style", "ccent", "--dummies", "1", "--wells", wells)
    labels = {**gds.labels(*tech.METAL1_TEXT), **gds.labels(*tech.METAL2_TEXT)}
    assert sorted(labels) == sorted(["DA", "DB", "GA", "GB", *sources])
    for name, (x, y) in gds.labels(*tech.METAL2_TEXT).items():
        assert gds.touching(tech.METAL2, x, y) == 1, name
    for name, (x, y) in gds.labels(*tech.METAL1_TEXT).items():
        assert gds.touching(tech.METAL1, x, y) == 1, name
    assert netlist_lines(netlist)[0] == [".subckt", "cell", "DA", "DB", "GA", "GB", *sources]


def test_netlist_devices(cell):
    _, netlist = cell(*PAIR, "--style", "ccent", "--dummies", "1", "--wells", "split")
    lines = netlist_lines(netlist)
    assert lines[1] == ["XA", "DA", "GA", "SA", "SA", "sg13_hv_pmos", "w=6u", "l=1u", "ng=4"]
    assert lines[2] == ["XB", "DB", "GB", "SB", "SB", "sg13_hv_pmos", "w=6u", "l=1u", "ng=4"]

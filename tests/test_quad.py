# ------------------------------------------------------------------------------
# test_quad.py   hand checks of the cross-coupled quad read back from GDS
# ------------------------------------------------------------------------------
import klayout.db as db
import pytest

from arclad import tech
from conftest import run_arclad, stops_cleanly

QUAD   = ["quad", "--dev", "sg13_hv_pmos", "--w", "8u", "--l", "0.5u", "--nf", "8"]
LAYERS = (tech.ACTIV, tech.GATPOLY, tech.CONT, tech.METAL1, tech.VIA1, tech.METAL2, tech.PSD, tech.NWELL)


def gates_by_net(gds):
    """Gate areas (GatPoly over Activ) grouped by the net of their poly."""
    nets = gds.nets()
    grouped = {}
    for gate in gds.gates().each():
        name = nets.name(tech.GATPOLY, gate.bbox().center())
        grouped.setdefault(name, []).append(gate.bbox())
    return grouped


def turned(boxes, centre):
    turn = db.Trans(db.Trans.R180, 2 * centre.x, 2 * centre.y)
    return sorted(str(box.transformed(turn)) for box in boxes)


def centre_of(gds):
    """Centre of the shared n-well, which spans both rows."""
    return gds.region(*tech.NWELL).bbox().center()


# ------------------------------------------------------------------------------
# Devices and symmetry
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("dummies", [0, 1, 2])
def test_each_device_has_its_gate_area(cell, dummies):
    gds, _ = cell(*QUAD, "--dummies", str(dummies))
    grouped = gates_by_net(gds)
    assert sorted(grouped) == (["N", "P", "S"] if dummies else ["N", "P"])
    for net in "NP":
        assert len(grouped[net]) == 8
        assert sum(box.area() for box in grouped[net]) == 8000 * 500
    if dummies:
        assert len(grouped["S"]) == 4 * dummies


def test_gates_of_each_device_are_point_symmetric(cell):
    gds, _ = cell(*QUAD)
    grouped = gates_by_net(gds)
    centre = centre_of(gds)
    for net in grouped:
        assert turned(grouped[net], centre) == sorted(str(box) for box in grouped[net]), net


def test_devices_sit_on_the_diagonals(cell):
    """Read left to right, the bottom row runs A B A B and the top row B A B A."""
    gds, _ = cell(*QUAD, "--nf", "8", "--dummies", "0")
    grouped = gates_by_net(gds)
    centre = centre_of(gds)
    rows = {"bottom": [], "top": []}
    for net, boxes in grouped.items():
        device = "A" if net == "N" else "B"
        for box in boxes:
            rows["bottom" if box.center().y < centre.y else "top"].append((box.left, device))
    bottom = "".join(device for _, device in sorted(rows["bottom"]))
    top = "".join(device for _, device in sorted(rows["top"]))
    assert bottom == "AABBAABB"
    assert top == "BBAABBAA"


def test_whole_drawing_is_point_symmetric(cell):
    gds, _ = cell(*QUAD)
    centre = centre_of(gds)
    turn = db.Trans(db.Trans.R180, 2 * centre.x, 2 * centre.y)
    for layer in LAYERS:
        region = gds.region(*layer)
        assert not region.is_empty(), layer
        assert (region.transformed(turn) ^ region).is_empty(), layer


def test_a_moved_finger_breaks_the_symmetry_check(cell):
    """The symmetry comparison above sees a one-grid shift of one gate."""
    gds, _ = cell(*QUAD)
    grouped = gates_by_net(gds)
    centre = centre_of(gds)
    moved = list(grouped["N"])
    moved[0] = moved[0].moved(5, 0)
    assert turned(moved, centre) != sorted(str(box) for box in moved)


# ------------------------------------------------------------------------------
# Ports and netlist
# ------------------------------------------------------------------------------

def test_ports_are_labelled_on_their_metal(cell):
    gds, _ = cell(*QUAD)
    for text, metal, names in ((tech.METAL2_TEXT, tech.METAL2, {"P", "N"}), (tech.METAL1_TEXT, tech.METAL1, {"S"})):
        labels = gds.labels(*text)
        assert set(labels) == names
        for x, y in labels.values():
            assert gds.touching(metal, x, y) == 1


def test_netlist_is_cross_coupled(cell):
    _, netlist = cell(*QUAD, "--dummies", "1")
    lines = [line.split() for line in netlist.splitlines() if line and not line.startswith("*")]
    assert lines[0] == [".subckt", "cell", "P", "N", "S"]
    assert lines[1] == ["XA", "P", "N", "S", "S", "sg13_hv_pmos", "w=8u", "l=0.5u", "ng=8"]
    assert lines[2] == ["XB", "N", "P", "S", "S", "sg13_hv_pmos", "w=8u", "l=0.5u", "ng=8"]
    assert lines[3] == ["XDUMMY", "S", "S", "S", "S", "sg13_hv_pmos", "w=4u", "l=0.5u", "ng=4"]
    assert lines[4] == [".ends", "cell"]


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("arguments", [
    QUAD[:-1] + ["6"],
    ["quad", "--dev", "sg13_hv_pmos", "--w", "9u", "--l", "0.5u", "--nf", "3"],
    QUAD + ["--dummies", "-1"],
    QUAD[:-2],
])
def test_bad_input_stops_cleanly(tmp_path, arguments):
    result = run_arclad("prim", *arguments, "--out", str(tmp_path / "out" / "cell"))
    stops_cleanly(result, tmp_path)


def test_least_quad_builds(tmp_path):
    result = run_arclad("prim", *QUAD[:-1], "4", "--dummies", "0", "--out", str(tmp_path / "cell"))
    assert result.returncode == 0, result.stderr


# ------------------------------------------------------------------------------
# Crossed straps
# ------------------------------------------------------------------------------

def test_an_odd_count_of_units_on_a_row_crosses_the_straps():
    from arclad.prim import quad, sizes
    odd = quad.Plan(sizes.check("sg13_hv_pmos", "24u", "0.4u", 6), 1)
    even = quad.Plan(sizes.check("sg13_hv_pmos", "8u", "0.5u", 8), 1)
    assert (odd.crossed, even.crossed) == (True, False)
    assert quad.bottom_row(odd).gates[1:-1] == ["N", "N", "P", "P", "N", "N"]

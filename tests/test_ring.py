# ------------------------------------------------------------------------------
# test_ring.py   hand checks and bad inputs of the guard ring
# ------------------------------------------------------------------------------
from pathlib import Path

import klayout.db as db
import pytest

from arclad import tech
from arclad.prim import ring, row
from conftest import Readback, run_arclad, stops_cleanly

PAIR  = ["pair", "--dev", "sg13_hv_pmos", "--w", "6u", "--l", "1u", "--nf", "4", "--style", "ccent"]
CASES = Path(__file__).parent / "cases"
IMPLANT = {"sub": tech.PSD, "nwell": tech.NWELL}


@pytest.fixture
def inner(tmp_path):
    """A split-well pair to wrap, built into its own folder."""
    out = tmp_path / "inner" / "pair"
    result = run_arclad("prim", *PAIR, "--wells", "split", "--out", str(out))
    assert result.returncode == 0, result.stderr
    return out.with_suffix(".gds")


def wrap(tmp_path, around, *arguments):
    out = tmp_path / "ring" / "ringed"
    return run_arclad("prim", "ring", "--around", str(around), *arguments, "--out", str(out)), out


def ring_only(ringed, wrapped, layer):
    return ringed.region(*layer) - wrapped.region(*layer)


def hole_box(polygon):
    box = db.Box()
    for point in polygon.each_point_hole(0):
        box += point
    return box


# ------------------------------------------------------------------------------
# One closed loop round the wrapped cell
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["sub", "nwell"])
def test_ring_is_one_closed_loop_round_the_cell(tmp_path, inner, kind):
    result, out = wrap(tmp_path, inner, "--kind", kind)
    assert result.returncode == 0, result.stderr
    ringed, wrapped = Readback(out.with_suffix(".gds")), Readback(inner)
    box = wrapped.cell.bbox()
    for layer in (tech.ACTIV, tech.METAL1, IMPLANT[kind]):
        loops = list(ring_only(ringed, wrapped, layer).each())
        assert len(loops) == 1, layer
        assert loops[0].holes() == 1, layer
        hole = hole_box(loops[0])
        assert hole.contains(box.p1) and hole.contains(box.p2), layer


def ring_contacts(tmp_path, inner, kind):
    """Outer box and hole box of the ring's Activ, and the boxes of its contacts."""
    _, out = wrap(tmp_path, inner, "--kind", kind)
    ringed, wrapped = Readback(out.with_suffix(".gds")), Readback(inner)
    loop = next(ring_only(ringed, wrapped, tech.ACTIV).each())
    contacts = [shape.bbox() for shape in ring_only(ringed, wrapped, tech.CONT).each()]
    return loop.bbox(), hole_box(loop), contacts


@pytest.mark.parametrize("kind", ["sub", "nwell"])
def test_contacts_run_all_round(tmp_path, inner, kind):
    """No stretch of the ring's Activ is longer than one contact pitch without a contact."""
    outer, hole, contacts = ring_contacts(tmp_path, inner, kind)
    sides = {
        "bottom": sorted(box.left for box in contacts if box.top <= hole.bottom),
        "top":    sorted(box.left for box in contacts if box.bottom >= hole.top),
        "left":   sorted(box.bottom for box in contacts if box.right <= hole.left),
        "right":  sorted(box.bottom for box in contacts if box.left >= hole.right),
    }
    reach = row.CONT_PITCH + row.TIE_HEIGHT
    for side, starts in sides.items():
        low, high = (outer.left, outer.right) if side in ("bottom", "top") else (hole.bottom, hole.top)
        assert starts, side
        assert starts[0] - low <= reach and high - starts[-1] <= reach, side
        assert max(b - a for a, b in zip(starts, starts[1:])) == row.CONT_PITCH, side


@pytest.mark.parametrize("kind", ["sub", "nwell"])
def test_contacts_fill_each_side_from_corner_to_corner(tmp_path, inner, kind):
    """Each line ends in the corners, and each column starts one contact space from the line."""
    outer, hole, contacts = ring_contacts(tmp_path, inner, kind)
    space = tech.nm(tech.CONT_SPACE)
    lines = ([box for box in contacts if box.top <= hole.bottom], [box for box in contacts if box.bottom >= hole.top])
    for line in lines:
        starts = sorted(box.left for box in line)
        assert starts[0] == outer.left + row.CONT_ACTIV
        assert starts[-1] == outer.right - row.CONT_ACTIV - row.CONT
        assert {b - a for a, b in zip(starts, starts[1:])} == {row.CONT_PITCH}
    for column in ([box for box in contacts if box.right <= hole.left and box.bottom >= hole.bottom],
                   [box for box in contacts if box.left >= hole.right and box.bottom >= hole.bottom]):
        starts = sorted(box.bottom for box in column if box.top <= hole.top)
        assert starts[0] == hole.bottom - row.CONT_ACTIV + space
        assert starts[-1] + row.CONT == hole.top + row.CONT_ACTIV - space
        assert {b - a for a, b in zip(starts, starts[1:])} == {row.CONT_PITCH}


@pytest.mark.parametrize("low, high, spare, fitted", [
    (0, 1000, -300, (-30, 1030)),
    (0, 1060, -300, (0, 1060)),
    (5, 1000, 380, (-25, 1035)),
], ids=["widened evenly", "already whole", "odd grid steps"])
def test_hole_is_widened_to_whole_pitches(low, high, spare, fitted):
    assert ring.fitted(low, high, spare) == fitted
    assert (fitted[1] - fitted[0] - spare) % row.CONT_PITCH == 0


@pytest.mark.parametrize("kind", ["sub", "nwell"])
def test_wrapped_cell_is_kept_whole(tmp_path, inner, kind):
    _, out = wrap(tmp_path, inner, "--kind", kind)
    ringed, wrapped = Readback(out.with_suffix(".gds")), Readback(inner)
    for layer in (tech.ACTIV, tech.GATPOLY, tech.CONT, tech.METAL1, tech.VIA1, tech.METAL2, tech.NWELL):
        assert (wrapped.region(*layer) - ringed.region(*layer)).is_empty(), layer
    assert wrapped.labels(*tech.METAL2_TEXT) == ringed.labels(*tech.METAL2_TEXT)


def test_ring_net_is_a_port_on_its_metal(tmp_path, inner):
    result, out = wrap(tmp_path, inner, "--kind", "nwell", "--net", "VGUARD")
    assert result.returncode == 0, result.stderr
    ringed = Readback(out.with_suffix(".gds"))
    x, y = ringed.labels(*tech.METAL1_TEXT)["VGUARD"]
    assert ringed.touching(tech.METAL1, x, y) == 1
    lines = [line.split() for line in out.with_suffix(".spice").read_text().splitlines()]
    assert [".subckt", "ringed", "DA", "DB", "GA", "GB", "SA", "SB", "VGUARD"] in lines
    assert ["Xpair", "DA", "DB", "GA", "GB", "SA", "SB", "pair"] in lines
    assert [".subckt", "pair", "DA", "DB", "GA", "GB", "SA", "SB"] in lines


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def broken(tmp_path, inner, case):
    """The --around file and extra options of one bad case."""
    if case == "missing gds":
        return tmp_path / "inner" / "absent.gds", ["--kind", "sub"]
    if case == "garbled gds":
        return CASES / "garbled_layout.txt", ["--kind", "sub"]
    if case == "missing netlist":
        inner.with_suffix(".spice").unlink()
    if case == "netlist without the cell":
        inner.with_suffix(".spice").write_text(".subckt other A B\n.ends other\n")
    if case == "unknown kind":
        return inner, ["--kind", "deep"]
    if case == "missing kind":
        return inner, []
    if case == "net is a port":
        return inner, ["--kind", "sub", "--net", "SA"]
    if case == "bad net name":
        return inner, ["--kind", "sub", "--net", "2VSS"]
    return inner, ["--kind", "sub"]


BAD = ["missing gds", "garbled gds", "missing netlist", "netlist without the cell", "unknown kind",
       "missing kind", "net is a port", "bad net name"]


@pytest.mark.parametrize("case", BAD)
def test_bad_input_stops_cleanly(tmp_path, inner, case):
    around, options = broken(tmp_path, inner, case)
    result, out = wrap(tmp_path, around, *options)
    stops_cleanly(result, out.parent)


def test_ring_named_as_the_wrapped_cell_stops(tmp_path, inner):
    out = tmp_path / "ring" / "pair"
    result = run_arclad("prim", "ring", "--around", str(inner), "--kind", "sub", "--out", str(out))
    assert result.returncode == 1
    assert "name" in result.stderr
    assert not out.parent.exists()

# ------------------------------------------------------------------------------
# test_nmos.py   NMOS finger rows, cells and pairs read back from GDS
# ------------------------------------------------------------------------------
import klayout.db as db
import pytest

from arclad import tech
from arclad.prim import row
from conftest import Readback, refuses_with, replaced, writes_both_views
from test_pair import fingers, netlist_lines, rotated

NMOS      = ["mos",  "--dev", "sg13_hv_nmos", "--w", "4u", "--l", "10u", "--nf", "2"]
NMOS_LONG = ["mos",  "--dev", "sg13_hv_nmos", "--w", "2u", "--l", "20u", "--nf", "1"]
PAIR      = ["pair", "--dev", "sg13_hv_nmos", "--w", "4u", "--l", "10u", "--nf", "4", "--style", "ccent",
             "--dummies", "1"]


def tap(gds):
    """p+ substrate tap: Activ under pSD."""
    return gds.region(*tech.ACTIV) & gds.region(*tech.PSD)


# ------------------------------------------------------------------------------
# Finger MOS
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, fingers_drawn, width, length", [
    (NMOS, 2, 2000, 10000), (NMOS_LONG, 1, 2000, 20000)], ids=["nmos", "nmos_long"])
def test_gate_area_and_finger_count(cell, arguments, fingers_drawn, width, length):
    gds, _ = cell(*arguments)
    gates = list(gds.gates().each())
    assert len(gates) == fingers_drawn
    for gate in gates:
        box = gate.bbox()
        assert (box.width(), box.height()) == (length, width)


def test_gates_are_n_type_in_thick_oxide(cell):
    gds, _ = cell(*NMOS)
    gates = gds.gates()
    assert gds.region(*tech.NWELL).is_empty()
    assert (gates & gds.region(*tech.PSD)).is_empty()
    assert (gates - gds.region(*tech.THICKGATEOX)).is_empty()
    assert (gds.region(*tech.ACTIV) - gds.region(*tech.THICKGATEOX)).is_empty()


def test_substrate_tap_below_the_row_is_the_bulk(cell):
    gds, _ = cell(*NMOS)
    taps = list(tap(gds).each())
    assert len(taps) == 1
    row = (gds.region(*tech.ACTIV) - tap(gds)).bbox()
    box = taps[0].bbox()
    assert box.top < row.bottom and (box.left, box.right) == (row.left, row.right)
    x, y = gds.labels(*tech.METAL1_TEXT)["B"]
    assert box.contains(db.Point(x, y))
    assert gds.nets().name(tech.METAL1, db.Point(x, y)) == "B"


def test_ports_are_labelled_on_metal(cell):
    gds, _ = cell(*NMOS)
    tracks = gds.labels(*tech.METAL2_TEXT)
    assert sorted(tracks) == ["D", "G", "S"]
    assert sorted(gds.labels(*tech.METAL1_TEXT)) == ["B"]
    for name, (x, y) in tracks.items():
        assert gds.touching(tech.METAL2, x, y) == 1, name


def test_netlist_has_its_own_bulk(cell):
    _, netlist = cell(*NMOS)
    lines = netlist_lines(netlist)
    assert lines[0] == [".subckt", "cell", "D", "G", "S", "B"]
    assert lines[1] == ["XM1", "D", "G", "S", "B", "sg13_hv_nmos", "w=4u", "l=10u", "ng=2"]


def test_row_in_another_canvas_returns_its_outline(tmp_path):
    canvas = row.Canvas("block")
    strips = row.Strips()
    line = row.Row(gates=["VSS", "G", "G", "VSS"], diffusions=["VSS", "VSS", "D", "VSS", "VSS"], bus="VSS",
                   finger_width=2000, length=1000, x=5000, device=row.NMOS)
    outline = db.Box(*row.draw_row(canvas, line, strips))
    canvas.write(tmp_path / "block.gds")
    gds = Readback(tmp_path / "block.gds")
    assert gds.region(*tech.THICKGATEOX).bbox() == outline
    for layer in (tech.ACTIV, tech.GATPOLY, tech.CONT, tech.PSD):
        assert (gds.region(*layer) - db.Region(outline)).is_empty(), layer
    assert sorted(strips.starts) == ["D", "G"]
    tie = db.Box(*line.tie)
    assert (db.Region(tie) - gds.region(*tech.METAL1)).is_empty()
    assert (db.Region(tie) - gds.region(*tech.PSD)).is_empty()


# ------------------------------------------------------------------------------
# Pair
# ------------------------------------------------------------------------------

def test_pair_is_common_centroid(cell):
    gds, _ = cell(*PAIR)
    named = fingers(gds)
    assert [owner for owner, _ in named] == ["dummy", "A", "A", "B", "B", "B", "B", "A", "A", "dummy"]
    centre = gds.gates().bbox().center()
    for device in ("A", "B", "dummy"):
        boxes = [box for owner, box in named if owner == device]
        assert rotated(boxes, centre) == sorted(boxes, key=str), device
    for device in "AB":
        assert sum(box.area() for owner, box in named if owner == device) == 4000 * 10000


def test_pair_source_is_the_tap(cell):
    gds, netlist = cell(*PAIR)
    assert gds.region(*tech.NWELL).is_empty()
    assert (gds.gates() & gds.region(*tech.PSD)).is_empty()
    x, y = gds.labels(*tech.METAL1_TEXT)["S"]
    assert tap(gds).bbox().contains(db.Point(x, y))
    lines = netlist_lines(netlist)
    assert lines[0] == [".subckt", "cell", "DA", "DB", "GA", "GB", "S"]
    assert lines[1] == ["XA", "DA", "GA", "S", "S", "sg13_hv_nmos", "w=4u", "l=10u", "ng=4"]
    assert lines[3] == ["XDUMMY_S", "S", "S", "S", "S", "sg13_hv_nmos", "w=2u", "l=10u", "ng=2"]


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

BAD = {
    "finger below least width": (replaced(NMOS, "--w", "0.58u"), "finger width 0.29 um is below 0.3 um"),
    "length below model":       (replaced(NMOS, "--l", "0.4u"),
                                 "l 0.4 um is below 0.45 um, the least length of sg13_hv_nmos (Gat.a3)"),
    "finger above tie reach":   (replaced(NMOS_LONG, "--w", "19.565u"),
                                 "the reach of the cell's substrate tie (LU.b)"),
    "width off grid":           (replaced(NMOS, "--w", "4.002u"), "off the 5 nm grid (OffGrid)"),
    "pair in split wells":      (PAIR + ["--wells", "split"], "--wells split needs n-wells"),
    "ccent pair of two":        (replaced(PAIR, "--nf", "2"), "--style ccent needs nf a multiple of 4"),
    "quad":                     (["quad", *NMOS[1:]], "unknown device 'sg13_hv_nmos'"),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_input_stops_with_its_reason(tmp_path, case):
    refuses_with(tmp_path, *BAD[case])


GOOD = {
    "least length":  replaced(NMOS, "--l", "0.45u"),
    "least finger":  replaced(NMOS, "--w", "0.6u"),
    "widest finger": replaced(NMOS_LONG, "--w", "19.56u"),
}


@pytest.mark.parametrize("case", sorted(GOOD))
def test_good_input_writes_both_views(tmp_path, case):
    writes_both_views(tmp_path, GOOD[case])

# ------------------------------------------------------------------------------
# test_lpf5_layout.py   labels, edges and extent of the filter layout
# ------------------------------------------------------------------------------
import collections

import klayout.db as db
import pytest

from arclad.block import lpf5, lpf5_layout

PORTS    = set(lpf5.PORTS)
PROBED   = {"VINT", "VCM"}
MATCHED  = ("lpf5_Md", "lpf5_M1", "lpf5_MCA", "lpf5_fdai1", "lpf5_M5", "lpf5_MCB", "lpf5_fdai2", "lpf5_M9", "lpf5_MCC",
            "lpf5_M11")
TOP      = {"INP", "INN", "VCM", "SLEEP", "IBIAS", "VDD", "VSS"}
BOTTOM   = {"OUTP", "OUTN"}
EDGE_UM  = 5.0
AREA_MOST_UM2 = 300_000


@pytest.fixture(scope="module")
def block(lpf5_netlist):
    """The layout that the session's build of the filter wrote beside its netlist."""
    layout = db.Layout()
    layout.read(str(lpf5_netlist[1].with_suffix(".gds")))
    return layout


def labels(layout):
    """Label texts of the top cell with their positions in um."""
    found = collections.defaultdict(list)
    top = layout.top_cell()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text_string].append(shape.text_dpos)
    return found


def test_one_top_cell_placing_each_matched_part_once(block):
    tops = list(block.each_top_cell())
    assert len(tops) == 1
    placed = [block.cell(instance.cell_index).name for instance in block.top_cell().each_inst()]
    assert sorted(placed) == sorted(MATCHED)
    assert all(block.cell(name).child_cells() == 0 for name in placed)


def test_every_port_and_probe_is_labelled_once(block):
    found = labels(block)
    assert set(found) == PORTS | PROBED
    assert all(len(places) == 1 for places in found.values()), found


def test_ports_lie_on_their_edges(block):
    box = block.top_cell().dbbox()
    found = labels(block)
    for net in TOP:
        assert box.top - found[net][0].y <= EDGE_UM, net
    for net in BOTTOM:
        assert found[net][0].y - box.bottom <= EDGE_UM, net


def test_the_p_half_lies_left_of_the_axis(block):
    found = labels(block)
    assert found["INP"][0].x < 0 < found["INN"][0].x
    assert found["OUTP"][0].x < 0 < found["OUTN"][0].x


def test_the_block_is_under_the_stretch_area(block):
    box = block.top_cell().dbbox()
    assert box.width() * box.height() < AREA_MOST_UM2


def test_the_parts_run_down_the_axis_in_the_floorplan_order(sizing):
    canvas = lpf5_layout.layout("lpf5", sizing, lpf5.mirror(sizing), lpf5.capacitors(sizing))
    order = ["header", "Md", "M1", "C1", "FDAI 1", "M5", "C3", "FDAI 2", "M9", "M11", "C5"]
    tops = [canvas.parts[name].top for name in order]
    assert tops == sorted(tops, reverse=True)
    for name in order[1:]:
        box = canvas.parts[name]
        assert abs(box.left + box.right) <= 2 * lpf5_layout.row.TRACK_PITCH, name

# ------------------------------------------------------------------------------
# test_fdai_layout.py   hand checks of the FDAI layout read back from GDS
# ------------------------------------------------------------------------------
import klayout.db as db
import pytest

from arclad import tech
from arclad.prim import caparray
from conftest import Readback

STACK  = (tech.GATPOLY, tech.CONT, tech.METAL1, tech.VIA1, tech.METAL2, tech.VIA2, tech.METAL3)
TEXTS  = ((tech.METAL1_TEXT, tech.METAL1), (tech.METAL2_TEXT, tech.METAL2), (tech.METAL3_TEXT, tech.METAL3))
LABELS = {"XP": tech.METAL2_TEXT, "XN": tech.METAL2_TEXT, "ZP": tech.METAL2_TEXT, "ZN": tech.METAL2_TEXT,
          "YP": tech.METAL3_TEXT, "YN": tech.METAL3_TEXT, "G": tech.METAL2_TEXT, "VSS": tech.METAL2_TEXT}


@pytest.fixture(scope="module", params=[1, 2])
def built(request, sizing, fdai_gds):
    return Readback(fdai_gds(request.param)), sizing, request.param


def outer_and_hole(polygon):
    hole = db.Box()
    for point in polygon.each_point_hole(0):
        hole += point
    return polygon.bbox(), hole


# ------------------------------------------------------------------------------
# Wells
# ------------------------------------------------------------------------------

def test_wells_keep_their_space(built):
    gds, _, _ = built
    wells = gds.region(*tech.NWELL)
    assert wells.count() == 56
    assert wells.space_check(tech.nm(tech.NWELL_SPACE_OTHER)).is_empty()


def test_each_well_is_tied_to_a_source_net(built):
    """Seven wells for each source of a gyrator pair and fourteen for each of the positive Gm pair."""
    gds, _, _ = built
    nets = gds.nets(STACK, TEXTS)
    ties = gds.region(*tech.ACTIV) - gds.region(*tech.PSD)
    found = {}
    for well in gds.region(*tech.NWELL).each():
        tie = ties & db.Region(well)
        assert tie.count() == 1
        net = nets.name(tech.METAL1, tie.bbox().center())
        found[net] = found.get(net, 0) + 1
    assert found == {"XP": 7, "XN": 7, "ZP": 7, "ZN": 7, "YP": 14, "YN": 14}


# ------------------------------------------------------------------------------
# Ring, array and labels
# ------------------------------------------------------------------------------

def test_one_closed_ring_encloses_every_device(built):
    gds, _, _ = built
    taps = (gds.region(*tech.ACTIV) & gds.region(*tech.PSD)) - gds.region(*tech.NWELL) - gds.region(*tech.GATPOLY)
    loops = [polygon for polygon in taps.each() if polygon.holes()]
    assert len(loops) == 1 and loops[0].holes() == 1
    _, hole = outer_and_hole(loops[0])
    devices = gds.gates() + gds.region(*tech.MIM)
    assert hole.contains(devices.bbox().p1) and hole.contains(devices.bbox().p2)
    for layer in (tech.METAL1, tech.CONT):
        assert not (gds.region(*layer) & taps).is_empty()


def test_array_holds_the_netlists_units(built):
    gds, sizing, index = built
    plan = caparray.differential_plan(sizing["capacitors"][f"CY{index}"]["differential_f"])
    units = list(gds.region(*tech.MIM).each())
    assert len(units) == plan.cells == {1: 32, 2: 24}[index]
    assert {(unit.bbox().width(), unit.bbox().height()) for unit in units} == {(plan.width, plan.length)}


def test_ports_and_inner_nodes_are_labelled_on_their_metal(built):
    gds, _, _ = built
    nets = gds.nets(STACK, TEXTS)
    metals = dict((text, metal) for text, metal in TEXTS)
    for name, layer in LABELS.items():
        labels = gds.labels(*layer)
        assert name in labels, name
        x, y = labels[name]
        assert nets.name(metals[layer], db.Point(x, y)) == name

# ------------------------------------------------------------------------------
# test_mos.py   hand checks of the finger MOS read back from GDS
# ------------------------------------------------------------------------------
import pytest

from arclad import tech

SIZES = [("12u", "0.5u", 4, 12000, 500), ("0.9u", "0.4u", 3, 900, 400), ("19.56u", "2u", 1, 19560, 2000)]


@pytest.mark.parametrize("width, length, fingers, width_nm, length_nm", SIZES)
def test_gate_area_and_finger_count(cell, width, length, fingers, width_nm, length_nm):
    gds, _ = cell("mos", "--dev", "sg13_hv_pmos", "--w", width, "--l", length, "--nf", str(fingers))
    gates = list(gds.gates().each())
    assert len(gates) == fingers
    assert gds.gates().area() == width_nm * length_nm
    for gate in gates:
        box = gate.bbox()
        assert (box.width(), box.height()) == (length_nm, width_nm // fingers)


def test_netlist_matches_parameters(cell):
    _, netlist = cell("mos", "--dev", "sg13_hv_pmos", "--w", "12u", "--l", "0.5u", "--nf", "4")
    lines = [line.split() for line in netlist.splitlines() if line and not line.startswith("*")]
    assert lines[0] == [".subckt", "cell", "D", "G", "S"]
    assert lines[1] == ["XM1", "D", "G", "S", "S", "sg13_hv_pmos", "w=12u", "l=0.5u", "ng=4"]
    assert lines[2] == [".ends", "cell"]


def test_ports_are_labelled_on_metal(cell):
    gds, _ = cell("mos", "--dev", "sg13_hv_pmos", "--w", "12u", "--l", "0.5u", "--nf", "4")
    labels = {**gds.labels(*tech.METAL1_TEXT), **gds.labels(*tech.METAL2_TEXT)}
    assert sorted(labels) == ["D", "G", "S"]
    for name, (x, y) in gds.labels(*tech.METAL2_TEXT).items():
        assert gds.touching(tech.METAL2, x, y) == 1, name
    assert gds.touching(tech.METAL1, *labels["S"]) == 1


def test_every_gate_is_in_thick_oxide_and_well(cell):
    gds, _ = cell("mos", "--dev", "sg13_hv_pmos", "--w", "12u", "--l", "0.5u", "--nf", "4")
    gates = gds.gates()
    assert (gates - gds.region(*tech.THICKGATEOX)).is_empty()
    assert (gates - gds.region(*tech.NWELL)).is_empty()
    assert (gates - gds.region(*tech.PSD)).is_empty()


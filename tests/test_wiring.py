# ------------------------------------------------------------------------------
# test_wiring.py   differential wiring capacitance of an extracted netlist
# ------------------------------------------------------------------------------
import pytest

from arclad.bench import wiring

NETLIST = """* lpf5, extracted by Magic
Cw0 xap__a1 xan__b1 10e-15
Cw1 xap__a2 VSS 30e-15
Cw2 xan__b2 VSS 60e-15
Cw3 xap__a1 vint__c1 10e-15
Cw4 xap__a1 xap__a2 5e-15
Rw0 xap__a1 xap__a2 12.5
"""


def test_coupling_and_the_series_of_the_ground_capacitances():
    total, coupling, plus, minus = wiring.differential(wiring.capacitors(NETLIST), "xap", "xan")
    assert (coupling, plus, minus) == pytest.approx((10e-15, 40e-15, 60e-15))
    assert total == pytest.approx(10e-15 + 40e-15 * 60e-15 / 100e-15)


def test_the_halves_may_be_given_in_either_order():
    found = wiring.capacitors(NETLIST)
    assert wiring.differential(found, "xap", "xan")[0] == pytest.approx(wiring.differential(found, "xan", "xap")[0])


def test_a_capacitor_within_one_half_does_not_count():
    found = wiring.capacitors(NETLIST.replace("Cw4 xap__a1 xap__a2 5e-15", "Cw4 xap__a1 xap__a2 500e-15"))
    assert wiring.differential(found, "xap", "xan")[0] == pytest.approx(34e-15)


def test_a_net_without_capacitors_fails():
    with pytest.raises(wiring.WiringError, match="no capacitor on yap"):
        wiring.differential(wiring.capacitors(NETLIST), "yap", "yan")


@pytest.mark.parametrize("line, message", [("Cw9 xap__a1 10e-15", "unparsed capacitor line"),
                                           ("Cw9 xap__a1 xan__b1 ten", "unparsed capacitor value"),
                                           ("Cw9 xap__a1 xan__b1 -1e-15", "capacitor of")])
def test_a_garbled_capacitor_fails(line, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.capacitors(NETLIST + line + "\n")


def test_a_netlist_without_capacitors_fails():
    with pytest.raises(wiring.WiringError, match="no extracted capacitor"):
        wiring.capacitors("Rw0 a b 1\n")


def test_a_missing_netlist_fails(tmp_path, capsys):
    assert wiring.main([str(tmp_path / "none.spice")]) == 1
    assert "FAIL wiring" in capsys.readouterr().out

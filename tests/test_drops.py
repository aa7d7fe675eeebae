# ------------------------------------------------------------------------------
# test_drops.py   supply drops read from an extracted netlist
# ------------------------------------------------------------------------------
import pytest

from arclad.bench import drops

# ------------------------------------------------------------------------------
# A small extracted netlist: two fingers of MH, two VINT sources, two VSS drains
# ------------------------------------------------------------------------------

NETLIST = """* lpf5, extracted by Magic
.subckt lpf5 VDD VSS INP INN OUTP OUTN VCM SLEEP IBIAS
X0 vint__a1 IBIAS__b1 VDD__c1 VDD__c1 sg13_hv_pmos w=10u l=0.6u
X1 VDD__c2 IBIAS__b1 vint__a2 VDD__c2 sg13_hv_pmos w=10u l=0.6u
X2 xap__d1 xan__e1 vint__a3 vint__a3 sg13_hv_pmos w=9.04u l=0.4u
X3 nr__f1 nr__f1 vint__a4 vint__a4 sg13_hv_pmos w=6.78u l=0.4u
X4 vint__a5 vint__a5 vint__a5 vint__a5 sg13_hv_pmos w=9.04u l=0.4u
X5 VSS__g1 INP xap__d2 xap__d2 sg13_hv_pmos w=10u l=0.5u
X6 yap__h1 VSS VSS__g2 yap__h1 sg13_hv_pmos w=10u l=0.5u
X7 SLEEPB SLEEP VSS VSS sg13_hv_nmos w=0.5u l=0.45u
.ends lpf5
"""


def levels(**changes):
    values = {"vdd": 3.63, "vss": 0.0,
              "xdut.vdd__c1": 3.629, "xdut.vdd__c2": 3.6285,
              "xdut.vint__a1": 2.600, "xdut.vint__a2": 2.601,
              "xdut.vint__a3": 2.598, "xdut.vint__a4": 2.5995, "xdut.vint__a5": 2.5,
              "xdut.vss__g1": 0.002, "xdut.vss__g2": 0.003}
    values.update(changes)
    return values


def test_drops_are_taken_at_the_extreme_terminals():
    result = drops.drops(drops.devices(NETLIST), levels())
    assert result["vdd_drop_mv"] == pytest.approx(1.5)
    assert result["vint_drop_mv"] == pytest.approx(3.0)
    assert result["vss_drop_mv"] == pytest.approx(3.0)
    assert result["drop_total_mv"] == pytest.approx(7.5)


def test_the_dummy_on_vint_is_not_a_source():
    result = drops.drops(drops.devices(NETLIST), levels(**{"xdut.vint__a5": 1.0}))
    assert result["vint_drop_mv"] == pytest.approx(3.0)


@pytest.mark.parametrize("first, second, expected", [(3.629, 3.6285, 1.5), (3.6285, 3.629, 1.5)])
def test_the_lowest_mh_source_is_taken_in_either_order(first, second, expected):
    values = levels(**{"xdut.vdd__c1": first, "xdut.vdd__c2": second})
    assert drops.drops(drops.devices(NETLIST), values)["vdd_drop_mv"] == pytest.approx(expected)


@pytest.mark.parametrize("first, second", [(2.600, 2.601), (2.601, 2.600)])
def test_the_highest_mh_drain_is_taken_in_either_order(first, second):
    values = levels(**{"xdut.vint__a1": first, "xdut.vint__a2": second})
    assert drops.drops(drops.devices(NETLIST), values)["vint_drop_mv"] == pytest.approx(3.0)


@pytest.mark.parametrize("first, second", [(0.002, 0.003), (0.003, 0.002)])
def test_the_highest_vss_drain_is_taken_in_either_order(first, second):
    values = levels(**{"xdut.vss__g1": first, "xdut.vss__g2": second})
    assert drops.drops(drops.devices(NETLIST), values)["vss_drop_mv"] == pytest.approx(3.0)


@pytest.mark.parametrize("total, verdict", [(19.99, "PASS"), (20.0, "FAIL"), (20.01, "FAIL")])
def test_the_sum_passes_only_below_the_limit(total, verdict):
    assert drops.verdict({"drop_total_mv": total}).startswith(verdict)


def test_a_missing_voltage_fails():
    values = levels()
    del values["xdut.vss__g2"]
    with pytest.raises(drops.DropError, match="no voltage for VSS__g2"):
        drops.drops(drops.devices(NETLIST), values)


def test_a_netlist_without_mh_fails():
    text = "\n".join(line for line in NETLIST.splitlines() if "IBIAS__b1" not in line)
    with pytest.raises(drops.DropError, match="no MH"):
        drops.drops(drops.devices(text), levels())


def test_a_garbled_device_line_fails():
    with pytest.raises(drops.DropError, match="unparsed device line"):
        drops.devices(NETLIST.replace("X6 yap__h1 VSS VSS__g2 yap__h1 sg13_hv_pmos", "X6 yap__h1 sg13_hv_pmos"))


def test_a_netlist_without_devices_fails():
    with pytest.raises(drops.DropError, match="no MOS device"):
        drops.devices("* empty\n.subckt lpf5 VDD VSS\n.ends\n")


def test_a_missing_netlist_fails(tmp_path):
    assert drops.main(["--netlist", str(tmp_path / "none.spice"), "--work", str(tmp_path / "run")]) == 1

# ------------------------------------------------------------------------------
# test_wells.py   n-well junctions of the drawn filter
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from arclad import spice
from arclad.bench import run, wells
from cases import wells_cases

ROOT      = Path(__file__).resolve().parents[1]
GDS       = ROOT / "build" / "lpf5.gds"
EXTRACTED = ROOT / "build" / "extracted" / "lpf5.spice"
AC        = ROOT / "benches" / "ac.sp"

X_LEVEL   = 1.60
Y_LEVEL   = 0.835
AGREEMENT = 0.02

# The junctions' reverse current moves no level by more than this, in V.
LEVEL_AGREEMENT = 1e-3

# The well of the design review and its junction at two levels in fF, which
# the review gives as about these figures.
REVIEW_AREA      = 103.0
REVIEW_PERIMETER = 41.0
REVIEW_FIGURES   = {1.63: 20.8, 0.81: 24.0}
REVIEW_AGREEMENT = 0.005

# Area in um2 and perimeter in um of each core well of the drawn filter.
CORE_WELL = (81.7036, 37.6)

# Range of the drawn core nodes, wide of the design review's six wells of about 100 um2 a side.
LEAST_WELLS, MOST_WELLS = 4, 20
LEAST_AREA,  MOST_AREA  = 50.0, 150.0

# The nets of the sense and the VCM replica that carry no label in the drawn
# filter, and the wells of each.
SENSE_WELLS = {"ct1": 1, "ct2": 1, "cg3": 3, "cvb": 2, "nr": 1}


# ------------------------------------------------------------------------------
# Kit junction
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("volts, femtofarads", REVIEW_FIGURES.items())
def test_the_design_review_well(volts, femtofarads):
    figure = wells.junction(REVIEW_AREA, REVIEW_PERIMETER, volts) * 1e15
    assert figure == pytest.approx(femtofarads, rel=REVIEW_AGREEMENT)


def kit_deck(area, perimeter, volts):
    return "\n".join(["* one ddnwpsub at one level",
                      ".lib cornerMOShv.lib mos_tt",
                      ".lib cornerCAP.lib cap_typ",
                      ".lib cornerRES.lib res_typ",
                      wells.LIBRARY,
                      ".temp 27",
                      f"VW W 0 dc {volts:g} ac 1",
                      f"XW W 0 ddnwpsub ab={area * 1e-12:.9g} pb={perimeter * 1e-6:.9g}",
                      ".control",
                      "ac lin 1 1meg 1meg",
                      "let junction = -imag(i(vw)) / (2 * pi * 1e6)",
                      'echo "junction $&junction"',
                      ".endc",
                      ".end", ""])


@pytest.mark.parametrize("area, perimeter", [(REVIEW_AREA, REVIEW_PERIMETER), CORE_WELL])
@pytest.mark.parametrize("volts", [X_LEVEL, Y_LEVEL])
def test_the_closed_form_meets_ngspice(area, perimeter, volts, tmp_path):
    (simulated,) = spice.echoed(spice.run(kit_deck(area, perimeter, volts), tmp_path), "junction", 1)
    closed = wells.junction(area, perimeter, volts)
    print(f"{area:g} um2, {perimeter:g} um at {volts:g} V: "
          f"closed form {closed * 1e15:.3f} fF, ngspice {simulated * 1e15:.3f} fF")
    assert closed == pytest.approx(simulated, rel=AGREEMENT)


def test_a_well_at_the_substrate_level_is_the_zero_bias_junction():
    expected = wells.AREA_CJ * 10 + wells.EDGE_CJSW * 20 + wells.CORNER_CJSW * wells.CORNER_PJ
    assert wells.junction(10, 20, 0.0) == pytest.approx(expected)


@pytest.mark.parametrize("area, perimeter, volts", [(10, 20, -1e-6), (10, 20, math.nan), (-1e-6, 20, 1.0),
                                                    (10, -1e-6, 1.0), (10, math.inf, 1.0)])
def test_a_level_or_size_past_the_reverse_junction_fails(area, perimeter, volts):
    with pytest.raises(wells.WellError, match="outside the reverse-biased junction"):
        wells.junction(area, perimeter, volts)


# ------------------------------------------------------------------------------
# Small drawn case
# ------------------------------------------------------------------------------

@pytest.fixture
def small(tmp_path):
    return wells_cases.draw(tmp_path / "small.gds")


@pytest.fixture
def netlist():
    return wells.parse(wells_cases.NETLIST.read_text())


def test_the_small_case_reads_each_half(small):
    area, perimeter = wells_cases.area_and_perimeter()
    halves = wells.core(wells.read(small))
    for plus, minus in halves.values():
        for half in (plus, minus):
            assert (half.count, half.area, half.perimeter) == pytest.approx(
                (wells_cases.WELLS_PER_NET, 2 * area, 2 * perimeter))


def test_the_differential_figure_is_the_halves_in_series(small):
    halves = wells.core(wells.read(small))
    levels = {net: X_LEVEL for pair in wells.NODES.values() for net in pair} | {"xan": Y_LEVEL}
    plus, minus, differential = wells.figures(halves, levels)["XA"]
    area, perimeter = wells_cases.area_and_perimeter()
    assert plus == pytest.approx(2 * wells.junction(area, perimeter, X_LEVEL))
    assert minus == pytest.approx(2 * wells.junction(area, perimeter, Y_LEVEL))
    assert differential == pytest.approx(plus * minus / (plus + minus))


def test_levels_are_taken_in_either_case(small):
    halves = wells.core(wells.read(small))
    lower = wells.figures(halves, {net: Y_LEVEL for pair in wells.NODES.values() for net in pair})
    upper = wells.figures(halves, {net.upper(): Y_LEVEL for pair in wells.NODES.values() for net in pair})
    assert lower == upper


def test_a_missing_level_fails(small):
    levels = {net: X_LEVEL for pair in wells.NODES.values() for net in pair if net != "ybn"}
    with pytest.raises(wells.WellError, match="no level for ybn of core node YB"):
        wells.figures(wells.core(wells.read(small)), levels)


def test_the_unlabelled_net_is_tied_through_its_piece_name(small, netlist):
    ties = wells.tie(wells.read(small), netlist)
    unlabelled = [item for item in ties if item.well.net is None]
    assert {item.node for item in unlabelled} == {"ct1__w_n9999_12001t2"}
    assert all("in steps of 0.005 um" in item.how for item in unlabelled)
    assert {item.node for item in ties if item.net == "outp"} == {"OUTP"}
    assert {item.node for item in ties if item.net == "xap"} == {"xap"}


def test_names_in_steps_of_10_nm_are_read_as_such(tmp_path):
    drawn = wells.read(wells_cases.draw(tmp_path / "coarse.gds", origin=wells_cases.COARSE_ORIGIN))
    ties = wells.tie(drawn, wells.parse(wells_cases.coarse()))
    assert {item.how for item in ties if item.well.net is None} == {
        "piece name ct1__w_n4999_6001t2, in steps of 0.01 um"}


def junction_lines(text):
    return [line for line in text.splitlines() if line.split()[3:4] == [wells.JUNCTION]]


def test_the_copy_holds_one_junction_for_each_well(small, netlist):
    drawn = wells.read(small)
    copy = wells.annotated(netlist, wells.tie(drawn, netlist))
    added = junction_lines(copy)
    assert len(added) == len(drawn) == len(wells_cases.NETS) * wells_cases.WELLS_PER_NET
    assert all(line.split()[2] == "VSS" for line in added)
    lines = copy.splitlines()
    assert lines.index(added[-1]) == lines.index(".ends lpf5") - 1
    assert lines.index(wells.LIBRARY) < lines.index(".subckt lpf5 VDD VSS INP INN OUTP OUTN VCM SLEEP IBIAS")


def test_the_copy_loads_the_junctions_through_the_bench_deck(small, netlist, tmp_path):
    copy = tmp_path / "copy.spice"
    copy.write_text(wells.annotated(netlist, wells.tie(wells.read(small), netlist)))
    figures = run.simulate(wells_cases.BENCH, copy, run.Corner(), tmp_path / "bench")
    area, perimeter = wells_cases.area_and_perimeter()
    for net, volts in (("xap", 1.6), ("yap", 0.835)):
        expected = wells_cases.WELLS_PER_NET * wells.junction(area, perimeter, volts)
        assert figures[f"wells_{net}_f"] == pytest.approx(expected, rel=AGREEMENT)


def test_the_command_prints_each_core_node_and_writes_the_copy(small, tmp_path, capsys):
    out = tmp_path / "out" / "copy.spice"
    assert wells.main([str(small), "--netlist", str(wells_cases.NETLIST), "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    assert [line.split()[0] for line in printed.splitlines()[1:6]] == list(wells.NODES)
    assert "unlabelled net $" in printed and "tied to ct1__w_n9999_12001t2" in printed
    assert len(junction_lines(out.read_text())) == len(wells_cases.NETS) * wells_cases.WELLS_PER_NET


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

def fails(arguments, capsys, *texts):
    assert wells.main([str(argument) for argument in arguments]) == 1
    printed = capsys.readouterr().out
    assert printed.startswith("FAIL wells: ")
    for text in texts:
        assert text in printed, printed
    return printed


def test_a_missing_gds_fails(tmp_path, capsys):
    fails([tmp_path / "none.gds"], capsys, "no GDS at")


def test_an_unreadable_gds_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream file\n")
    fails([garbled], capsys, "cannot read")


def test_a_gds_without_the_top_cell_fails(tmp_path, capsys):
    fails([wells_cases.draw(tmp_path / "other.gds", top="other")], capsys, "holds no cell lpf5")


def test_a_missing_half_fails_naming_its_node(tmp_path, capsys):
    fails([wells_cases.draw(tmp_path / "half.gds", drop=("XBN",))], capsys, "core node XB has no well on xbn")


def test_a_well_without_a_tap_fails(tmp_path, capsys):
    fails([wells_cases.draw(tmp_path / "open.gds", untapped=("VINT",))], capsys, "has no n+ tap and 1 other fault")


def test_the_netlist_goes_with_the_copy(small, capsys):
    fails([small, "--netlist", wells_cases.NETLIST], capsys, "--netlist and --out go together")


def test_an_unknown_option_fails(small, capsys):
    fails([small, "--level", "1"], capsys, "unrecognized arguments")


def test_a_missing_netlist_fails(small, tmp_path, capsys):
    fails([small, "--netlist", tmp_path / "none.spice", "--out", tmp_path / "copy.spice"], capsys, "cannot read")
    assert not (tmp_path / "copy.spice").exists()


def edited(old, new):
    text = wells_cases.NETLIST.read_text()
    assert old in text
    return text.replace(old, new)


@pytest.mark.parametrize("text, message", [
    (edited(".subckt lpf5", ".subckt other"), "holds 0 subcircuits lpf5"),
    (edited(".ends lpf5", "* no end"), "has no .ends"),
    (edited(" VSS INP", " GND INP"), "has no port VSS"),
    (edited("R11 ybn VSS 100", "R11 VSS VSS 100"), "no node of ybn"),
    (edited("R4 xan VSS 100", "R4 xan"), "unparsed element line"),
    (edited("X0 VSS ybp__a_n1_n1t1 VSS VSS", "X0"), "unparsed instance line"),
    (edited("ct1__w_n9999_12001t2", "ct1__w_n9998_12001t2"), "names no corner of a drawn well"),
    (edited("xap__w_n9999_n9999t1", "xan__w_n9999_n9999t1"), "drawn on XAP"),
    (edited("ct1__w_n9999_12001t2", "ct1").replace("ct1__w_n9999_12001t5", "ct1_b"), "by no piece"),
    (edited("R15", "R16 ct2__w_n9999_12001t1 VDD 100\nR15"), "as ct1 and ct2"),
])
def test_a_netlist_that_cannot_take_every_well_fails(small, text, message):
    drawn = wells.read(small)
    with pytest.raises(wells.WellError, match=message):
        parsed = wells.parse(text)
        wells.annotated(parsed, wells.tie(drawn, parsed))


def test_a_netlist_that_already_holds_the_junctions_fails(small, netlist):
    copy = wells.annotated(netlist, wells.tie(wells.read(small), netlist))
    with pytest.raises(wells.WellError, match="already holds ddnwpsub"):
        wells.parse(copy)


# ------------------------------------------------------------------------------
# Drawn filter
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn():
    if not GDS.is_file():
        pytest.fail(f"no drawn filter at {GDS}; make build/lpf5.gds writes it")
    return wells.read(GDS)


@pytest.fixture(scope="module")
def extracted():
    if not EXTRACTED.is_file():
        pytest.fail(f"no extracted netlist at {EXTRACTED}; make build/extracted/lpf5.spice writes it")
    return EXTRACTED


def test_every_drawn_well_has_a_tap_and_one_net(drawn):
    assert wells.faults(drawn) == []


def test_each_core_node_has_equal_halves(drawn):
    for node, (plus, minus) in wells.core(drawn).items():
        assert plus.count == minus.count, node
        assert plus.area == pytest.approx(minus.area), node
        assert plus.perimeter == pytest.approx(minus.perimeter), node


def test_each_core_node_is_in_the_range_of_the_design_review(drawn):
    for node, (plus, _) in wells.core(drawn).items():
        print(f"{node}: {plus.count} wells, {plus.area:.2f} um2, {plus.perimeter:.2f} um a side")
        assert LEAST_WELLS <= plus.count <= MOST_WELLS, node
        assert LEAST_AREA <= plus.area / plus.count <= MOST_AREA, node


def test_the_unlabelled_wells_are_the_sense_nets(drawn, extracted):
    ties = wells.tie(drawn, wells.parse(extracted.read_text()))
    found = {}
    for item in ties:
        if item.well.net is None:
            found[item.net] = found.get(item.net, 0) + 1
    assert found == SENSE_WELLS


def test_the_copy_of_the_extracted_filter_holds_its_levels_and_narrows_the_band(drawn, extracted, tmp_path):
    parsed = wells.parse(extracted.read_text())
    copy = tmp_path / "lpf5.spice"
    copy.write_text(wells.annotated(parsed, wells.tie(drawn, parsed)))
    assert len(junction_lines(copy.read_text())) == len(drawn)

    found = {name: run.simulate(AC, netlist, run.Corner(), tmp_path / name)
             for name, netlist in (("copy", copy), ("extracted", extracted))}
    print(f"f-3dB {found['extracted']['f3db_mhz']:.3f} MHz extracted, "
          f"{found['copy']['f3db_mhz']:.3f} MHz with the wells")
    for level in ("vint_v", "vcm_v"):
        assert found["copy"][level] == pytest.approx(found["extracted"][level], abs=LEVEL_AGREEMENT), level
    assert found["copy"]["f3db_mhz"] < found["extracted"]["f3db_mhz"]

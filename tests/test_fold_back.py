# ------------------------------------------------------------------------------
# test_fold_back.py   wiring file, its staleness and the sizing's fold-back
# ------------------------------------------------------------------------------
import dataclasses
import math

import pytest

from arclad import InputError
from arclad.bench import foldback, wiring
from arclad.size import design, wiring_file
from arclad.study import extract
from conftest import SIZE, WIRING, replaced, run_arclad, stops_cleanly

NODE = wiring_file.Node(wiring_ff=200.0, coupling_ff=100.0, plus_ff=200.0, minus_ff=200.0, wells_ff=130.0,
                        wells=14, well_area_um2=1143.85, well_perimeter_um=526.4, level_v=1.6)
BASE = wiring_file.Wiring(
    nodes={name: NODE for name in wiring_file.NODES},
    schematic_db={"tt": -2.73, "cm_up": -3.33, "cm_down": -2.16},
    extracted_db={"tt": -1.97, "cm_up": -2.58, "cm_down": -1.42},
    sizing_db=-2.78, f3db_mhz=20.0, f3db_wells_mhz=19.9)


def with_node(wiring_of, name, **changes):
    nodes = dict(wiring_of.nodes)
    nodes[name] = dataclasses.replace(nodes[name], **changes)
    return dataclasses.replace(wiring_of, nodes=nodes)


# ------------------------------------------------------------------------------
# Reading and writing
# ------------------------------------------------------------------------------

def test_the_written_file_reads_back_equal():
    assert wiring_file.parse(wiring_file.text_of(BASE)) == BASE


def test_the_committed_file_reads():
    found = wiring_file.read(WIRING)
    assert set(found.nodes) == set(wiring_file.NODES)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(wiring_file.WiringFileError, match="cannot read"):
        wiring_file.read(tmp_path / "none.toml")


GARBLED = {
    "not toml":        ("[nodes.XA]->[nodes.XA", "not TOML"),
    "node missing":    ("drop:[nodes.XB]", "lacks node XB"),
    "unknown node":    ("[nodes.XA]->[nodes.XD]", "unknown node XD"),
    "value garbled":   ("wiring_ff          = 200.0000->wiring_ff          = \"two hundred\"", "not a finite number"),
    "value negative":  ("wells_ff           = 130.0000->wells_ff           = -1.0", "negative"),
    "count broken":    ("wells              = 14->wells              = 14.5", "whole count"),
    "gain missing":    ("cm_down  = -1.4200->", "lacks cm_down"),
    "sizing missing":  ("[gain_db.sizing]->[gain_db.model]", "no gain_db.sizing"),
    "f3db missing":    ("extracted_wells = 19.9000->", "lacks extracted_wells"),
}


def garble(text, change):
    if change.startswith("drop:"):
        header = change[len("drop:"):]
        start = text.index(header)
        end = text.index("\n[", start + 1)
        return text[:start] + text[end + 1:]
    old, new = change.split("->")
    assert old in text, old
    return text.replace(old, new, 1)


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_a_garbled_file_fails(case):
    change, message = GARBLED[case]
    with pytest.raises(wiring_file.WiringFileError, match=message):
        wiring_file.parse(garble(wiring_file.text_of(BASE), change))


# ------------------------------------------------------------------------------
# Staleness and centring
# ------------------------------------------------------------------------------

def test_the_same_figures_pass():
    assert wiring_file.faults(BASE, BASE) == []


# 10 % of 200 fF is the larger allowance at wiring, 20 fF at wells of 130 fF.
@pytest.mark.parametrize("column, committed, fresh, stale", [
    ("wiring_ff", 200.0, 220.0 - 1e-6, False), ("wiring_ff", 200.0, 220.0 + 1e-3, True),
    ("wiring_ff", 200.0, 180.0 - 1e-3, True),  ("wells_ff", 130.0, 150.0 - 1e-6, False),
    ("wells_ff", 130.0, 150.0 + 1e-3, True),   ("wells_ff", 130.0, 110.0 - 1e-3, True),
])
def test_capacitance_just_inside_and_just_past(column, committed, fresh, stale):
    found = wiring_file.faults(BASE, with_node(BASE, "YA", **{column: fresh}))
    assert bool(found) == stale, found
    if stale:
        assert found[0].startswith("YA ")


@pytest.mark.parametrize("first, second", [("XB", "YB"), ("YB", "XB")])
def test_the_worse_of_two_nodes_is_named_first(first, second):
    fresh = with_node(with_node(BASE, first, wiring_ff=240.0), second, wiring_ff=300.0)
    found = wiring_file.faults(BASE, fresh)
    assert len(found) == 2
    assert found[0].startswith(f"{second} wiring is 300.0 fF")
    assert found[1].startswith(f"{first} wiring is 240.0 fF")


@pytest.mark.parametrize("shift, stale", [(0.1 - 1e-6, False), (0.1 + 1e-6, True), (-0.1 - 1e-6, True)])
def test_offset_at_typical_just_inside_and_just_past(shift, stale):
    gains = {**BASE.extracted_db, "tt": BASE.extracted_db["tt"] + shift}
    found = wiring_file.faults(BASE, dataclasses.replace(BASE, extracted_db=gains))
    assert bool(found) == stale, found


@pytest.mark.parametrize("f3db, stale", [(19.75, False), (19.75 - 1e-6, True), (20.05, False), (20.05 + 1e-6, True)])
def test_f3db_with_the_wells_at_each_end(f3db, stale):
    found = wiring_file.faults(BASE, dataclasses.replace(BASE, f3db_wells_mhz=f3db))
    assert bool(found) == stale, found


@pytest.mark.parametrize("middle, stale", [(-2.15 + 1e-6, False), (-2.15 - 1e-6, True),
                                           (-1.85 - 1e-6, False), (-1.85 + 1e-6, True)])
def test_gain_midway_at_each_end(middle, stale):
    # Both cases move together, so the offset at typical stays where it was.
    shift = middle - BASE.gain_mid_db
    gains = {"tt": BASE.extracted_db["tt"], "cm_up": BASE.extracted_db["cm_up"] + shift,
             "cm_down": BASE.extracted_db["cm_down"] + shift}
    found = wiring_file.faults(BASE, dataclasses.replace(BASE, extracted_db=gains))
    assert bool(found) == stale, found


def test_a_netlist_that_lacks_a_node_fails():
    text = "\n".join(f"C{index} {plus}__a {minus}__b 1e-15\nC{index}g {plus}__a VSS 2e-15\nC{index}h {minus}__b VSS 2e-15"
                     for index, (plus, minus) in enumerate(wiring.NODES.values()) if plus != "xbp")
    with pytest.raises(wiring.WiringError, match="no capacitor on xbp"):
        foldback.node_figures(text, [], {})


def test_the_command_fails_on_a_missing_extract(tmp_path, capsys):
    assert foldback.main(["--extracted", str(tmp_path / "none.spice"), "--out", str(tmp_path / "out.toml"),
                          "--work", str(tmp_path / "work")]) == 1
    assert "FAIL wiring" in capsys.readouterr().out
    assert not (tmp_path / "out.toml").exists()


def test_the_check_fails_on_a_garbled_committed_file(tmp_path, capsys):
    committed = tmp_path / "committed.toml"
    committed.write_text("[nodes.XA\n")
    assert foldback.main(["--check", str(committed), "--out", str(tmp_path / "out.toml"),
                          "--work", str(tmp_path / "work")]) == 1
    assert "not TOML" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Fold-back in the sizing
# ------------------------------------------------------------------------------

def test_drawn_arrays_are_the_fit_less_wiring_and_wells_then_scaled():
    fold = design.FoldBack(wiring={name: 0.2e-12 for name in design.core.CAPACITORS},
                           wells={name: 0.1e-12 for name in design.core.CAPACITORS}, scale=1.05)
    fitted = {name: 2e-12 for name in design.core.CAPACITORS}
    drawn = fold.drawn(fitted)
    assert all(value == pytest.approx(1.05 * 1.7e-12) for value in drawn.values())
    assert all(value == pytest.approx(1.05 * 1.7e-12 + 0.3e-12) for value in fold.totals(drawn).values())


@pytest.mark.parametrize("fitted, drawn", [(1e-12 + 1e-18, True), (1e-12, False), (0.9e-12, False)])
def test_wiring_that_leaves_no_array_fails(fitted, drawn):
    fold = design.FoldBack(wiring={name: 1e-12 for name in design.core.CAPACITORS})
    arrays = fold.drawn({name: fitted for name in design.core.CAPACITORS})
    if drawn:
        assert fold.checked(arrays) == arrays
    else:
        with pytest.raises(InputError, match="wiring and wells of C1, 1000.0 fF, leave no array"):
            fold.checked(arrays)


def test_the_gain_target_takes_every_term_off_the_aim():
    fold, gain = design.folded(BASE, 1.0)
    offset_mid = ((-2.58 + 3.33) + (-1.42 + 2.16)) / 2
    asymmetry = (-3.33 - 2.16) / 2 + 2.73
    model_error = -2.73 + 2.78
    assert gain == pytest.approx(-2.0 - offset_mid - asymmetry - model_error)
    assert fold.wiring["C1"] == pytest.approx(200e-15)
    assert fold.wells["CY2"] == pytest.approx(130e-15)


def test_the_report_carries_the_fold_back(sizing):
    assert sizing["fold_back"]["scale"] == pytest.approx(float(SIZE[SIZE.index("--scale") + 1]))
    committed = wiring_file.read(WIRING)
    for node, name in wiring_file.NODES.items():
        capacitor = sizing["capacitors"][name]
        assert capacitor["wiring_f"] == pytest.approx(committed.nodes[node].wiring_ff * 1e-15)
        assert capacitor["differential_f"] == pytest.approx(
            sizing["fold_back"]["scale"] * (capacitor["fitted_f"] - capacitor["wiring_f"] - capacitor["wells_f"]))
    assert sizing["fold_back"]["gain_offset_db"]["tt"] == pytest.approx(committed.offset_db("tt"))


def test_a_garbled_wiring_file_stops_the_sizing(tmp_path):
    garbled = tmp_path / "wiring.toml"
    garbled.write_text("[nodes.XA\n")
    result = run_arclad(*replaced(SIZE, "--wiring", str(garbled)), "--out", str(tmp_path / "out" / "lpf5.json"))
    stops_cleanly(result, tmp_path / "out")


# ------------------------------------------------------------------------------
# Extract study: scaled resistors and the rows
# ------------------------------------------------------------------------------

EXTRACT = "* lpf5\n.subckt lpf5 a b\nR0 a a__1 10\nC0 a b 1e-15\nR1 a__1 b 2.5\n.ends\n"


def test_only_the_extracted_resistors_scale():
    lines = extract.scaled(EXTRACT, 1.4).splitlines()
    assert lines[2] == "R0 a a__1 14"
    assert lines[4] == "R1 a__1 b 3.5"
    assert lines[3] == "C0 a b 1e-15"


@pytest.mark.parametrize("text, message", [(EXTRACT.replace("R1 a__1 b 2.5", "R1 a__1 b"), "unparsed resistor line"),
                                           (EXTRACT.replace("2.5", "two"), "unparsed resistor value"),
                                           ("C0 a b 1e-15\n", "no extracted resistor")])
def test_a_garbled_resistor_fails(text, message):
    with pytest.raises(InputError, match=message):
        extract.scaled(text, 0.8)


def test_the_binding_rows_of_the_three_benches():
    assert {row[0] for row in extract.rows()} == {"f3db", "dc_gain", "peaking", "noise", "idd", "wake"}


ROWS = [("f3db", "ac", "f3db_mhz", 17, 23), ("wake", "wake", "wake_us", -math.inf, 2)]


@pytest.mark.parametrize("f3db, wake_us, missed", [
    (17.0, 2.0, []), (17 - 1e-6, 1.0, ["f3db"]), (23 + 1e-6, 1.0, ["f3db"]),
    (20.0, 2 + 1e-6, ["wake"]), (16.0, 3.0, ["f3db", "wake"]),
])
def test_rows_just_inside_and_just_past(f3db, wake_us, missed):
    found = extract.misses({"ac": {"f3db_mhz": f3db}, "wake": {"wake_us": wake_us}}, ROWS)
    assert [message.split(":")[0] for message in found] == missed


def test_a_figure_that_is_not_printed_misses():
    found = extract.misses({"ac": {"f3db_mhz": 20.0}, "wake": {}}, ROWS)
    assert found == ["wake: wake printed no wake_us"]


@pytest.mark.parametrize("row, found", [({"corner": "tt", "netlist": "wells", "wake_us": 0.8}, []),
                                        ({"corner": "tt", "netlist": "wells", "wake_us": math.nan},
                                         ["tt: the wells run printed no wake_us"])])
def test_a_figure_missing_from_the_tables_fails(row, found):
    assert extract.unprinted([row], ("wake_us",)) == found

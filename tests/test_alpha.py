# ------------------------------------------------------------------------------
# test_alpha.py   points and rows of the alpha study
# ------------------------------------------------------------------------------
import csv

import pytest

from arclad import InputError, spice
from arclad.size import design
from arclad.study import alpha as study


@pytest.fixture(scope="module")
def tables():
    return design.load_tables()


def drawn(report):
    """Each array as drawn with its node's wiring and wells, the fit that gave it left out."""
    return {name: {key: value for key, value in capacitor.items() if key != "fitted_f"}
            for name, capacitor in report["capacitors"].items()}


def test_fixed_point_keeps_the_reports_capacitors(tables, sizing):
    point = study.point_report(tables, sizing, "fixed", 0.7)
    assert point["alpha"] == pytest.approx(0.7, abs=0.01)
    assert drawn(point) == drawn(sizing)
    assert point["unit_fingers"] == sizing["unit_fingers"]


def test_resized_point_fits_its_own_ladder(tables, sizing):
    point = study.point_report(tables, sizing, "resized", 0.7)
    assert point["capacitors"]["C1"]["differential_f"] > sizing["capacitors"]["C1"]["differential_f"]
    assert point["predicted"]["f3db_mhz"] == pytest.approx(sizing["fc_hz"] / 1e6 / sizing["fold_back"]["scale"],
                                                           rel=0.01)


def test_resized_point_past_the_ladder_is_not_drawn(tables, sizing, tmp_path):
    point = study.point_report(tables, sizing, "resized", 1.4)
    folder, note = study.prepare(point, tmp_path)
    assert folder is None
    assert point["alpha"] == pytest.approx(1.4, abs=0.01)
    assert note.startswith("no Butterworth ladder")


def test_drawn_point_has_its_netlist(tables, sizing, tmp_path):
    folder, note = study.prepare(study.point_report(tables, sizing, "fixed", 0.9), tmp_path)
    assert note == ""
    assert (folder / "lpf5.spice").read_text().count("cap_cmim") > 0


def test_freedom_changes_one_target_and_keeps_the_gain(tables, sizing):
    point = study.freedom_report(tables, sizing, {"unit_fingers": 20})
    assert point["unit_fingers"] == 20
    assert point["targets"]["gain_db"] == sizing["targets"]["gain_db"]
    assert point["predicted"]["gain_db"] == pytest.approx(sizing["targets"]["gain_db"], abs=0.05)
    assert study.freedom_report(tables, sizing, {})["alpha"] == pytest.approx(sizing["alpha"])


def test_report_without_targets_fails():
    with pytest.raises(InputError, match="targets"):
        study.target_of({"fc_hz": 20e6})


def test_bench_that_prints_no_figure_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(study.run, "simulate", lambda *arguments: {"gain_db": -2.0})
    with pytest.raises(spice.SpiceError, match="printed no f3db_mhz"):
        study.simulate(tmp_path)


def test_rows_write_blank_figures_for_a_point_not_drawn(tmp_path):
    rows = [{"mode": "fixed", "alpha": 0.9, "note": "", **{name: 1.25 for name in study.FIGURES}},
            {"mode": "resized", "alpha": 1.4, "note": "no Butterworth ladder"}]
    with study.write(rows, tmp_path / "alpha.csv").open() as handle:
        read = list(csv.DictReader(handle))
    assert read[0]["iip3_dbm"] == "1.25" and read[0]["note"] == ""
    assert read[1]["iip3_dbm"] == "" and read[1]["note"] == "no Butterworth ladder"


# ------------------------------------------------------------------------------
# Trend of the paper's Fig. 7
# ------------------------------------------------------------------------------

def rows(gains=(-4.0, -2.0, 0.0), iip3s=(9.0, 7.0, 5.0)):
    return [{"mode": mode, "alpha": 0.7 + 0.1 * index, "gain_db": gain, "iip3_dbm": iip3}
            for mode in study.MODES for index, (gain, iip3) in enumerate(zip(gains, iip3s))]


def test_rising_gain_and_falling_iip3_meet_the_trend():
    assert study.trend_misses(rows()) == []


@pytest.mark.parametrize("gains, iip3s, miss", [
    ((-4.0, -2.0, -2.0), (9.0, 7.0, 5.0), "gain does not rise from alpha 0.800"),
    ((-4.0, -4.5, 0.0), (9.0, 7.0, 5.0), "gain does not rise from alpha 0.700"),
    ((-4.0, -2.0, 0.0), (9.0, 9.5, 5.0), "IIP3 does not fall from alpha 0.700"),
    ((-4.0, -2.0, 0.0), (9.0, 7.0, 7.0), "IIP3 does not fall from alpha 0.800"),
], ids=["flat_gain_last", "dip_gain_first", "iip3_rise_first", "flat_iip3_last"])
def test_a_break_in_the_trend_is_a_miss_in_each_run(gains, iip3s, miss):
    misses = study.trend_misses(rows(gains, iip3s))
    assert len(misses) == 2 and all(miss in line for line in misses)
    assert {line.split()[2] for line in misses} == set(study.MODES)


def test_rows_out_of_order_are_judged_by_alpha():
    assert study.trend_misses(list(reversed(rows()))) == []


def test_a_run_without_two_points_drawn_is_a_miss():
    one = [row for row in rows() if row["mode"] == "fixed"]
    one += [{"mode": "resized", "alpha": 0.7, "note": "no Butterworth ladder"}]
    assert study.trend_misses(one) == ["the resized run has 0 points drawn, too few for a trend"]

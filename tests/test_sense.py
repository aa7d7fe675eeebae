# ------------------------------------------------------------------------------
# test_sense.py   common-mode sense study: netlist copy, path gains, budget
# ------------------------------------------------------------------------------
import math

import pytest

from arclad import InputError
from arclad.size import sense
from arclad.study import sense as study

SENSED = """XM3P VSS VG3 YAP YAP sg13_hv_pmos w=560u l=0.5u ng=56
XM3N VSS VG3 YAN YAN sg13_hv_pmos w=560u l=0.5u ng=56
XM7P VSS VG3 YBP YBP sg13_hv_pmos w=560u l=0.5u ng=56
XM7N VSS VG3 YBN YBN sg13_hv_pmos w=560u l=0.5u ng=56
XM11P VSS VG11 OUTP OUTP sg13_hv_pmos w=280u l=0.5u ng=28
XM11N VSS VG11 OUTN OUTN sg13_hv_pmos w=280u l=0.5u ng=28
XMR3 VSS VB VCM VCM sg13_hv_pmos w=70u l=0.5u ng=7
XSFA VSS VG3 CG3 CG3 sg13_hv_pmos w=80u l=5u ng=8
"""

POINT = {"gm_sc1": 40e-6, "gm_sc2": 40e-6, "gm_sc3": 40e-6, "gm_sc4": 40e-6, "gds_sc2": 50e-9,
         "gds_sc3": 50e-9, "gds_sn2": 100e-9, "gm_sfa": 100e-6, "gds_sfa": 0.0, "gds_sta": 0.0,
         "gm_so": 40e-6, "gmb_so": 0.0, "gds_so": 0.0}


# ------------------------------------------------------------------------------
# Netlist without the sense
# ------------------------------------------------------------------------------

def test_without_returns_the_former_gates():
    lines = {line.split()[0]: line.split() for line in study.without(SENSED).splitlines()}
    assert [lines[name][2] for name in ("XM3P", "XM3N", "XM7P", "XM7N")] == ["VSS"] * 4
    assert lines["XM11P"][2] == lines["XM11N"][2] == "VCM"
    assert lines["XMR3"][2] == "VSS"
    assert lines["XSFA"][2] == "VG3"


def test_without_fails_on_a_missing_device():
    text = "\n".join(line for line in SENSED.splitlines() if not line.startswith("XMR3"))
    with pytest.raises(InputError, match="lacks XMR3"):
        study.without(text)


def test_without_fails_on_a_gate_not_on_the_sense():
    with pytest.raises(InputError, match="XM11N has no gate on VG11"):
        study.without(SENSED.replace("XM11N VSS VG11", "XM11N VSS VCM"))


# ------------------------------------------------------------------------------
# Path gains
# ------------------------------------------------------------------------------

def test_hand_gain_of_an_ideal_follower_chain():
    # Loop gain 40 uS * 40 uS/(40 uS + 1/RA) / 0.2 uS at RA = 25 kohm, 100.
    gain = study.hand_gain(POINT, 25e3)
    assert gain == pytest.approx(100 / 101, rel=1e-9)


def test_hand_gain_follows_the_ratio_of_the_pairs():
    point = {**POINT, "gm_sc1": 44e-6, "gm_sc2": 44e-6}
    assert study.hand_gain(point, 25e3) == pytest.approx(1.1 * 100 / 101, rel=1e-9)


def test_hand_gain_fails_on_a_missing_or_garbled_value():
    with pytest.raises(study.StudyError, match="gm_so"):
        study.hand_gain({key: value for key, value in POINT.items() if key != "gm_so"}, 25e3)
    with pytest.raises(study.StudyError, match="gds_sn2"):
        study.hand_gain({**POINT, "gds_sn2": math.nan}, 25e3)
    with pytest.raises(study.StudyError, match="not positive"):
        study.hand_gain({**POINT, "gds_sc2": 0.0, "gds_sc3": 0.0, "gds_sn2": 0.0}, 25e3)
    with pytest.raises(study.StudyError, match="RA"):
        study.hand_gain(POINT, 0.0)


def test_half_gain_of_four_equal_resistors():
    assert study.half_gain() == pytest.approx(0.5, abs=1e-12)


def test_slope_takes_the_reference_off():
    low = {"vg3_v": 0.045, "vb_v": 0.070}
    high = {"vg3_v": 0.096, "vb_v": 0.071}
    assert study.slope(low, high, "vg3_v", "vb_v") == pytest.approx(1.0)
    # The runs given the other way round read as a falling path.
    assert study.slope(high, low, "vg3_v", "vb_v") == pytest.approx(-1.0)


def test_slope_fails_on_a_missing_figure():
    with pytest.raises(study.StudyError, match="vb_v"):
        study.slope({"vg3_v": 0.0}, {"vg3_v": 0.05, "vb_v": 0.07}, "vg3_v", "vb_v")


# ------------------------------------------------------------------------------
# Error budget
# ------------------------------------------------------------------------------

SAMPLES = [-1.0, 1.0, -1.0, 1.0]   # sigma 2/sqrt(3)


def test_budget_adds_offset_gain_and_three_sigma():
    errors = {"tt": {0.0: 0.5, -0.05: 1.5, 0.05: 0.2}, "hot": {0.0: -0.9, 0.05: -0.6}}
    result = study.budget(errors, SAMPLES)
    assert result["offset_mv"] == pytest.approx(0.9)
    assert result["gain_mv"] == pytest.approx(1.0)
    assert result["mismatch_3sigma_mv"] == pytest.approx(3 * 2 / math.sqrt(3))
    assert result["met"]


def test_budget_takes_the_worst_in_either_order():
    first = {"a": {0.0: 0.3, 0.05: 2.3}, "b": {0.0: -1.2, 0.05: -1.0}}
    second = dict(reversed(list(first.items())))
    for errors in (first, second):
        result = study.budget(errors, SAMPLES)
        assert result["offset_mv"] == pytest.approx(1.2)
        assert result["gain_mv"] == pytest.approx(2.0)


def test_budget_just_inside_and_just_past_its_limit():
    spread = 3 * 2 / math.sqrt(3)
    inside = {"tt": {0.0: 1.0, 0.05: 1.0 + (6.0 - 1.0 - spread) - 1e-6}}
    past = {"tt": {0.0: 1.0, 0.05: 1.0 + (6.0 - 1.0 - spread) + 1e-6}}
    assert study.budget(inside, SAMPLES)["met"]
    assert not study.budget(past, SAMPLES)["met"]
    assert study.budget(inside, SAMPLES)["limit_mv"] == sense.ERROR_LIMIT_MV


def test_budget_fails_without_zero_offset_or_samples():
    with pytest.raises(study.StudyError, match="zero offset"):
        study.budget({"tt": {0.05: 1.0, -0.05: 1.0}}, SAMPLES)
    with pytest.raises(study.StudyError, match="zero offset or at another"):
        study.budget({"tt": {0.0: 1.0}}, SAMPLES)
    with pytest.raises(study.StudyError, match="two or more samples"):
        study.budget({"tt": {0.0: 1.0, 0.05: 1.0}}, [0.3])


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def test_corners_of_the_sign_off():
    found = study.corners()
    assert {"tt", "hot_18u", "ff_cold_high_22u", "hot_18u_cm_down", "ff_cold_high_22u_cm_up"} <= set(found)
    assert found["hot_18u_cm_down"].params == {"ibias": 18e-6, "cm_offset": -0.05}
    assert found["ff_cold_high_22u"].process == "ff" and found["ff_cold_high_22u"].vdd == 3.63


def test_corners_fail_on_a_missing_file_or_no_typical(tmp_path):
    with pytest.raises(InputError, match="cannot read"):
        study.corners(tmp_path / "signoff" / "none.toml")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "slow"\nprocess = "ss"\nvdd = 3.3\ntemp = 27\n')
    (tmp_path / "signoff" / "own.toml").write_text('include = "limits.toml"\n')
    with pytest.raises(InputError, match="no typical corner"):
        study.corners(tmp_path / "signoff" / "own.toml")


def test_at_sets_offset_and_seed():
    corner = study.corners()["hot_18u"]
    moved = study.at(corner, -0.05, 7)
    assert moved.params == {"ibias": 18e-6, "cm_offset": -0.05}
    assert moved.library == "mos_tt_mismatch"
    assert study.at(corner).library == "mos_tt"

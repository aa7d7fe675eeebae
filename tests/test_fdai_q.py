# ------------------------------------------------------------------------------
# test_fdai_q.py   Q against W1 and the noise of one FDAI
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from arclad import InputError
from arclad.spice import SpiceError
from arclad.study import fdai_q

# ------------------------------------------------------------------------------
# Three points of the sweep
# ------------------------------------------------------------------------------


@pytest.fixture(scope="module")
def study(sizing, tmp_path_factory):
    rows, figures = fdai_q.run(sizing, tmp_path_factory.mktemp("study"), fingers=fdai_q.TEST_POINTS)
    return rows, figures


def design_row(study):
    rows, figures = study
    return next(entry for entry in rows if entry["nf1"] == figures["design_nf1"])


def test_design_point_is_a_test_point(study):
    rows, figures = study
    assert [entry["nf1"] for entry in rows] == list(fdai_q.TEST_POINTS)
    assert figures["design_nf1"] in fdai_q.TEST_POINTS


def test_q_rises_with_w1(study):
    rows, _ = study
    assert all(entry["rhp"] == 0 for entry in rows)
    q = [entry["q_sim"] for entry in sorted(rows, key=lambda entry: entry["w1_um"])]
    assert q[0] < q[1] < q[2]
    assert fdai_q.falls(rows) == []


@pytest.mark.parametrize("name", list(fdai_q.TOLERANCES))
def test_design_point_within_its_tolerance(study, name):
    _, figures = study
    tolerance = {name: fdai_q.TOLERANCES[name]}
    assert fdai_q.check(design_row(study), figures, tolerance) == []


def test_port_conductance_is_the_sum_of_its_devices(study):
    entry = design_row(study)
    port = entry["gm2_us"] + entry["gds2_us"] - entry["gm1_us"]
    assert port < entry["port_us"] < port + 30


# ------------------------------------------------------------------------------
# The comparison
# ------------------------------------------------------------------------------

GOOD_ROW     = {"l_nh": 9500.0, "l_eq1_nh": 9500.0, "q_sim": 1.8, "q_eq4": 1.8}
GOOD_FIGURES = {"vn_sim_nv": 8.8, "vn_eq5_nv": 8.8, "in_sim_pa": 13.5, "in_eq6_pa": 13.5}
SIMULATED    = {"l_eq1": ("row", "l_nh"), "q_eq4": ("row", "q_sim"),
                "vn_eq5": ("figures", "vn_sim_nv"), "in_eq6": ("figures", "in_sim_pa")}


def scaled(name, factor):
    row, figures = dict(GOOD_ROW), dict(GOOD_FIGURES)
    where, key = SIMULATED[name]
    target = row if where == "row" else figures
    target[key] *= factor
    return row, figures


@pytest.mark.parametrize("name", list(fdai_q.TOLERANCES))
@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_a_tolerance_fails(name, sign):
    limit = fdai_q.TOLERANCES[name]
    assert fdai_q.check(*scaled(name, 1 + sign * 0.99 * limit)) == []
    misses = fdai_q.check(*scaled(name, 1 + sign * 1.01 * limit))
    assert [miss[0] for miss in misses] == [name]


@pytest.mark.parametrize("name", list(fdai_q.TOLERANCES))
@pytest.mark.parametrize("factor", [2.0, 0.5, -1.0])
def test_factor_of_two_or_swapped_sign_fails(name, factor):
    assert [miss[0] for miss in fdai_q.check(*scaled(name, factor))] == [name]


def test_garbled_or_missing_figure_fails():
    with pytest.raises(InputError):
        fdai_q.check({**GOOD_ROW, "q_sim": math.nan}, GOOD_FIGURES)
    with pytest.raises(InputError):
        fdai_q.check({**GOOD_ROW, "q_sim": "high"}, GOOD_FIGURES)
    with pytest.raises(InputError):
        fdai_q.check(GOOD_ROW, {key: value for key, value in GOOD_FIGURES.items() if key != "vn_eq5_nv"})
    with pytest.raises(InputError):
        fdai_q.check({**GOOD_ROW, "l_eq1_nh": 0.0}, GOOD_FIGURES)


def test_falls_finds_a_drop_in_either_order():
    rising = [{"w1_um": w, "q_sim": q, "rhp": 0, "l_nh": 1.0, "l20_nh": 1.0} for w, q in ((10, 1.0), (20, 2.0))]
    assert fdai_q.falls(rising) == []
    assert fdai_q.falls(rising[::-1]) == []
    falling = [{**rising[0], "q_sim": 2.0}, {**rising[1], "q_sim": 1.0}]
    assert fdai_q.falls(falling) == [(10, 20)]
    assert fdai_q.falls(falling[::-1]) == [(10, 20)]
    unstable = [*rising, {"w1_um": 30, "q_sim": -5.0, "rhp": 2, "l_nh": 1.0, "l20_nh": 1.0}]
    assert fdai_q.falls(unstable) == []


def test_trend_needs_three_stable_rising_rows():
    rows = [{"w1_um": 10.0 * k, "q_sim": float(k), "rhp": 0, "l_nh": 1.0, "l20_nh": 1.0} for k in (1, 2, 3)]
    assert fdai_q.trend_misses(rows) == []
    assert len(fdai_q.trend_misses(rows[:2])) == 1
    capacitive = [*rows[:2], {**rows[2], "l20_nh": -1.0}]
    assert len(fdai_q.trend_misses(capacitive)) == 1
    falling = [*rows[:2], {**rows[2], "q_sim": 1.5}]
    assert fdai_q.trend_misses(falling) == ["Q does not rise from W1 20 um to 30 um"]


# ------------------------------------------------------------------------------
# Stability by the argument principle
# ------------------------------------------------------------------------------

FREQUENCIES = np.geomspace(1e3, 1e10, 701)


def tank(conductance, capacitance=0.5e-12, inductance=9.5e-6, series=7.6):
    """Admittance of a parallel G and C with a series L and R, the port's model."""
    omega = 2j * math.pi * FREQUENCIES
    return conductance + omega * capacitance + 1 / (series + omega * inductance)


@pytest.mark.parametrize("conductance, zeros", [(480e-6, 0), (20e-6, 0), (-0.3e-6, 0), (-0.5e-6, 2),
                                               (-20e-6, 2), (-480e-6, 2)])
def test_open_port_stability_follows_the_tank(conductance, zeros):
    # The tank G + sC + 1/(R + sL) is unstable open when G < -R C / L, about -0.4 uS here.
    assert fdai_q.right_half_plane_zeros(FREQUENCIES, tank(conductance)) == zeros


def test_admittance_sweep_must_be_whole():
    with pytest.raises(InputError):
        fdai_q.right_half_plane_zeros(FREQUENCIES, -tank(480e-6))
    with pytest.raises(InputError):
        fdai_q.right_half_plane_zeros(FREQUENCIES[:400], tank(480e-6)[:400])
    with pytest.raises(InputError):
        fdai_q.right_half_plane_zeros(FREQUENCIES[::-1], tank(480e-6)[::-1])
    broken = tank(480e-6)
    broken[100] = np.nan
    with pytest.raises(InputError):
        fdai_q.right_half_plane_zeros(FREQUENCIES, broken)


# ------------------------------------------------------------------------------
# Failing benches
# ------------------------------------------------------------------------------

def bench_run(sizing, folder, bench):
    chosen = fdai_q.setting(sizing)
    return fdai_q.simulate(chosen.netlist, chosen.design_nf, chosen.design_nf, chosen.finger_um,
                           chosen.vint, folder, bench)


def test_failed_measure_fails_the_point(sizing, tmp_path):
    # Deliberate test bug: the sweep stops below 20 MHz, so the 20 MHz measures fail.
    bench = fdai_q.BENCH.read_text().replace("ac dec 100 1e3 1e10", "ac dec 100 1e3 1e7")
    assert bench != fdai_q.BENCH.read_text()
    with pytest.raises(SpiceError):
        bench_run(sizing, tmp_path, bench)


def test_output_without_a_value_fails(sizing, tmp_path):
    # Deliberate test bug: the noise voltage is never printed.
    bench = fdai_q.BENCH.read_text().replace('echo "series $&inoise_spectrum"', "")
    assert bench != fdai_q.BENCH.read_text()
    with pytest.raises(SpiceError):
        bench_run(sizing, tmp_path, bench)


@pytest.mark.parametrize("output", ["", "x20m = nan\n", "x20m = 1\nx20m = 2\n", " meas ac x20m find zim at=2e7 failed!\n"])
def test_missing_or_garbled_measure_fails(output):
    with pytest.raises(SpiceError):
        fdai_q.measure(output, "x20m")


def test_missing_impedance_file_fails(tmp_path):
    with pytest.raises(SpiceError):
        fdai_q.sweep(tmp_path / "impedance.txt")
    (tmp_path / "impedance.txt").write_text("1 2 1 three\n" * 200)
    with pytest.raises(SpiceError):
        fdai_q.sweep(tmp_path / "impedance.txt")


# ------------------------------------------------------------------------------
# Noise figures against their closed forms
# ------------------------------------------------------------------------------

def test_equations_and_devices_agree_for_one_gamma():
    """With one gamma, gm4 = gm2 and gm3 = 2 gm2, both sums are four times the power of (5) and (6)."""
    gm, gamma = 2e-3, 1.3
    thermal = 4 * 1.380649e-23 * (27 + 273.15) * gamma

    class Device:
        def __init__(self, transconductance):
            self.gm, self.noise = transconductance, thermal * transconductance

    point = fdai_q.Point(nf1=8, w1_um=80.0, levels={}, impedance={}, sweep=np.zeros((0, 2)),
                         devices={"m2": {"gm": gm}, "m3": {"gm": 2 * gm}}, series=9e-9, shunt=13e-12)
    figures = fdai_q.noise(point, {"m2": Device(gm), "m4": Device(gm), "m3": Device(2 * gm)})
    assert figures["gamma_m2"] == pytest.approx(gamma, rel=1e-12, abs=0)
    assert figures["vn_eq5_nv"] == pytest.approx(2 * math.sqrt(thermal * 2 * gm) / gm * 1e9, rel=1e-12, abs=0)
    assert figures["in_eq6_pa"] == pytest.approx(2 * math.sqrt(thermal * gm) * 1e12, rel=1e-12, abs=0)
    assert figures["vn_devices_nv"] == pytest.approx(figures["vn_eq5_nv"], rel=1e-12, abs=0)
    assert figures["in_devices_pa"] == pytest.approx(figures["in_eq6_pa"], rel=1e-12, abs=0)
    assert (figures["vn_sim_nv"], figures["in_sim_pa"]) == (pytest.approx(9.0), pytest.approx(13.0))

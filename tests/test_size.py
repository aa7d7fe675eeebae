# ------------------------------------------------------------------------------
# test_size.py   arclad size fdai, its network model and its report
# ------------------------------------------------------------------------------
import math
import shutil

import pytest

from arclad import InputError, tech
from arclad.size import core, design, ladder
from arclad.size.tables import DATA, Point, table_name
from conftest import SIZE, replaced, run_arclad, stops_cleanly, without


@pytest.fixture
def report(sizing):
    return sizing


# ------------------------------------------------------------------------------
# Inputs that must stop
# ------------------------------------------------------------------------------

BAD = {
    "order three":         replaced(SIZE, "--order", "3"),
    "order garbled":       replaced(SIZE, "--order", "five"),
    "unknown prototype":   replaced(SIZE, "--proto", "chebyshev"),
    "fc zero":             replaced(SIZE, "--fc", "0"),
    "fc just below range": replaced(SIZE, "--fc", "0.99e6"),
    "fc just above range": replaced(SIZE, "--fc", "100.1e6"),
    "fc not a number":     replaced(SIZE, "--fc", "nan"),
    "fc infinite":         replaced(SIZE, "--fc", "inf"),
    "fc with unit":        replaced(SIZE, "--fc", "20MHz"),
    "fc missing":          without(SIZE, "--fc"),
    "gain above zero":     SIZE + ["--gain", "0.1"],
    "supply above budget": SIZE + ["--supply", "3.61e-3"],
    "scale just below":    replaced(SIZE, "--scale", "0.799"),
    "scale just above":    replaced(SIZE, "--scale", "1.251"),
    "scale not a number":  replaced(SIZE, "--scale", "nan"),
    "wiring file missing": replaced(SIZE, "--wiring", "none.toml"),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_input_stops_cleanly(tmp_path, case):
    result = run_arclad(*BAD[case], "--out", str(tmp_path / "out" / "lpf5.json"))
    stops_cleanly(result, tmp_path / "out")


def test_missing_tables_stop_cleanly(tmp_path):
    result = run_arclad(*SIZE, "--tables", str(tmp_path / "none"), "--out", str(tmp_path / "out" / "lpf5.json"))
    stops_cleanly(result, tmp_path / "out")


def test_garbled_table_stops_cleanly(tmp_path):
    tables = tmp_path / "tables"
    shutil.copytree(DATA, tables)
    path = tables / table_name("ss", 0)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(",", ",x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_arclad(*SIZE, "--tables", str(tables), "--out", str(tmp_path / "out" / "lpf5.json"))
    stops_cleanly(result, tmp_path / "out")


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def test_report_holds_every_device_and_capacitor(report):
    names = {device.name for device in core.CORE + core.REPLICA}
    assert set(report["devices"]) == names
    for name, device in report["devices"].items():
        assert device["model"] == "sg13_hv_pmos"
        assert device["w_um"] == pytest.approx(device["nf"] * device["finger_um"], abs=1e-6)
        assert 2.0 <= device["finger_um"] <= 10.0
        assert round(device["finger_um"] * 1000) % 5 == 0
        assert device["l_um"] in (0.4, 0.5)
    assert set(report["capacitors"]) == set(core.CAPACITORS)
    assert all(value["differential_f"] > 0 for value in report["capacitors"].values())
    assert set(report["conductances_us"]) == {"GA", "GB", "GC"}
    assert len(report["corners"]) == 9


def test_report_meets_the_sizing_targets(report):
    predicted = report["predicted"]
    assert predicted["gain_db"] == pytest.approx(report["targets"]["gain_db"], abs=0.05)
    # The scale multiplies every node's capacitance but its devices' own.
    assert predicted["f3db_mhz"] == pytest.approx(report["fc_hz"] / 1e6 / report["fold_back"]["scale"], rel=0.01)
    assert predicted["peaking_db"] < 0.1
    assert predicted["noise_hot_nv"] <= 24
    assert predicted["vint_headroom_corner_v"] <= 2.77
    # The headroom corner takes 22 uA and the input 50 mV above VCM, so it stands above ss_0c.
    assert predicted["vint_headroom_corner_v"] > report["corners"]["ss_0c"]["vint_v"] + 0.05
    assert predicted["supply_ma"] * 1.1 <= 3.6
    assert report["met"] == {"vint": True, "noise": True}


def test_alpha_is_the_width_ratio(report):
    devices = report["devices"]
    assert report["alpha"] == pytest.approx(devices["M1"]["w_um"] / devices["M2"]["w_um"])


def test_vcm_within_10_mv_of_natural_common_mode(report):
    for corner, figures in report["corners"].items():
        assert abs(figures["vcm_v"] - figures["natural_cm_v"]) <= 0.010, corner


def test_replica_copies_run_at_core_density(report):
    devices = report["devices"]
    for copy, original in (("MR1", "M1"), ("MR2", "M2"), ("MR3", "M3")):
        density = devices[copy]["id_ua"] / devices[copy]["w_um"]
        assert density == pytest.approx(devices[original]["id_ua"] / devices[original]["w_um"], rel=0.03)


# ------------------------------------------------------------------------------
# Network against hand calculation
# ------------------------------------------------------------------------------

def ideal_points(gm, gds=1e-9, noise=0.0):
    return {name: Point(vsg=1.0, gm=value, gds=gds, cgs=0.0, cgd=0.0, cdb=0.0, noise=noise)
            for name, value in gm.items()}


# Each port has gm_d or gm11, gm2 and -gm1, so GA = GB = GC = 2 + 2 - 3 = 1 mS.
GM = {"Md": 2e-3, "M1": 3e-3, "M2": 2e-3, "M3": 4e-3, "M4": 2e-3, "M5": 3e-3,
      "M6": 2e-3, "M7": 4e-3, "M8": 2e-3, "M9": 3e-3, "M11": 2e-3}
NONE = {name: 0.0 for name in core.CAPACITORS}


def test_dc_gain_is_gm_d_over_the_port_conductances():
    network = core.Network(ideal_points(GM), NONE, 0.0)
    assert abs(network.gain(0)) == pytest.approx(2e-3 / 3e-3, rel=1e-4)


def test_dc_gain_follows_a_wider_m1():
    wide = dict(GM, M1=3.5e-3)
    network = core.Network(ideal_points(wide), NONE, 0.0)
    assert abs(network.gain(0)) == pytest.approx(2e-3 / 2.5e-3, rel=1e-4)


def test_port_conductances_by_hand():
    conductances = core.port_conductances(ideal_points(GM, gds=10e-6))
    assert conductances["A"] == pytest.approx(2e-3 + 2e-3 - 3e-3 + 3 * 10e-6, rel=1e-9, abs=0)
    assert conductances == pytest.approx({"A": 1.03e-3, "B": 1.03e-3, "C": 1.03e-3}, rel=1e-9, abs=0)


# Md's noise and M11's both refer to the input as sqrt(2 S)/gm_d, because the
# ports are tied at DC and each half adds one source.
@pytest.mark.parametrize("name, tolerance", [("Md", 1e-4), ("M11", 1e-3)])
def test_input_referred_noise_of_one_device_pair(name, tolerance):
    power = 4e-23
    points = ideal_points(GM)
    points[name] = Point(vsg=1.0, gm=2e-3, gds=1e-9, cgs=0.0, cgd=0.0, cdb=0.0, noise=power)
    network = core.Network(points, NONE, 0.0)
    assert network.noise(1e3) == pytest.approx(math.sqrt(2 * power) / 2e-3, rel=tolerance, abs=0)


def test_fit_of_a_lossless_ladder_gives_the_textbook_elements():
    # Equal terminations of 1 mS and GB = 0 (gm5 = gm4 + gm6) make the ladder lossless.
    lossless = dict(GM, M5=4e-3)
    points = ideal_points(lossless)
    capacitors, error = design.fit(points, 20e6)
    omega = 2 * math.pi * 20e6
    elements, _ = ladder.butterworth(5)
    source = 1e-3
    assert error < 1e-4
    assert capacitors["C1"] == pytest.approx(elements[0] * source / omega / 2, rel=1e-3, abs=0)
    assert capacitors["CY1"] == pytest.approx(elements[1] / (source * omega) * 4e-6 / 2, rel=1e-3, abs=0)
    assert capacitors["C3"] == pytest.approx(elements[2] * source / omega / 2, rel=1e-3, abs=0)
    assert capacitors["C5"] == pytest.approx((elements[4] * source / omega - design.LOAD) / 2, rel=1e-3, abs=0)


# ------------------------------------------------------------------------------
# Response figures
# ------------------------------------------------------------------------------

def test_f3db_of_a_single_pole():
    assert core.f3db(lambda f: 1 / (1 + 1j * f / 3e6)) == pytest.approx(3e6, rel=1e-6)


def test_f3db_without_a_crossing_fails():
    with pytest.raises(InputError):
        core.f3db(lambda f: 1.0)


PEAKING = {
    "dip then rise":   ([0.0, -1.0, 0.5], 1.5),
    "rise then fall":  ([0.0, 0.5, -1.0], 0.5),
    "falling only":    ([0.0, -0.2, -3.0], 0.0),
    "rise of one":     ([0.0, 1.0], 1.0),
    "fall of one":     ([1.0, 0.0], 0.0),
    "two dips":        ([0.0, -2.0, -1.0, -3.0, -0.5], 2.5),
    "two dips swapped": ([0.0, -3.0, -0.5, -2.0, -1.0], 2.5),
}


@pytest.mark.parametrize("case", sorted(PEAKING))
def test_peaking(case):
    gains, expected = PEAKING[case]
    assert core.peaking(gains) == pytest.approx(expected)


@pytest.mark.parametrize("gains", [[0.0], [0.0, float("nan")], [[0.0, 1.0]]])
def test_peaking_refuses_garbled_gains(gains):
    with pytest.raises(InputError):
        core.peaking(gains)


# ------------------------------------------------------------------------------
# Finger counts
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("width, step, fingers", [
    (160.0, 1, 16),
    (164.0, 1, 17),
    (164.0, 2, 18),
    (160.0, 2, 16),
    (10.0,  2, 2),
])
def test_spread_takes_the_fewest_fingers_of_its_step(width, step, fingers):
    count, finger = design.spread(width, finger_max=10.0, step=step)
    assert count == fingers
    assert count * finger == pytest.approx(width, abs=count * tech.GRID.value)


def test_negative_gm_devices_have_even_fingers(report):
    for name in ("M1", "M5", "M9"):
        assert report["devices"][name]["nf"] % 2 == 0


def test_headroom_corner_is_ss_cold_at_22_ua_with_the_input_50_mv_up(report):
    tables = design.load_tables()
    sizes = {name: core.Size(device["l_um"], device["finger_um"], device["nf"])
             for name, device in report["devices"].items()}
    bias = core.Bias(report["sense"]["divider"], design.HEADROOM_OFFSET)
    state = core.solve(tables[design.HEADROOM_CORNER], sizes, design.SUPPLY * design.HEADROOM_SCALE, bias=bias)
    assert state.nodes["VINT"] == pytest.approx(report["predicted"]["vint_headroom_corner_v"], abs=1e-6)
    assert state.nodes["VB"] == pytest.approx(report["sense"]["divider"] * state.nodes["VINT"])
    assert design.HEADROOM_SCALE == pytest.approx(22 / 20)


def test_vb_is_the_divider_of_vint(report):
    assert report["sense"]["vb_v"] == pytest.approx(report["sense"]["divider"] * report["nodes_v"]["VINT"])
    assert 0.06 <= report["sense"]["vb_v"] <= 0.08
    assert report["sense"]["path_gains"] == {"VG3": 1.0, "VG11": 0.5}

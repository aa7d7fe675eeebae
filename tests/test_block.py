# ------------------------------------------------------------------------------
# test_block.py   the filter schematic against sizing and design review
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from arclad import InputError
from arclad.bench import run, sizing as against
from arclad.block import lpf5
from arclad.block.lpf5 import IBIAS

BENCHES = Path(__file__).resolve().parent.parent / "benches"

TYPICAL    = run.Corner()
SLOW_LOW   = run.Corner("ss", 2.97, 0)
HIGH_IBIAS = 22e-6

# The seven corners of the specification and the crossings of DR14, all at 22 uA.
SUPPLY_CORNERS = {
    "tt":             run.Corner("tt", 3.3,  27),
    "ss":             run.Corner("ss", 3.3,  27),
    "ff":             run.Corner("ff", 3.3,  27),
    "vlow":           run.Corner("tt", 2.97, 27),
    "vhigh":          run.Corner("tt", 3.63, 27),
    "cold":           run.Corner("tt", 3.3,  0),
    "hot":            run.Corner("tt", 3.3,  80),
    "ff_cold_high":   run.Corner("ff", 3.63, 0),
    "ff_hot_high":    run.Corner("ff", 3.63, 80),
}
SUPPLY_BUDGET_MA = 3.6
HEADROOM_LEAST_V = 0.2
CM_OFFSET_MOST   = 10.0
BRANCHES         = 0.005


@pytest.fixture(scope="session")
def block(lpf5_netlist):
    return lpf5_netlist[1]


@pytest.fixture(scope="session")
def typical(block, tmp_path_factory):
    """Figures of the ac, noise and operating-point benches at typical."""
    folder = tmp_path_factory.mktemp("typical")
    return {bench: run.simulate(BENCHES / f"{bench}.sp", block, TYPICAL, folder / bench)
            for bench in ("ac", "noise", "operating")}


def operating(block, corner, folder, ibias=IBIAS):
    corner = run.Corner(corner.process, corner.vdd, corner.temp, params={"ibias": ibias})
    return run.simulate(BENCHES / "operating.sp", block, corner, folder)


# ------------------------------------------------------------------------------
# Block against sizing
# ------------------------------------------------------------------------------

def test_block_matches_its_sizing_report(sizing, typical):
    assert against.misses(sizing, typical["ac"], typical["noise"]) == []


def shifted(figures, name, steps):
    """FIGURES with NAME moved by STEPS of its tolerance."""
    kind, limit = against.TOLERANCES[name]
    moved = dict(figures)
    moved[name] = figures[name] * (1 + steps * limit) if kind == "relative" else figures[name] + steps * limit
    return moved


@pytest.mark.parametrize("name", list(against.TOLERANCES))
@pytest.mark.parametrize("steps", [1.01, -1.01])
def test_a_figure_just_past_its_tolerance_is_a_miss(sizing, name, steps):
    expected = against.expected(sizing)
    found = against.check.compare(expected, shifted(expected, name, steps), against.TOLERANCES)
    assert [miss[0] for miss in found] == [name]


@pytest.mark.parametrize("name", list(against.TOLERANCES))
@pytest.mark.parametrize("steps", [0.99, -0.99])
def test_a_figure_just_inside_its_tolerance_passes(sizing, name, steps):
    expected = against.expected(sizing)
    assert against.check.compare(expected, shifted(expected, name, steps), against.TOLERANCES) == []


def test_the_ac_bench_takes_the_netlist_s_mirror_ratio(sizing):
    """The ac bench writes the ratio out, since a deck cannot read it from the netlist."""
    bench = (BENCHES / "ac.sp").read_text()
    assert int(re.search(r"^\.param ratio\s*=\s*(\d+)$", bench, re.M).group(1)) == lpf5.mirror(sizing).ratio


def test_the_supply_includes_the_mirror_branch(sizing):
    assert against.expected(sizing)["idd_ma"] == pytest.approx(sizing["predicted"]["supply_ma"] + 0.02)


def test_a_figure_the_benches_did_not_print_fails(sizing, typical):
    ac = dict(typical["ac"])
    del ac["f3db_mhz"]
    with pytest.raises(InputError, match="f3db_mhz"):
        against.misses(sizing, ac, typical["noise"])


def test_a_garbled_figure_fails(sizing, typical):
    with pytest.raises(InputError, match="noise_nv"):
        against.misses(sizing, typical["ac"], {"vn_nv": "18 nV"})


def test_a_report_without_predictions_fails(sizing):
    with pytest.raises(InputError, match="predicted"):
        against.expected({key: value for key, value in sizing.items() if key != "predicted"})


# ------------------------------------------------------------------------------
# Design review cases on the block
# ------------------------------------------------------------------------------

def test_vcm_sits_at_the_natural_input_common_mode(typical):
    """DR3: VCM within 10 mV of the level where Md carries M2's current."""
    assert abs(typical["operating"]["cm_offset_mv"]) <= CM_OFFSET_MOST


def test_the_header_feeds_only_the_branches(typical):
    """DR3: the header current equals the core's and the replica's branches."""
    figures = typical["operating"]
    assert figures["header_ma"] == pytest.approx(figures["branches_ma"], rel=BRANCHES)


def test_the_header_keeps_its_headroom_at_slow_cold_low(block, tmp_path):
    """DR8: VDD less VINT at mos_ss, 0 C and 2.97 V leaves the header 0.2 V."""
    assert operating(block, SLOW_LOW, tmp_path)["headroom_v"] >= HEADROOM_LEAST_V


@pytest.mark.parametrize("name", list(SUPPLY_CORNERS))
def test_the_supply_stays_in_budget_at_high_ibias(block, tmp_path, name):
    """DR14: the supply current at 22 uA, mirror error included, within 3.6 mA."""
    assert operating(block, SUPPLY_CORNERS[name], tmp_path, HIGH_IBIAS)["idd_ma"] <= SUPPLY_BUDGET_MA


# ------------------------------------------------------------------------------
# Bench runs
# ------------------------------------------------------------------------------

def test_printed_figures_are_read():
    output = "Circuit: lpf5\nidd_ma = 3.211877e+00\nNote: no compatibility mode\nvcm_v = 8.1e-01\n"
    assert run.printed(output) == {"idd_ma": 3.211877, "vcm_v": 0.81}


@pytest.mark.parametrize("output", ["idd_ma = 3.2x\n", "idd_ma = nan\n", "idd_ma = inf\n",
                                    "idd_ma = 3.2\nidd_ma = 3.3\n"])
def test_a_garbled_or_repeated_figure_fails(output):
    with pytest.raises(run.spice.SpiceError, match="idd_ma"):
        run.printed(output)


def test_a_bench_without_end_fails(tmp_path, block):
    bench = tmp_path / "bench.sp"
    bench.write_text("* no end\nVDD VDD 0 {vdd}\n")
    with pytest.raises(run.spice.SpiceError, match="no .end"):
        run.deck(bench, block, TYPICAL)


def test_corner_parameters_follow_the_bench(block):
    text = run.deck(BENCHES / "ac.sp", block, run.Corner(params={"ibias": 18e-6}))
    assert text.index(".param ibias     = 20u") < text.index(".param ibias = 1.8e-05") < text.rindex("\n.end")


def test_an_unknown_corner_fails():
    with pytest.raises(ValueError, match="nokit"):
        run.Corner("nokit")

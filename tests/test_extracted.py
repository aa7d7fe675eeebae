# ------------------------------------------------------------------------------
# test_extracted.py   operating point, supply and wiring of the extracted filter
# ------------------------------------------------------------------------------
import json
import math
from pathlib import Path

import pytest

from arclad import spice
from arclad.bench import drops, run, wiring
from arclad.block import lpf5, lpf5_layout

ROOT      = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "lpf5.spice"
SCHEMATIC = ROOT / "build" / "lpf5.spice"
SIZING    = ROOT / "build" / "lpf5.json"
AC        = ROOT / "benches" / "ac.sp"

TYPICAL   = run.Corner("tt", 3.3, 27)
SLOW_LOW  = run.Corner("ss", 2.97, 0)
FAST_HIGH = run.Corner("ff", 3.63, 80, params={"ibias": 22e-6})

# The schematic's mirror error is least at ss_cold_low and greatest at mos_ff,
# 80 C, 3.63 V and 22 uA (the filter schematic's datasheet, Section 2). The
# extracted block may stray MIRROR_MARGIN beyond that range.
MIRROR_MARGIN = 0.01
VCM_MOST     = 0.020
HAND_SHARE   = 0.30

# Sheet and cut resistances of the kit's Magic extraction deck, typical variant.
METAL_OHM = 0.088
TM2_OHM   = 0.011
VIAN_OHM  = 9.0
METAL1_OHM = 0.110
TV1_OHM   = 2.2
TV2_OHM   = 1.1


@pytest.fixture(scope="module")
def extracted():
    if not EXTRACTED.is_file():
        pytest.fail(f"no extracted netlist at {EXTRACTED}; make build/extracted/lpf5.spice writes it")
    return EXTRACTED


@pytest.fixture(scope="module")
def typical(extracted, tmp_path_factory):
    return {"extracted": run.simulate(AC, extracted, TYPICAL, tmp_path_factory.mktemp("ac_extracted")),
            "schematic": run.simulate(AC, SCHEMATIC, TYPICAL, tmp_path_factory.mktemp("ac_schematic"))}


@pytest.fixture(scope="module")
def supply(extracted, tmp_path_factory):
    return drops.measure(extracted, tmp_path_factory.mktemp("supply"))


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

def test_vcm_holds_the_schematic_level_at_typical(typical):
    difference = typical["extracted"]["vcm_v"] - typical["schematic"]["vcm_v"]
    assert abs(difference) <= VCM_MOST, f"VCM moved by {difference * 1e3:.1f} mV"


def mirror_error(figures):
    return figures["icore_ma"] / figures["imirror_ma"] - 1


def within(error, schematic):
    """Whether error lies within the schematic's range of errors widened by MIRROR_MARGIN."""
    return min(schematic) - MIRROR_MARGIN <= error <= max(schematic) + MIRROR_MARGIN


@pytest.fixture(scope="module")
def schematic_range(tmp_path_factory):
    return [mirror_error(run.simulate(AC, SCHEMATIC, corner, tmp_path_factory.mktemp("mirror")))
            for corner in (SLOW_LOW, FAST_HIGH)]


def test_mirror_error_at_typical(typical, schematic_range):
    assert within(mirror_error(typical["extracted"]), schematic_range)


def test_mirror_error_at_the_headroom_corner(extracted, schematic_range, tmp_path):
    error = mirror_error(run.simulate(AC, extracted, SLOW_LOW, tmp_path))
    assert within(error, schematic_range), f"{error:.4%} against {schematic_range}"


@pytest.mark.parametrize("error, inside", [(-0.071 - 1e-4, False), (-0.071 + 1e-4, True),
                                           (0.025 - 1e-4, True), (0.025 + 1e-4, False)])
@pytest.mark.parametrize("schematic", [[-0.061, 0.015], [0.015, -0.061]])
def test_mirror_range_edges_in_either_order(error, inside, schematic):
    assert within(error, schematic) == inside


# ------------------------------------------------------------------------------
# Supply drops and the hand calculation of the VINT drop
# ------------------------------------------------------------------------------

def test_supply_drops_add_up_to_less_than_the_limit(supply):
    assert drops.verdict(supply).startswith("PASS"), drops.verdict(supply)


def count(span, size, pitch, margin):
    """Cuts of size at pitch across span within margin, as the layout's arrays place them."""
    return max(0, (span - 2 * margin - size) // pitch + 1)


def cut_ohm(width, height, level, ohm):
    _, size, space, below, above = lpf5_layout.CUTS[level]
    margin = max(below, above)
    cuts = count(width, size, size + space, margin) * count(height, size, size + space, margin)
    return ohm / cuts


def hand_vint_drop(current, spans, report):
    """VINT drop in V from MH's farthest drain to M9, from squares and cut counts.

    The header's rail gathers half of the current from each side, evenly
    along MH, into two stacks under the lanes. The lanes carry the current
    down to M1, two thirds of it on to M5 and a third on to M9, whose plate
    holds one stack on each lane.
    """
    lane_left, lane_right = lpf5_layout.lanes("VINT")[1]
    lane = lane_right - lane_left
    rail_low, rail_high = spans["VINT rail"]
    rail = rail_high - rail_low

    # Rail of Metal2 and Metal3 from MH's end to the stack
    half = spans["MH half"]
    reach = half - lane_right
    gathered = current / 2 * reach / half
    rail_drop = gathered * METAL_OHM / 2 * reach / rail / 2

    # Header's stacks on both lanes
    header = sum(cut_ohm(lane, rail, level, ohm) for level, ohm in
                 ((2, VIAN_OHM), (3, VIAN_OHM), (4, TV1_OHM), (5, TV2_OHM))) / 2
    header_drop = current * header

    # Lanes in three lengths
    centre = {name: sum(spans[name]) / 2 for name in ("VINT rail", "M1", "M5", "M9")}
    ohm_per_nm = TM2_OHM / (2 * lane)
    lengths = [centre["VINT rail"] - centre["M1"], centre["M1"] - centre["M5"], centre["M5"] - centre["M9"]]
    spine_drop = sum(abs(length) * ohm_per_nm * current * share for length, share in zip(lengths, (1, 2 / 3, 1 / 3)))

    # TopVia2 of M9's plate under both lanes
    plate = spans["M9"][1] - spans["M9"][0]
    plate_drop = current / 3 * cut_ohm(lane, plate, 5, TV2_OHM) / 2

    # One of MH's drains up its strip and via column to the rail
    strip_ohm = METAL1_OHM / (lpf5_layout.row.STRIP * 1e-3)
    header = lpf5.mirror(report).header
    drain = current / (header.fingers // 2)
    rise = (header.finger_width / 2 + lpf5_layout.row.TRACK_START + 3 * lpf5_layout.row.TRACK_PITCH) * 1e-3
    vias = count(lpf5_layout.RAIL - 700, lpf5_layout.row.VIA, lpf5_layout.row.VIA + 220, 0)
    drain_drop = drain * (strip_ohm * rise + VIAN_OHM / vias)

    # M9's ties, one line of Via1 each, and one of its sources down its strip to the tie
    plan = lpf5.quad_plan(report, "M9")
    quad = spans["M9 width"]
    ties = 2 * count(quad - 200, lpf5_layout.row.VIA, lpf5_layout.row.VIA + 220, 0)
    source = current / 3 / (2 * (plan.units + 1))
    down = (plan.sizes.finger_width / 2 - lpf5_layout.row.TIE_TOP) * 1e-3
    source_drop = current / 3 * VIAN_OHM / ties + source * strip_ohm * down
    return rail_drop + header_drop + spine_drop + plate_drop + drain_drop + source_drop


@pytest.fixture(scope="module")
def report():
    return json.loads(SIZING.read_text())


@pytest.fixture(scope="module")
def spans(report):
    canvas = lpf5_layout.layout("lpf5", report, lpf5.mirror(report), lpf5.capacitors(report))
    return canvas.spans


def test_vint_drop_against_the_hand_calculation(supply, spans, report):
    hand = hand_vint_drop(supply["core_ma"] * 1e-3, spans, report) * 1e3
    measured = supply["vint_drop_mv"]
    assert abs(measured / hand - 1) <= HAND_SHARE, f"measured {measured:.3f} mV against {hand:.3f} mV from squares and cuts"


# ------------------------------------------------------------------------------
# Wiring capacitance against a second simulation
# ------------------------------------------------------------------------------

# The wiring alone, the ac figure less the drawn array, is held to the parser's
# figure, so that a doubled term shows even at YA, where Cy1 dwarfs it (DR21).
WIRING_SHARE_MOST = 0.01
WIRING_MOST       = 2e-15


def passive_deck(text, plus, minus, kinds):
    """The extracted elements of KINDS with the MOS removed, every other net grounded, driven between the halves.

    KINDS holds "wiring" for the extracted R and C, and "arrays" for the cap_cmim units.
    Without the wiring, each half's pieces are joined into one node.
    """
    def node(name):
        if wiring.base(name) not in (plus, minus):
            return "0"
        return name if "wiring" in kinds else wiring.base(name)

    lines = ["* wiring of the extracted lpf5 between its halves", ".lib cornerCAP.lib cap_typ"]
    for line in text.splitlines():
        words = line.split()
        if "wiring" in kinds and words and words[0][0] in "RrCc" and len(words) == 4:
            first, second = node(words[1]), node(words[2])
            if first != second:
                lines.append(f"{words[0]} {first} {second} {words[3]}")
        if "arrays" in kinds and len(words) >= 4 and words[0][0] in "Xx" and words[3] == "cap_cmim":
            first, second = node(words[1]), node(words[2])
            if first != second:
                lines.append(" ".join([words[0], first, second, *words[3:]]))
    lines += [f"VDRIVE {plus} {minus} dc 0 ac 1", f"RPLUS {plus} 0 1e12", f"RMINUS {minus} 0 1e12",
              ".control", "ac lin 1 1e6 1e6", "let farads = imag(-i(VDRIVE)) / (2 * pi * 1e6)",
              "echo farads $&farads", ".endc", ".end", ""]
    return "\n".join(lines)


def simulated(text, plus, minus, kinds, folder):
    return spice.echoed(spice.run(passive_deck(text, plus, minus, kinds), folder), "farads", 1)[0]


def agrees(simulated_wiring, figure):
    return abs(simulated_wiring - figure) <= max(WIRING_SHARE_MOST * figure, WIRING_MOST)


def doubled(found, plus, minus):
    """A copy of the reading that counts each coupling between the halves twice."""
    total, coupling, _, _ = wiring.differential(found, plus, minus)
    return total + coupling


@pytest.fixture(scope="module")
def wiring_runs(extracted, tmp_path_factory):
    """Each node's reading, and its ac figure with the arrays less that of the arrays alone."""
    text = extracted.read_text()
    found = wiring.capacitors(text)
    runs = {}
    for node, (plus, minus) in wiring.NODES.items():
        folder = tmp_path_factory.mktemp(f"wiring_{node}")
        whole = simulated(text, plus, minus, ("wiring", "arrays"), folder / "whole")
        arrays = simulated(text, plus, minus, ("arrays",), folder / "arrays")
        runs[node] = (found, plus, minus, whole - arrays, arrays)
    return runs


@pytest.mark.parametrize("node", list(wiring.NODES))
def test_wiring_matches_an_ac_run_less_the_drawn_array(wiring_runs, node):
    found, plus, minus, measured, arrays = wiring_runs[node]
    figure = wiring.differential(found, plus, minus)[0]
    assert arrays > 0, f"no cap_cmim array between {plus} and {minus}"
    assert agrees(measured, figure), f"{node}: {measured:.4g} F by ac against {figure:.4g} F read"


def test_a_reading_that_doubles_each_coupling_fails_the_check(wiring_runs):
    passed = [node for node, (found, plus, minus, measured, _) in wiring_runs.items()
              if agrees(measured, doubled(found, plus, minus))]
    assert not passed, f"the doubled reading passes at {', '.join(passed)}"


@pytest.mark.parametrize("measured, inside", [(100e-15 + 2e-15 - 1e-18, True), (100e-15 + 2e-15 + 1e-18, False),
                                              (100e-15 - 2e-15 - 1e-18, False), (500e-15 + 5e-15 - 1e-18, True),
                                              (500e-15 + 5e-15 + 1e-18, False), (500e-15 - 5e-15 - 1e-18, False)])
def test_wiring_tolerance_edges(measured, inside):
    figure = 500e-15 if measured > 300e-15 else 100e-15
    assert agrees(measured, figure) == inside

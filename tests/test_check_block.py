# ------------------------------------------------------------------------------
# test_check_block.py   arclad check layout on the filter block and its defects
# ------------------------------------------------------------------------------
import re
import shutil
from types import SimpleNamespace

import pytest

from arclad.check.layout import NetlistFault, listed_pairs, microns, missing_pairs, where
from cases import block_cases
from conftest import fails_with, run_arclad

PARTS = ("lpf5_M1", "lpf5_M11", "lpf5_M5", "lpf5_M9", "lpf5_MCA", "lpf5_MCB", "lpf5_MCC", "lpf5_Md", "lpf5_fdai1",
         "lpf5_fdai2")

NETLIST = """\
.subckt blk VDD VSS INP INN
XM1P VSS INP XP XP sg13_hv_pmos w=20u l=0.5u ng=2
XM1N VSS INN XN XN sg13_hv_pmos w=20u l=0.5u ng=2
XM2P XP XN VDD VDD sg13_hv_pmos w=1e-05 l=0.5u ng=2
XM2N XN XP VDD VDD sg13_hv_pmos w=10u l=0.5u ng=2
XMH XP VSS VDD VDD sg13_hv_pmos w=5u l=0.5u ng=1
XDUMMY VDD VDD VDD VDD sg13_hv_pmos w=5u l=0.5u ng=1
.ends
"""


@pytest.fixture(scope="module")
def block(lpf5_netlist):
    return lpf5_netlist[1].with_suffix(".gds")


def check(gds, *options):
    return run_arclad("check", "layout", str(gds), *options)


def declared(netlist, net):
    """Dummy fingers on net that the block's netlist declares, over all its dummy lines."""
    total = 0
    for words in (line.split() for line in netlist.read_text().splitlines()):
        if words and words[1:5] == [net] * 4:
            total += int(next(word for word in words if word.startswith("ng="))[3:])
    return total


# ------------------------------------------------------------------------------
# Block as built
# ------------------------------------------------------------------------------

def test_clean_block_passes(block):
    result = check(block)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    for part in PARTS:
        assert any(line.startswith(f"PASS {part} pair") for line in lines), part
    assert "PASS lpf5_fdai1: p+ tap ring closed round 336 fingers" in result.stdout
    assert "PASS lpf5_fdai2: p+ tap ring closed round 336 fingers" in result.stdout
    assert lines[-1].startswith("PASS lpf5: 2 FDAI cells and 8 other parts, 14 pairs of the netlist drawn in them")


# ------------------------------------------------------------------------------
# Defects
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("index, other", [(2, 1), (1, 2)])
def test_fdai_ring_left_out_names_that_fdai(block, tmp_path, index, other):
    out = tmp_path / "lpf5.gds"
    block_cases.ring_left_out(block, out, index)
    report = fails_with(check(out), f"FAIL lpf5_fdai{index}: no p+ tap ring",
                        f"PASS lpf5_fdai{other}: p+ tap ring closed")
    assert f"FAIL lpf5_fdai{other}:" not in report


def test_quad_finger_one_step_off_fails(block, tmp_path):
    out = tmp_path / "lpf5.gds"
    moved = block_cases.move_quad_finger(block, out)
    report = fails_with(check(out), "not point-symmetric", f"at {where(moved)}")
    assert re.search(r"^FAIL lpf5_M5 pair .*not point-symmetric", report, re.MULTILINE), report


def test_pair_dummy_removed_fails(block, tmp_path):
    out = tmp_path / "lpf5.gds"
    removed = block_cases.remove_pair_dummy(block, out)
    count = declared(block.with_suffix(".spice"), "OUTP")
    report = fails_with(check(out), "0 dummy fingers at the left end and 1 at the right end",
                        f"FAIL lpf5: {count - 1} dummy fingers on OUTP, the netlist declares {count}")
    assert re.search(r"^FAIL lpf5_M11 pair .*0 dummy fingers at the left end", report, re.MULTILINE), report
    assert removed.left < 0


def test_block_with_no_fdai_fails(block, tmp_path):
    out = tmp_path / "lpf5.gds"
    block_cases.without_fdais(block, out, (1, 2))
    fails_with(check(out), "FAIL lpf5: no FDAI cell", "pair XM2N / XM2P of the netlist is in no checked cell",
               "pair XM7N / XM7P of the netlist is in no checked cell")


def test_block_with_one_fdai_fails(block, tmp_path):
    out = tmp_path / "lpf5.gds"
    block_cases.without_fdais(block, out, (2,))
    report = fails_with(check(out), "PASS lpf5_fdai1: p+ tap ring closed",
                        "pair XM6N / XM6P of the netlist is in no checked cell")
    assert "no FDAI cell" not in report


# ------------------------------------------------------------------------------
# Netlist of the block
# ------------------------------------------------------------------------------

def copy_block(block, folder, netlist):
    out = folder / "lpf5.gds"
    shutil.copy(block, out)
    out.with_suffix(".spice").write_text(netlist)
    return out


def test_block_netlist_without_its_subcircuit_fails(block, tmp_path):
    text = block.with_suffix(".spice").read_text().replace(".subckt lpf5 ", ".subckt other ")
    fails_with(check(copy_block(block, tmp_path, text)), "FAIL lpf5: no .subckt lpf5 in lpf5.spice")


def test_block_netlist_with_garbled_width_fails(block, tmp_path):
    text = re.sub(r"^(XM5P .*?) w=\S+", r"\1 w=wide", block.with_suffix(".spice").read_text(), flags=re.MULTILINE)
    fails_with(check(copy_block(block, tmp_path, text)), "FAIL lpf5: unparsed width wide of XM5P")


def test_block_netlist_fault_keeps_the_other_faults(block, tmp_path):
    folder = tmp_path / "bare"
    folder.mkdir()
    block_cases.without_fdais(block, folder / "lpf5.gds", (1, 2))
    text = block.with_suffix(".spice").read_text().replace(".subckt lpf5 ", ".subckt other ")
    (folder / "lpf5.spice").write_text(text)
    fails_with(check(folder / "lpf5.gds"), "FAIL lpf5: no FDAI cell; no .subckt lpf5 in lpf5.spice")


def test_block_is_not_held_to_whole_symmetry(block):
    fails_with(check(block, "--point-symmetric"), "FAIL lpf5: every drawn layer is held to point symmetry in a flat cell")


def test_listed_pairs_are_twins_of_the_netlist():
    found = listed_pairs(NETLIST, "blk", "blk.spice")
    assert [(first.name, first.width, second.name, second.width) for first, second in found] == [
        ("XM1N", 20.0, "XM1P", 20.0), ("XM2N", 10.0, "XM2P", 10.0)]


@pytest.mark.parametrize("text, value", [("180u", 180.0), ("1.8e-4", 180.0), ("500n", 0.5), ("2E-6", 2.0)])
def test_widths_read_in_microns(text, value):
    assert microns(text, "XM1P", "blk.spice") == pytest.approx(value)


@pytest.mark.parametrize("text", ["wide", "", ".", "1.8e-4x", "-2u"])
def test_garbled_width_fails(text):
    with pytest.raises(NetlistFault, match="unparsed width"):
        microns(text, "XM1P", "blk.spice")


def drawn(gate, diffusions, bulk, width):
    return SimpleNamespace(key=(gate, frozenset(diffusions), bulk), width=width)


def first_pair(width_n, width_p):
    return [(drawn("INN", ("VSS", "XN"), "XN", width_n), drawn("INP", ("VSS", "XP"), "XP", width_p))]


@pytest.mark.parametrize("width, faults", [(20.0, 0), (20.0009, 0), (20.0015, 1), (19.9985, 1)],
                         ids=["equal", "within", "just over", "just under"])
def test_drawn_width_against_the_netlist(width, faults):
    listed = listed_pairs(NETLIST, "blk", "blk.spice")[:1]
    found = missing_pairs(listed, first_pair(width, width))
    assert len(found) == 2 * faults, found
    if faults:
        assert found[0] == f"XM1N of the netlist is 20 um wide, drawn {width:g} um"


@pytest.mark.parametrize("widths, named", [((20.0, 21.0), "XM1P"), ((21.0, 20.0), "XM1N")],
                         ids=["second off", "first off"])
def test_drawn_width_off_on_one_device_names_it(widths, named):
    listed = listed_pairs(NETLIST, "blk", "blk.spice")[:1]
    assert missing_pairs(listed, first_pair(*widths)) == [f"{named} of the netlist is 20 um wide, drawn 21 um"]


def test_pair_of_the_netlist_not_drawn_fails():
    listed = listed_pairs(NETLIST, "blk", "blk.spice")
    assert missing_pairs(listed, first_pair(20.0, 20.0)) == ["pair XM2N / XM2P of the netlist is in no checked cell"]

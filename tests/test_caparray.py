# ------------------------------------------------------------------------------
# test_caparray.py   inputs and hand checks of the cap_cmim arrays
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import klayout.db as db
import pytest

from arclad import spice, tech
from arclad.spice import SpiceError
from conftest import replaced, run_arclad, stops_cleanly, without, writes_both_views

SINGLE = ["caparray", "--unit", "cap_cmim", "--cells", "4"]
DIFF   = ["caparray", "--unit", "cap_cmim", "--cells", "8", "--diff"]


def units(netlist):
    """Top net, bottom net, w and l (um) of each cap_cmim line."""
    found = []
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].startswith("XC"):
            assert words[3] == "cap_cmim" and len(words) == 6, line
            sizes = dict(word.split("=") for word in words[4:])
            found.append((words[1], words[2], float(sizes["w"].rstrip("u")), float(sizes["l"].rstrip("u"))))
    return found


def area_um2(region):
    return region.area() * tech.DBU ** 2


# ------------------------------------------------------------------------------
# Connectivity of Metal5, TopVia1 and TopMetal1
# ------------------------------------------------------------------------------

class Plates:
    """Nets of each MIM's top and bottom plate, read from the GDS by KLayout."""

    STACK = (tech.METAL5, tech.TOPVIA1, tech.TOPMETAL1)
    TEXTS = ((tech.METAL5_TEXT, tech.METAL5), (tech.TOPMETAL1_TEXT, tech.TOPMETAL1))

    def __init__(self, gds):
        self.nets = gds.nets(self.STACK, self.TEXTS)
        self.gds = gds

    def units(self):
        """Centre (doubled, in nm), top net and bottom net of each MIM, row by row."""
        vias = self.gds.region(*tech.VMIM)
        found = []
        for mim in self.gds.region(*tech.MIM).each():
            box = mim.bbox()
            via = vias.interacting(db.Region(box)).bbox().center()
            centre = (box.left + box.right, box.bottom + box.top)
            found.append((centre, self.nets.name(tech.TOPMETAL1, via), self.nets.name(tech.METAL5, box.center())))
        return sorted(found, key=lambda unit: (unit[0][1], unit[0][0]))


def turned(points, box):
    """Doubled points turned by 180 degrees about the centre of box."""
    x_sum, y_sum = box.left + box.right, box.bottom + box.top
    return sorted((2 * x_sum - x, 2 * y_sum - y) for x, y in points)


# ------------------------------------------------------------------------------
# Inputs that must stop
# ------------------------------------------------------------------------------

BAD = {
    "zero cells":               replaced(SINGLE, "--cells", "0"),
    "negative cells":           replaced(SINGLE, "--cells", "-4"),
    "cells not a number":       replaced(SINGLE, "--cells", "four"),
    "diff odd":                 replaced(DIFF, "--cells", "7"),
    "diff not by four":         replaced(DIFF, "--cells", "6"),
    "unknown unit":             replaced(SINGLE, "--unit", "nokit_cmim"),
    "missing unit":             without(SINGLE, "--unit"),
    "missing cells":            without(SINGLE, "--cells"),
    "w below MIM.a":            SINGLE + ["--w", "1.135u", "--l", "10u"],
    "l below MIM.a":            SINGLE + ["--w", "10u", "--l", "1.135u"],
    "area below MIM.f":         SINGLE + ["--w", "1.14u", "--l", "1.14u"],
    "area above MIM.g, long l": SINGLE + ["--w", "75u", "--l", "75.005u"],
    "area above MIM.g, long w": SINGLE + ["--w", "75.005u", "--l", "75u"],
    "w off grid":               SINGLE + ["--w", "10.002u"],
    "l off grid":               SINGLE + ["--l", "10002n"],
    "garbled w":                SINGLE + ["--w", "10x"],
    "empty l":                  SINGLE + ["--l", ""],
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_input_stops_cleanly(tmp_path, case):
    result = run_arclad("prim", *BAD[case], "--out", str(tmp_path / "out" / "cell"))
    stops_cleanly(result, tmp_path)


@pytest.mark.parametrize("cells", ["6", "7"])
def test_diff_count_says_why(tmp_path, cells):
    result = run_arclad("prim", *replaced(DIFF, "--cells", cells), "--out", str(tmp_path / "cell"))
    assert "multiple of 4" in result.stderr and "checkerboard" in result.stderr


@pytest.mark.parametrize("case, rule", [("w below MIM.a", "MIM.a"), ("area below MIM.f", "MIM.f"),
                                        ("area above MIM.g, long w", "MIM.g"), ("w off grid", "OffGrid")])
def test_size_message_names_rule(tmp_path, case, rule):
    result = run_arclad("prim", *BAD[case], "--out", str(tmp_path / "cell"))
    assert rule in result.stderr


# ------------------------------------------------------------------------------
# Inputs just inside each limit
# ------------------------------------------------------------------------------

GOOD = {
    "one cell":          replaced(SINGLE, "--cells", "1"),
    "odd single":        replaced(SINGLE, "--cells", "7"),
    "least diff":        replaced(DIFF, "--cells", "4"),
    "least w and area":  SINGLE + ["--w", "1.14u", "--l", "1.145u"],
    "least l and area":  DIFF + ["--w", "1.145u", "--l", "1.14u"],
    "largest area":      replaced(SINGLE, "--cells", "1") + ["--w", "75u", "--l", "75u"],
    "nanometre sizes":   SINGLE + ["--w", "10000n", "--l", "8005n"],
}


@pytest.mark.parametrize("case", sorted(GOOD))
def test_good_input_writes_both_views(tmp_path, case):
    writes_both_views(tmp_path, GOOD[case])


# ------------------------------------------------------------------------------
# (a) Drawn MIM area against the netlist
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("arguments", [
    SINGLE, replaced(SINGLE, "--cells", "7"), DIFF,
    DIFF + ["--w", "12u", "--l", "6u"], DIFF + ["--w", "6u", "--l", "12u"]])
def test_drawn_area_is_netlist_area(cell, arguments):
    gds, netlist = cell(*arguments)
    listed = units(netlist)
    drawn = area_um2(gds.region(*tech.MIM)) * tech.CMIM_FARAD_PER_UM2
    expected = sum(w * l for _, _, w, l in listed) * tech.CMIM_FARAD_PER_UM2
    assert len(listed) == int(arguments[arguments.index("--cells") + 1])
    assert gds.region(*tech.MIM).count() == len(listed)
    assert drawn == pytest.approx(expected, rel=0.01)


def test_netlist_w_is_drawn_along_x(cell):
    """A trial netlist with w and l swapped passed the sign-off's LVS, so the swap is caught here."""
    gds, netlist = cell(*DIFF, "--w", "12u", "--l", "6u")
    boxes = {(box.width(), box.height()) for box in (polygon.bbox() for polygon in gds.region(*tech.MIM).each())}
    assert boxes == {(12000, 6000)}
    assert {(w, l) for _, _, w, l in units(netlist)} == {(12.0, 6.0)}


# ------------------------------------------------------------------------------
# (b) Capacitance between P and N by ngspice
# ------------------------------------------------------------------------------

FREQUENCY = 1e6

DECK = """* capacitance of {name} between P and N
.lib {models}/cornerCAP.lib cap_typ
.include {name}.spice
X1 P 0 {name}
V1 P 0 dc 0 ac 1
.control
ac lin 1 {frequency:g} {frequency:g}
let capacitance = -imag(i(v1)) / (2 * pi * {frequency:g})
echo "capacitance $&capacitance"
quit
.endc
.end
"""


def simulated_capacitance(folder, name):
    output = spice.run(DECK.format(name=name, models=spice.MODELS / "models", frequency=FREQUENCY), folder)
    found = re.search(r"^capacitance\s+([-+0-9.eE]+)\s*$", output, re.MULTILINE)
    assert found, f"ngspice gave no capacitance:\n{output}"
    return float(found.group(1))


def hand_capacitance(count, w, l):
    return count * (tech.CMIM_FARAD_PER_UM2 * w * l + tech.CMIM_FARAD_PER_UM * 2 * (w + l))


@pytest.mark.parametrize("w, l", [(10, 10), (12, 6)])
def test_ngspice_capacitance_is_hand_value(tmp_path, w, l):
    out = tmp_path / "caparray"
    result = run_arclad("prim", *DIFF, "--w", f"{w}u", "--l", f"{l}u", "--out", str(out))
    assert result.returncode == 0, result.stderr
    simulated = simulated_capacitance(tmp_path, "caparray")
    assert simulated == pytest.approx(hand_capacitance(8, w, l), rel=0.01)


def test_ngspice_with_an_unknown_unit_fails(tmp_path):
    Path(tmp_path, "caparray.spice").write_text(".subckt caparray P N\nXC1 P N nokit_cmim w=10u l=10u\n"
                                                ".ends caparray\n")
    with pytest.raises(SpiceError):
        simulated_capacitance(tmp_path, "caparray")


def test_ngspice_without_value_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder: "capacitance\n")
    with pytest.raises(AssertionError):
        simulated_capacitance(tmp_path, "caparray")


# ------------------------------------------------------------------------------
# (c) Common centroid and plate counts
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cells, rows, columns", [("4", 2, 2), ("8", 2, 4), ("12", 2, 6), ("16", 4, 4)])
def test_diff_units_are_point_symmetric(cell, cells, rows, columns):
    gds, netlist = cell(*replaced(DIFF, "--cells", cells))
    drawn = Plates(gds).units()
    array = gds.region(*tech.MIM).bbox()
    assert len({x for (x, _), _, _ in drawn}) == columns
    assert len({y for (_, y), _, _ in drawn}) == rows
    assert [(top, bottom) for _, top, bottom in drawn] == [(top, bottom) for top, bottom, _, _ in units(netlist)]

    for nets in (("P", "N"), ("N", "P")):
        centres = sorted(centre for centre, top, bottom in drawn if (top, bottom) == nets)
        assert len(centres) == len(drawn) // 2
        assert turned(centres, array) == centres, nets

    for net in ("P", "N"):
        assert sum(top == net for _, top, _ in drawn) == len(drawn) // 2
        assert sum(bottom == net for _, _, bottom in drawn) == len(drawn) // 2


def test_symmetry_check_refuses_columns():
    """turned() tells a checkerboard from A in the left column and B in the right."""
    centres = {(x + x + 2, y + y + 2) for x in (0, 4) for y in (0, 4)}
    array = db.Box(0, 0, 6, 6)
    left = sorted(centre for centre in centres if centre[0] == 2)
    diagonal = sorted(centre for centre in centres if centre[0] == centre[1])
    assert turned(left, array) != left
    assert turned(diagonal, array) == diagonal


@pytest.mark.parametrize("cells", ["8", "16"])
def test_diff_drawing_is_point_symmetric(cell, cells):
    gds, _ = cell(*replaced(DIFF, "--cells", cells))
    array = gds.region(*tech.MIM).bbox()
    turn = db.Trans(db.Trans.R180, array.left + array.right, array.bottom + array.top)
    for layer in (tech.MIM, tech.METAL5, tech.TOPVIA1, tech.TOPMETAL1, tech.VMIM):
        region = gds.region(*layer)
        assert (region.transformed(turn) ^ region).is_empty(), layer


def test_single_plates_are_plus_and_minus(cell):
    gds, netlist = cell(*replaced(SINGLE, "--cells", "7"))
    drawn = Plates(gds).units()
    assert [(top, bottom) for _, top, bottom in drawn] == [("PLUS", "MINUS")] * 7
    assert [(top, bottom) for top, bottom, _, _ in units(netlist)] == [("PLUS", "MINUS")] * 7
    assert len({x for (x, _), _, _ in drawn}) == 3
    assert len({y for (_, y), _, _ in drawn}) == 3


# ------------------------------------------------------------------------------
# (d) Ports
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, top, bottom", [(SINGLE, "PLUS", "MINUS"), (DIFF, "P", "N")])
def test_ports_are_labelled_on_their_metal(cell, arguments, top, bottom):
    gds, netlist = cell(*arguments)
    assert list(gds.labels(*tech.TOPMETAL1_TEXT)) == [top]
    assert list(gds.labels(*tech.METAL5_TEXT)) == [bottom]
    assert gds.touching(tech.TOPMETAL1, *gds.labels(*tech.TOPMETAL1_TEXT)[top]) == 1
    assert gds.touching(tech.METAL5, *gds.labels(*tech.METAL5_TEXT)[bottom]) == 1
    assert gds.touching(tech.MIM, *gds.labels(*tech.METAL5_TEXT)[bottom]) == 0
    subcircuit = next(line for line in netlist.splitlines() if line.startswith(".subckt"))
    assert subcircuit.split() == [".subckt", "cell", top, bottom]
    assert "Generated by arclad prim caparray" in netlist

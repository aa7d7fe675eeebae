# ------------------------------------------------------------------------------
# test_check_layout.py   arclad check layout on clean and defect cells
# ------------------------------------------------------------------------------
import re
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from arclad import tech
from arclad.check.layout import Finger, dummy_faults, where
from cases import layout_cases
from conftest import fails_with, run_arclad

ROOT  = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
RING  = "ring_sub"


def makefile_cells():
    """Generator arguments of each pair, quad and ring cell of the Makefile, by cell name."""
    values = dict(re.findall(r"^(\w+)\s*:=\s*(.*?)\s*$", (ROOT / "Makefile").read_text(), re.MULTILINE))
    return {name[len("ARGS_"):]: re.sub(r"\$\((\w+)\)", lambda found: values[found.group(1)], value).split()
            for name, value in values.items() if re.match(r"ARGS_(pair|quad|ring)", name)}


# The check reads PMOS fingers alone, so the NMOS pair is left to test_nmos.py.
CELLS = makefile_cells()
PAIRS = sorted(name for name in CELLS if name.startswith("pair") and "sg13_hv_pmos" in CELLS[name])

# A gate finger of device A and one of device B of each pair, counted from
# the left with the dummies, neither at an end of the pair's gates.
FINGERS = {
    "pair_ccent":          {"A": 2, "B": 4},
    "pair_ccent_split":    {"A": 2, "B": 6},
    "pair_interdig":       {"A": 2, "B": 4},
    "pair_interdig_split": {"A": 3, "B": 8},
}


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Builds a pair, quad or ring cell of the Makefile once per session, a ring round its own build."""
    folder = tmp_path_factory.mktemp("clean")
    cells = {}

    def build(name):
        if name not in cells:
            arguments = list(CELLS[name])
            if "--around" in arguments:
                around = arguments.index("--around") + 1
                arguments[around] = str(build(Path(arguments[around]).stem))
            result = run_arclad("prim", *arguments, "--out", str(folder / name))
            assert result.returncode == 0, result.stderr
            cells[name] = folder / f"{name}.gds"
        return cells[name]

    return build


def check(gds, *cells, options=()):
    named = (option for cell in cells for option in ("--cell", cell))
    return run_arclad("check", "layout", str(gds), *named, *options)


def check_ring(gds, kind="sub"):
    return check(gds, options=("--ring", kind))


def reported_boxes(report):
    """Every box (x1, y1; x2, y2) um of a report, in nm."""
    number = r"(-?[\d.]+)"
    found = re.findall(rf"\({number}, {number}; {number}, {number}\) um", report)
    return [db.Box(*(tech.nm(float(value)) for value in box)) for box in found]


def declared(netlist, net):
    """Dummy fingers on net in a pair's netlist, read from its one dummy device line."""
    for words in (line.split() for line in netlist.read_text().splitlines()):
        if words and words[1:5] == [net] * 4:
            return int(next(word for word in words if word.startswith("ng="))[3:])
    raise AssertionError(f"no dummy device on {net} in {netlist}")


# ------------------------------------------------------------------------------
# Clean cells
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", PAIRS)
def test_clean_pair_passes(built, name):
    result = check(built(name))
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith(f"PASS {name} pair D=DA G=GA S=")
    assert "point-symmetric" in lines[0]


@pytest.mark.parametrize("kind, tap", [("sub", "p+"), ("nwell", "n+")])
def test_clean_ring_passes(built, kind, tap):
    name = f"ring_{kind}"
    result = check_ring(built(name), kind)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == [
        f"PASS {name}: {tap} tap ring closed round 10 fingers and 0 MIM units",
        f"PASS {name} pair D=DA G=GA S=S / D=DB G=GB S=S: point-symmetric, 1 dummy finger at each end "
        "and a tie on each row, 1 row in 1 well",
    ]


def test_clean_quad_passes(built):
    result = check(built("quad"), options=("--point-symmetric",))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == [
        "PASS quad: 9 drawn layers point-symmetric about (4.55, 2.57) um",
        "PASS quad pair D=N G=P S=S / D=P G=N S=S: point-symmetric, 1 dummy finger at each end "
        "and a tie on each row, 2 rows in 1 well",
    ]


def test_crossed_quad_passes(built):
    result = check(built("quad_odd"), options=("--point-symmetric",))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "point-symmetric, 1 dummy finger at each end and a tie on each row, 2 rows in 1 well" in result.stdout



def test_fdai_found_by_name_in_the_hierarchy(built, tmp_path):
    out = tmp_path / "chip.gds"
    layout_cases.nested_fdai(built(RING), out, "fdai_unit")
    result = check(out)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.startswith("PASS fdai_unit: p+ tap ring closed round 10 fingers")


@pytest.fixture
def fdai(fdai_gds):
    return fdai_gds(1)


def test_clean_fdai_passes(fdai):
    result = check(fdai)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == [
        "PASS fdai: p+ tap ring closed round 336 fingers and 32 MIM units",
        "PASS fdai pair D=VSS G=G S=YN / D=VSS G=G S=YP: point-symmetric, 1 dummy finger at each end "
        "and a tie on each row, 28 rows in 28 wells",
        "PASS fdai pair D=YN G=YP S=XN / D=YP G=YN S=XP: point-symmetric, 1 dummy finger at each end "
        "and a tie on each row, 14 rows in 14 wells",
        "PASS fdai pair D=YN G=YP S=ZN / D=YP G=YN S=ZP: point-symmetric, 1 dummy finger at each end "
        "and a tie on each row, 14 rows in 14 wells",
    ]


@pytest.mark.parametrize("layers", [[tech.ACTIV], [tech.ACTIV, tech.METAL1]], ids=["Activ", "Activ and Metal1"])
def test_fdai_ring_one_step_gap_fails(fdai, tmp_path, layers):
    out = tmp_path / "fdai.gds"
    slot = layout_cases.cut_ring(fdai, out, layers)
    fails_with(check(out), f"FAIL fdai: p+ tap ring open at {where(slot)}")


def test_fdai_ring_missing_a_device_fails(fdai, tmp_path):
    out = tmp_path / "fdai.gds"
    copy = layout_cases.finger_outside_ring(fdai, out)
    fails_with(check(out), f"FAIL fdai: gate finger outside the ring at {where(copy)}")


def test_fdai_removed_dummy_fails(fdai, tmp_path):
    out = tmp_path / "fdai.gds"
    removed = layout_cases.remove_dummy(fdai, out, "left")
    report = fails_with(check(out), "0 dummy fingers at the left end and 1 at the right end",
                        "27 dummy fingers on YP, the netlist declares 28")
    assert any(box.contains(removed.p1) and box.contains(removed.p2) for box in reported_boxes(report))


# ------------------------------------------------------------------------------
# (b) Point symmetry
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("head", [True, False], ids=["with head", "gate poly alone"])
@pytest.mark.parametrize("device", ["A", "B"])
@pytest.mark.parametrize("name", sorted(FINGERS))
def test_finger_one_step_off_fails(built, tmp_path, name, device, head):
    out = tmp_path / "moved.gds"
    moved = layout_cases.move_finger(built(name), out, FINGERS[name][device], head)
    fails_with(check(out), "not point-symmetric", f"gate of D=D{device} at {where(moved)}")


# ------------------------------------------------------------------------------
# (c) Dummies
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("end, net, ends", [
    ("left",  "SA", "1 dummy finger at the left end and 2 at the right end"),
    ("right", "SB", "2 dummy fingers at the left end and 1 at the right end"),
])
def test_removed_dummy_fails(built, tmp_path, end, net, ends):
    clean = built("pair_interdig_split")
    out = tmp_path / "removed.gds"
    removed = layout_cases.remove_dummy(clean, out, end)
    count = declared(clean.with_suffix(".spice"), net)
    report = fails_with(check(out), ends, f"{count - 1} dummy fingers on {net}, the netlist declares {count}")
    assert any(box.contains(removed.p1) and box.contains(removed.p2) for box in reported_boxes(report))


def test_dummy_between_active_fingers_fails():
    """A row of dummy, A, dummy, B, dummy in one well, built from fingers directly."""
    def finger(x, gate, diffusions):
        box = db.Box(x, 0, x + 500, 10000)
        return Finger(gate=db.Polygon(box), width=10.0, length=0.5, gate_net=gate,
                      diffusions=frozenset(diffusions), bulk="S", well=0, row=0)

    line = [finger(0, "S", ["S"]), finger(880, "GA", ["S", "DA"]), finger(1760, "S", ["S"]),
            finger(2640, "GB", ["S", "DB"]), finger(3520, "S", ["S"])]
    cell = SimpleNamespace(fingers=line, rows=[db.Polygon(db.Box(-340, 0, 4360, 10000))])
    faults, _ = dummy_faults(cell, {0})
    assert faults == [f"dummy finger between active fingers at {where(line[2].gate.bbox())}"]


@pytest.mark.parametrize("counts", [(0, 2), (2, 0)], ids=["fewer first", "more first"])
def test_rows_with_unequal_dummies_fail(counts):
    """Two rows of one well, A and B between count dummies at each end, the counts unequal."""
    def finger(x, y, gate, diffusions, row):
        return Finger(gate=db.Polygon(db.Box(x, y, x + 500, y + 1000)), width=1.0, length=0.5, gate_net=gate,
                      diffusions=frozenset(diffusions), bulk="S", well=0, row=row)

    fingers = []
    for row, count in enumerate(counts):
        y = 3000 * row
        names = ["dummy"] * count + ["A", "B"] + ["dummy"] * count
        for index, name in enumerate(names):
            fingers.append(finger(880 * index, y, "S" if name == "dummy" else f"G{name}",
                                  ["S"] if name == "dummy" else ["S", f"D{name}"], row))
    cell = SimpleNamespace(fingers=fingers, rows=[db.Polygon(db.Box(-340, 3000 * row, 8000, 3000 * row + 1000))
                                                  for row in range(2)])
    faults, _ = dummy_faults(cell, {0})
    assert faults == ["rows with 0 and 2 dummy fingers at each end"]


@pytest.mark.parametrize("change", [-1, 1])
def test_dummy_count_against_netlist_fails(built, tmp_path, change):
    clean = built("pair_ccent")
    count = declared(clean.with_suffix(".spice"), "S")
    out = tmp_path / "pair_ccent.gds"
    out.write_bytes(clean.read_bytes())
    netlist = clean.with_suffix(".spice").read_text()
    out.with_suffix(".spice").write_text(re.sub(r"(XDUMMY_S .*ng=)\d+", rf"\g<1>{count + change}", netlist))
    fails_with(check(out), f"{count} dummy fingers on S, the netlist declares {count + change}")


@pytest.mark.parametrize("netlist, reason", [
    (".subckt other A\n.ends other\n", "no .subckt pair_ccent in pair_ccent.spice"),
    (".subckt pair_ccent DA DB GA GB S\nXA DA GA S S\n.ends pair_ccent\n", "unparsed device line 'XA DA GA S S'"),
    (".subckt pair_ccent DA DB GA GB S\nMA DA GA S S pmos\n.ends pair_ccent\n", "unparsed device line 'MA DA GA S S pmos'"),
], ids=["subckt missing", "device line short", "device line not X"])
def test_unread_netlist_fails(built, tmp_path, netlist, reason):
    out = tmp_path / "pair_ccent.gds"
    out.write_bytes(built("pair_ccent").read_bytes())
    out.with_suffix(".spice").write_text(netlist)
    fails_with(check(out), f"FAIL pair_ccent: {reason}", "dummy fingers on S not compared")


# ------------------------------------------------------------------------------
# Twins
# ------------------------------------------------------------------------------

def test_device_without_twin_fails(built, tmp_path):
    out = tmp_path / "relabelled.gds"
    layout_cases.relabel(built("pair_ccent"), out, "DB", "DX")
    fails_with(check(out), "FAIL pair_ccent device D=DA G=GA S=S: not in a pair, no twin device",
               "FAIL pair_ccent device D=DX G=GB S=S: not in a pair, no twin device",
               "FAIL pair_ccent: no matched pair")


# ------------------------------------------------------------------------------
# (a) Ring
# ------------------------------------------------------------------------------

def test_ring_diffusion_cut_fails(built, tmp_path):
    out = tmp_path / "cut.gds"
    layout_cases.cut_ring(built(RING), out, [tech.ACTIV])
    fails_with(check_ring(out), f"FAIL {RING}: p+ tap ring open at")


def test_ring_diffusion_and_metal1_cut_fails(built, tmp_path):
    out = tmp_path / "cut.gds"
    slot = layout_cases.cut_ring(built(RING), out, [tech.ACTIV, tech.METAL1])
    fails_with(check_ring(out), f"FAIL {RING}: p+ tap ring open at {where(slot)}")


def test_ring_metal1_cut_fails(built, tmp_path):
    out = tmp_path / "cut.gds"
    slot = layout_cases.cut_ring(built(RING), out, [tech.METAL1])
    fails_with(check_ring(out), f"FAIL {RING}: Metal1 over the ring open, no Metal1 at {where(slot)}")


def test_ring_contact_missing_fails(built, tmp_path):
    out = tmp_path / "contact.gds"
    removed = layout_cases.remove_ring_contact(built(RING), out)
    report = fails_with(check_ring(out), f"FAIL {RING}: contacts round the ring open")
    assert any(box.contains(removed.p1) and box.contains(removed.p2) for box in reported_boxes(report))


@pytest.mark.parametrize("name, kind", [("ring_sub", "sub"), ("ring_nwell", "nwell")])
def test_ring_contact_one_step_off_pitch_fails(built, tmp_path, name, kind):
    out = tmp_path / "contact.gds"
    layout_cases.move_ring_contact(built(name), out)
    fails_with(check_ring(out, kind), f"FAIL {name}: contacts round the ring open")


def test_ring_corner_contact_missing_fails(built, tmp_path):
    out = tmp_path / "contact.gds"
    layout_cases.remove_ring_corner_contact(built(RING), out)
    fails_with(check_ring(out), f"FAIL {RING}: contacts round the ring open")


def test_finger_outside_ring_fails(built, tmp_path):
    out = tmp_path / "outside.gds"
    copy = layout_cases.finger_outside_ring(built(RING), out)
    fails_with(check_ring(out), f"FAIL {RING}: gate finger outside the ring at {where(copy)}")


def test_ring_on_another_net_fails(built, tmp_path):
    out = tmp_path / "relabelled.gds"
    layout_cases.relabel(built(RING), out, "VSS", "VGUARD")
    fails_with(check_ring(out), f"FAIL {RING}: ring Metal1 on net VGUARD, not VSS")


def test_nwell_ring_on_another_net_fails(built, tmp_path):
    out = tmp_path / "relabelled.gds"
    layout_cases.relabel(built("ring_nwell"), out, "VDD", "VGUARD")
    fails_with(check_ring(out, "nwell"), "FAIL ring_nwell: ring Metal1 on net VGUARD, not VDD")


@pytest.mark.parametrize("name, kind, tap", [("ring_sub", "nwell", "n+"), ("pair_ccent", "sub", "p+")],
                         ids=["sub ring checked as nwell", "pair without ring"])
def test_ring_of_another_kind_fails(built, name, kind, tap):
    fails_with(check_ring(built(name), kind), f"FAIL {name}: no {tap} tap ring")


# ------------------------------------------------------------------------------
# Ring and quad defects that sign-off passes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(layout_cases.DEFECTS))
def test_defect_passed_by_sign_off_fails_the_check(built, tmp_path, name):
    defect = layout_cases.DEFECTS[name]
    out = tmp_path / f"{name}.gds"
    drawn = defect.draw(built(defect.cell), out, *defect.arguments)
    report = fails_with(check(out, options=defect.options), *defect.reasons)
    if isinstance(drawn, db.Box) and "ring open at" in defect.reasons[0]:
        assert where(drawn) in report


def test_ring_side_gap_is_one_micron(built, tmp_path):
    slot = layout_cases.cut_side(built("ring_sub"), tmp_path / "gap.gds", "left")
    assert slot.height() == 1000


@pytest.mark.parametrize("end, row", [("bottom", "(0, 0; 9.1, 1) um"), ("top", "(0, 4.14; 9.1, 5.14) um")])
def test_quad_tie_removed_fails_on_its_row(built, tmp_path, end, row):
    out = tmp_path / "quad.gds"
    served = layout_cases.remove_tie(built("quad"), out, end)
    assert where(served) == row
    report = fails_with(check(out), f"no n+ tie along the whole row at {row}")
    assert report.count("no n+ tie") == 1


def test_quad_tie_one_step_short_fails(built, tmp_path):
    out = tmp_path / "quad.gds"
    layout_cases.shorten_tie(built("quad"), out)
    fails_with(check(out), "no n+ tie along the whole row at (0, 0; 9.1, 1) um")


@pytest.mark.parametrize("end", ["left", "right"])
@pytest.mark.parametrize("layer, name", [(tech.VIA1, "Via1"), (tech.METAL2, "Metal2"), (tech.NWELL, "NWell")])
def test_quad_shape_one_step_off_fails(built, tmp_path, layer, name, end):
    """An end shape moved inward, which also moves its layer's bounding box."""
    out = tmp_path / "quad.gds"
    layout_cases.move_shape(built("quad"), out, layer, end)
    report = fails_with(check(out, options=("--point-symmetric",)),
                        f"FAIL quad: {name} not point-symmetric about (4.55, 2.57) um, no image of the shape at")
    assert report.count("not point-symmetric") == 1


# ------------------------------------------------------------------------------
# Cells and inputs
# ------------------------------------------------------------------------------

def test_unknown_cell_fails(built):
    report = fails_with(check(built(RING), RING, "fdai_absent", options=("--ring", "sub")),
                        "FAIL fdai_absent: no cell fdai_absent in GDS")
    assert f"PASS {RING}: p+ tap ring closed" in report


def two_top_cells(tmp_path, built):
    layout = db.Layout()
    layout.read(str(built("pair_ccent")))
    layout.create_cell("stray")
    out = tmp_path / "pair_ccent.gds"
    layout.write(str(out))
    out.with_suffix(".spice").write_text(built("pair_ccent").with_suffix(".spice").read_text())
    return out


def no_top_cell(tmp_path, built):
    out = tmp_path / "empty.gds"
    layout = db.Layout()
    layout.write(str(out))
    out.with_suffix(".spice").write_text("")
    return out


def no_netlist(tmp_path, built):
    out = tmp_path / "pair_ccent.gds"
    out.write_bytes(built("pair_ccent").read_bytes())
    return out


BAD = {
    "missing gds":    lambda tmp_path, built: tmp_path / "absent.gds",
    "missing netlist": no_netlist,
    "garbled gds":    lambda tmp_path, built: CASES / "garbled_layout.txt",
    "two top cells":  two_top_cells,
    "no top cell":    no_top_cell,
}


def test_empty_cell_fails_each_item(tmp_path):
    layout = db.Layout()
    layout.create_cell("blank")
    out = tmp_path / "blank.gds"
    layout.write(str(out))
    out.with_suffix(".spice").write_text(".subckt blank A\n.ends blank\n")
    fails_with(check(out, options=("--ring", "sub", "--point-symmetric")),
               "FAIL blank: no p+ tap ring", "FAIL blank: no drawn shapes", "FAIL blank: no matched pair")


def test_unknown_ring_kind_stops(built):
    result = check_ring(built(RING), "nokind")
    assert result.returncode == 2
    assert "invalid choice: 'nokind'" in result.stderr


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_input_stops_with_one_line(built, tmp_path, case):
    result = check(BAD[case](tmp_path, built))
    assert result.returncode == 1
    assert result.stdout == ""
    message = result.stderr.strip()
    assert message.startswith("arclad: ") and "\n" not in message and "Traceback" not in message

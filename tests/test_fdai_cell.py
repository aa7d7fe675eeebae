# ------------------------------------------------------------------------------
# test_fdai_cell.py   arclad build fdai, the FDAI netlist
# ------------------------------------------------------------------------------
import copy
import json
import re

import pytest

from arclad import InputError, tech
from arclad.block import fdai
from arclad.prim import caparray
from conftest import run_arclad, stops_cleanly

ROLES = {1: ("M2", "M4", "M3", "CY1", "M1"), 2: ("M6", "M8", "M7", "CY2", "M5")}


@pytest.fixture
def report_file(sizing, tmp_path):
    path = tmp_path / "lpf5.json"
    path.write_text(json.dumps(sizing))
    return path


def build(report_file, folder, index):
    return run_arclad("build", "fdai", "--sizing", str(report_file), "--index", str(index),
                      "--out", str(folder / "fdai"))


def subcircuit(netlist, name):
    found = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends {name}$", netlist, re.M | re.S)
    assert found, f"no subcircuit {name}"
    return found.group(1).split(), [line.split() for line in found.group(2).splitlines() if line.strip()]


@pytest.mark.parametrize("index", [1, 2])
def test_fdai_devices_follow_the_report(sizing, report_file, tmp_path, index):
    out = tmp_path / "out"
    result = build(report_file, out, index)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in out.iterdir()) == ["fdai.gds", "fdai.spice"]
    ports, lines = subcircuit((out / "fdai.spice").read_text(), "fdai")
    assert ports == ["XP", "XN", "ZP", "ZN", "G", "VSS"]

    gyrator_x, gyrator_z, positive, _, _ = ROLES[index]
    expected = {
        gyrator_x + "P": ("YP", "YN", "XP"), gyrator_x + "N": ("YN", "YP", "XN"),
        gyrator_z + "P": ("YP", "YN", "ZP"), gyrator_z + "N": ("YN", "YP", "ZN"),
        positive + "P": ("VSS", "G", "YP"), positive + "N": ("VSS", "G", "YN"),
    }
    transistors = {line[0][1:]: line for line in lines
                   if line[5] == "sg13_hv_pmos" and not line[0].startswith("XDUMMY")}
    assert sorted(transistors) == sorted(expected)
    for name, (drain, gate, source) in expected.items():
        line = transistors[name]
        assert line[1:5] == [drain, gate, source, source]
        size = sizing["devices"][name[:-1]]
        assert line[6:] == [f"w={size['w_um']:g}u", f"l={size['l_um']:g}u", f"ng={size['nf']}"]


@pytest.mark.parametrize("index", [1, 2])
def test_dummies_are_declared_for_each_well(sizing, report_file, tmp_path, index):
    """Units of two fingers in runs of up to three, one well a run, one dummy finger at each end of a well."""
    out = tmp_path / "out"
    assert build(report_file, out, index).returncode == 0
    _, lines = subcircuit((out / "fdai.spice").read_text(), "fdai")
    dummies = {line[1]: line for line in lines if line[0].startswith("XDUMMY")}
    gyrator_x, gyrator_z, positive, _, _ = ROLES[index]
    units = {net: sizing["devices"][positive if net[0] == "Y" else gyrator_x]["nf"] // 2
             for net in ("XP", "XN", "ZP", "ZN", "YP", "YN")}
    wells = {net: count // fdai.group(count) for net, count in units.items()}
    assert sorted(dummies) == sorted(wells)
    for net, count in wells.items():
        line = dummies[net]
        assert line[1:5] == [net] * 4
        finger = sizing["devices"][positive if net[0] == "Y" else gyrator_x]["finger_um"]
        assert line[6:] == [f"w={2 * count * finger:g}u", "l=0.5u", f"ng={2 * count}"]


@pytest.mark.parametrize("index", [1, 2])
def test_cy_array_makes_the_sized_capacitance(sizing, report_file, tmp_path, index):
    out = tmp_path / "out"
    assert build(report_file, out, index).returncode == 0
    _, lines = subcircuit((out / "fdai.spice").read_text(), "fdai")
    units = [line for line in lines if line[3] == "cap_cmim"]
    assert len(units) % 4 == 0
    assert sum(line[1:3] == ["YP", "YN"] for line in units) == len(units) // 2
    assert sum(line[1:3] == ["YN", "YP"] for line in units) == len(units) // 2

    total = 0.0
    for line in units:
        w, l = (float(field.split("=")[1].rstrip("u")) for field in line[4:6])
        total += tech.CMIM_FARAD_PER_UM2 * w * l + tech.CMIM_FARAD_PER_UM * 2 * (w + l)
    sized = sizing["capacitors"][ROLES[index][3]]["differential_f"]
    assert total == pytest.approx(sized, rel=1e-3, abs=0)


@pytest.mark.parametrize("index", [1, 2])
def test_ngm_is_half_the_port_device(sizing, report_file, tmp_path, index):
    out = tmp_path / "out"
    assert build(report_file, out, index).returncode == 0
    ports, lines = subcircuit((out / "fdai.spice").read_text(), "ngm")
    negative = sizing["devices"][ROLES[index][4]]
    assert ports == ["XP", "XN", "VINT", f"nf={negative['nf'] // 2}"]
    assert [line[1:5] for line in lines] == [["XP", "XN", "VINT", "VINT"], ["XN", "XP", "VINT", "VINT"]]
    for line in lines:
        assert line[6:] == [f"w={{nf*{negative['finger_um']:g}u}}", f"l={negative['l_um']:g}u", "ng={nf}"]


def test_differential_plan_rounds_to_the_grid():
    plan = caparray.differential_plan(22.38e-12)
    assert plan.width == plan.length and plan.width % tech.nm(tech.GRID) == 0
    assert plan.width <= caparray.UNIT_MOST
    rows, columns = plan.grid
    assert columns <= 2 * rows


def test_differential_plan_takes_more_units_past_the_largest():
    largest = caparray.unit_capacitance(caparray.UNIT_MOST, caparray.UNIT_MOST)
    assert caparray.differential_plan(24 * largest).cells == 24
    assert caparray.differential_plan(24 * largest).width == caparray.UNIT_MOST
    # 28 units make a 2 by 14 checkerboard, too long, so the next count is 32 in 4 by 8.
    past = caparray.differential_plan(24.01 * largest)
    assert (past.cells, past.grid) == (32, (4, 8))
    assert past.width < caparray.UNIT_MOST


@pytest.mark.parametrize("value", [0.0, -1e-12, float("nan")])
def test_differential_plan_refuses_no_capacitance(value):
    with pytest.raises(InputError):
        caparray.differential_plan(value)


# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

def edited(sizing, change):
    report = copy.deepcopy(sizing)
    change(report)
    return report


@pytest.mark.parametrize("change", [
    lambda report: report["devices"]["M2"].update(l_um=0.3),
    lambda report: report["devices"]["M4"].update(finger_um=12.0),
    lambda report: report["devices"]["M3"].update(nf=0),
    lambda report: report["devices"]["M1"].update(nf=15),
    lambda report: report["devices"]["M2"].update(nf=17),
    lambda report: report["devices"].pop("M3"),
    lambda report: report["capacitors"].pop("CY1"),
    lambda report: report["capacitors"]["CY1"].update(differential_f=-1e-12),
    lambda report: report.pop("fc_hz"),
], ids=["length", "finger", "no fingers", "odd M1", "odd M2", "no M3", "no CY1", "negative CY1", "no fc"])
def test_bad_report_stops_cleanly(sizing, tmp_path, change):
    path = tmp_path / "report.json"
    path.write_text(json.dumps(edited(sizing, change)))
    stops_cleanly(build(path, tmp_path / "out", 1), tmp_path / "out")


@pytest.mark.parametrize("index", [0, 3])
def test_unknown_index_stops_cleanly(report_file, tmp_path, index):
    stops_cleanly(build(report_file, tmp_path / "out", index), tmp_path / "out")


def test_missing_or_garbled_report_stops_cleanly(tmp_path):
    stops_cleanly(build(tmp_path / "none.json", tmp_path / "out", 1), tmp_path / "out")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"devices": ')
    stops_cleanly(build(garbled, tmp_path / "out", 1), tmp_path / "out")
    listed = tmp_path / "list.json"
    listed.write_text("[1, 2]")
    stops_cleanly(build(listed, tmp_path / "out", 1), tmp_path / "out")

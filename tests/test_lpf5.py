# ------------------------------------------------------------------------------
# test_lpf5.py   the filter netlist drawn from the sizing report
# ------------------------------------------------------------------------------
import json
import re
from pathlib import Path

import pytest

from arclad import InputError
from arclad.block import lpf5
from arclad.prim import caparray, header
from arclad.size import core, sense
from conftest import run_arclad, stops_cleanly

KIT_DEVICES = {"sg13_hv_pmos", "sg13_hv_nmos", "cap_cmim", "rhigh"}
README      = Path(__file__).resolve().parent.parent / "README.md"


def build(folder, report):
    path = folder / "lpf5.json"
    path.write_text(report if isinstance(report, str) else json.dumps(report))
    return run_arclad("build", "lpf5", "--sizing", str(path), "--out", str(folder / "out" / "lpf5"))


@pytest.fixture(scope="module")
def built(lpf5_netlist):
    output, path = lpf5_netlist
    return output, path.read_text()


def instances(netlist):
    """Element lines inside the subcircuit, split into fields."""
    body = netlist[netlist.index(".subckt"):netlist.index(".ends")].splitlines()[1:]
    return [line.split() for line in body if line.strip() and not line.startswith("*")]


def parameters(fields):
    return dict(field.split("=", 1) for field in fields if "=" in field)


def microns(text):
    return float(text.rstrip("u"))


# ------------------------------------------------------------------------------
# Ports and elements
# ------------------------------------------------------------------------------

def test_ports_follow_the_readme_table(built):
    _, netlist = built
    ports = re.search(r"^\.subckt lpf5 (.*)$", netlist, re.M).group(1).split()
    table = re.findall(r"^\| ([A-Z, ]+?) +\| (?:supply|input|output) ", README.read_text(), re.M)
    assert ports == lpf5.PORTS
    assert ports == [name.strip() for row in table for name in row.split(",")]


def test_every_element_is_a_kit_device(built):
    _, netlist = built
    for fields in instances(netlist):
        assert fields[0][0] == "X", fields
        model = [field for field in fields[1:] if "=" not in field][-1]
        assert model in KIT_DEVICES, fields


def test_every_mos_bulk_sits_on_its_source(built):
    _, netlist = built
    sensing = {"X" + device.name: device for device in sense.DEVICES}
    transistors = [fields for fields in instances(netlist) if fields[5].startswith("sg13_")]
    working = [fields for fields in transistors if not fields[0].startswith("XDUMMY")]
    assert len(working) == 2 * len(core.CORE) + len(core.REPLICA) + 2 * len(lpf5.CLAMPS) + 5 + len(sense.DEVICES)
    for fields in transistors:
        if fields[0] in sensing:
            assert fields[4] == sensing[fields[0]].bulk, fields
        elif fields[5] == "sg13_hv_pmos":
            assert fields[4] == fields[3], fields
        else:
            assert fields[4] == "VSS", fields


def test_each_clamp_joins_its_port_s_halves_back_to_back(built):
    _, netlist = built
    placed = {fields[0]: fields for fields in instances(netlist)}
    for name, (positive, negative) in lpf5.CLAMPS.items():
        for half, source, other in (("P", positive, negative), ("N", negative, positive)):
            drain, gate, own, bulk, model = placed[f"X{name}{half}"][1:6]
            assert (drain, gate, own, bulk, model) == (other, other, source, source, "sg13_hv_pmos"), name + half
            values = parameters(placed[f"X{name}{half}"])
            assert (microns(values["w"]), microns(values["l"]), int(values["ng"])) == (10, 0.5, 2)


def test_the_sense_drives_the_gates_of_m3_m7_m11_and_mr3(built):
    _, netlist = built
    gates = {fields[0]: fields[2] for fields in instances(netlist)}
    assert {gates[name] for name in ("XM3P", "XM3N", "XM7P", "XM7N")} == {"VG3"}
    assert gates["XM11P"] == gates["XM11N"] == "VG11"
    assert gates["XMR3"] == "VB"
    assert gates["XSO"] == "CX2" and gates["XSFB"] == "VB"


def test_each_sense_resistor_is_its_bars_in_series(built):
    _, netlist = built
    bars = [fields for fields in instances(netlist) if len(fields) > 4 and fields[4] == "rhigh"]
    assert len(bars) == sum(item.bars for item in sense.RESISTORS)
    for item in sense.RESISTORS:
        chain = [fields for fields in bars if re.fullmatch(rf"X{item.name}_\d+", fields[0])]
        assert len(chain) == item.bars, item.name
        assert chain[0][1] == item.plus and chain[-1][2] == item.minus, item.name
        assert all(first[2] == second[1] for first, second in zip(chain, chain[1:])), item.name
        assert all(fields[3] == "VSS" for fields in chain), item.name
        assert {microns(parameters(fields)["l"]) for fields in chain} == {item.l}, item.name


def test_core_devices_take_the_report_sizes(sizing, built):
    _, netlist = built
    placed = {fields[0]: fields for fields in instances(netlist)}
    for device in core.CORE + core.REPLICA:
        sized = sizing["devices"][device.name]
        for half in (core.HALVES if device in core.CORE else ("",)):
            values = parameters(placed["X" + device.name + half])
            assert microns(values["w"]) == pytest.approx(sized["w_um"], abs=1e-3)
            assert microns(values["l"]) == pytest.approx(sized["l_um"])
            assert int(values["ng"]) == sized["nf"]


def test_outputs_are_xc_of_each_half(built):
    _, netlist = built
    placed = {fields[0]: fields for fields in instances(netlist)}
    assert placed["XM9P"][1:4] == ["OUTP", "OUTN", "VINT"]
    assert placed["XM11N"][1:4] == ["VSS", "VG11", "OUTN"]


# ------------------------------------------------------------------------------
# Header and mirror
# ------------------------------------------------------------------------------

def test_the_mirror_ratio_gives_the_report_current(sizing, built):
    _, netlist = built
    placed = {fields[0]: parameters(fields) for fields in instances(netlist)}
    ratio = int(placed["XMH"]["ng"]) // int(placed["XMB"]["ng"])
    assert ratio * lpf5.IBIAS == pytest.approx(sizing["predicted"]["supply_ma"] * 1e-3, rel=0.01)
    assert microns(placed["XMH"]["w"]) == pytest.approx(ratio * microns(placed["XMB"]["w"]))
    assert placed["XMH"]["l"] == placed["XMB"]["l"] == lpf5.MIRROR_LENGTH


def test_the_header_takes_ibias_on_its_gate(built):
    _, netlist = built
    placed = {fields[0]: fields for fields in instances(netlist)}
    assert placed["XMH"][1:4] == ["VINT", "IBIAS", "VDD"]
    assert placed["XMB"][1:4] == ["IBIAS", "IBIAS", "VDD"]
    assert placed["XMS"][1:4] == ["IBIAS", "SLEEPB", "VDD"]
    assert placed["XMN"][1:4] == ["SLEEPB", "SLEEP", "VSS"]


def test_the_switch_and_inverter_are_the_header_primitive_s(built):
    _, netlist = built
    placed = {fields[0]: parameters(fields) for fields in instances(netlist)}
    for name, sizes in (("XMS", header.SWITCH), ("XMP", header.PULLUP), ("XMN", header.PULLDOWN)):
        assert microns(placed[name]["w"]) * 1000 == pytest.approx(sizes.width)
        assert int(placed[name]["ng"]) == sizes.fingers


def test_a_report_without_supply_current_stops(sizing, tmp_path):
    report = json.loads(json.dumps(sizing))
    del report["predicted"]["supply_ma"]
    result = build(tmp_path, report)
    stops_cleanly(result, tmp_path / "out")
    assert result.returncode == 1 and "supply current" in result.stderr


# ------------------------------------------------------------------------------
# Capacitor arrays
# ------------------------------------------------------------------------------

def test_each_array_is_caparray_s_plan_of_its_sized_value(sizing, built):
    _, netlist = built
    units = [fields for fields in instances(netlist) if fields[3] == "cap_cmim"]
    assert len(units) == sum(caparray.differential_plan(value["differential_f"]).cells
                             for value in sizing["capacitors"].values())
    for name, inner in core.CAPACITORS.items():
        plan = caparray.differential_plan(sizing["capacitors"][name]["differential_f"])
        mine = [fields for fields in units if fields[0].startswith(f"X{name}_")]
        nets = {lpf5.node(inner, "P"), lpf5.node(inner, "N")}
        assert len(mine) == plan.cells
        assert all(set(fields[1:3]) == nets for fields in mine)
        assert sum(fields[1] == lpf5.node(inner, "P") for fields in mine) == plan.cells // 2
        assert {parameters(fields)["w"] for fields in mine} == {f"{plan.width / 1000:g}u"}


def test_the_summary_prints_sized_and_drawn_values(sizing, built):
    output, _ = built
    arrays = lpf5.capacitors(sizing)
    for array in arrays:
        line = next(line for line in output.splitlines() if line.startswith(array.name + " "))
        assert f"{array.sized * 1e12:.4f}" in line and f"{array.drawn * 1e12:.4f}" in line
        assert abs(array.error) <= lpf5.QUANTISED
    assert "MIM total" in output


def array_with_error(error):
    """C1 of a plan of 4 units of 20 um, sized so that its drawn value is ERROR off."""
    plan = caparray.Plan("cap_cmim", 4, True, 20000, 20000)
    drawn = 4 * caparray.unit_capacitance(20000, 20000)
    return lpf5.Capacitor("C1", "XA", plan, drawn / (1 + error))


@pytest.mark.parametrize("error", [0.0101, -0.0101])
def test_an_array_just_past_its_quantisation_stops(error):
    with pytest.raises(InputError, match="C1 is"):
        lpf5.checked(array_with_error(error))


@pytest.mark.parametrize("error", [0.0099, -0.0099])
def test_an_array_just_inside_its_quantisation_passes(error):
    assert lpf5.checked(array_with_error(error)).error == pytest.approx(error)


# ------------------------------------------------------------------------------
# Bad reports
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("report, message", [
    ("{not json", "not JSON"),
    ("[1, 2]", "not a JSON object"),
])
def test_an_unreadable_report_stops(tmp_path, report, message):
    result = build(tmp_path, report)
    stops_cleanly(result, tmp_path / "out")
    assert result.returncode == 1 and message in result.stderr


@pytest.mark.parametrize("part, key, message", [
    ("capacitors", "CY2", "capacitor CY2"),
    ("devices",    "M7",  "size of M7"),
])
def test_a_report_missing_a_part_stops(sizing, tmp_path, part, key, message):
    report = json.loads(json.dumps(sizing))
    del report[part][key]
    result = build(tmp_path, report)
    stops_cleanly(result, tmp_path / "out")
    assert result.returncode == 1 and message in result.stderr


def test_a_missing_report_stops(tmp_path):
    result = run_arclad("build", "lpf5", "--sizing", str(tmp_path / "none.json"),
                        "--out", str(tmp_path / "out" / "lpf5"))
    stops_cleanly(result, tmp_path / "out")
    assert result.returncode == 1 and "cannot read" in result.stderr

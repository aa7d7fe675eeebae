# ------------------------------------------------------------------------------
# test_header.py   inputs, hand checks and ngspice run of the sleep header
# ------------------------------------------------------------------------------
import re

import pytest

from arclad import spice, tech
from arclad.spice import SpiceError
from arclad.prim import header
from conftest import replaced, run_arclad, stops_cleanly, without, writes_both_views

HEADER = ["header", "--w", "40u", "--l", "0.5u"]


def netlist_lines(netlist):
    return [line.split() for line in netlist.splitlines() if line and not line.startswith("*")]


def parameters(line):
    return dict(word.split("=") for word in line if "=" in word)


def micrometres(text):
    return float(text.rstrip("u"))


# ------------------------------------------------------------------------------
# Inputs that must stop
# ------------------------------------------------------------------------------

BAD = {
    "finger below rule":          replaced(HEADER, "--w", "1.18u") + ["--nf", "4"],
    "default finger below rule":  replaced(HEADER, "--w", "0.295u"),
    "length below model":         replaced(HEADER, "--l", "0.395u"),
    "length off grid":            replaced(HEADER, "--l", "0.4012u"),
    "finger above tie reach":     HEADER + ["--nf", "2"],
    "widest finger and a step":   replaced(HEADER, "--w", "19.565u") + ["--nf", "1"],
    "nf zero":                    HEADER + ["--nf", "0"],
    "nf negative":                HEADER + ["--nf", "-1"],
    "nf not a number":            HEADER + ["--nf", "four"],
    "garbled width":              replaced(HEADER, "--w", "40x"),
    "garbled length":             replaced(HEADER, "--l", "0.5uu"),
    "empty width":                replaced(HEADER, "--w", ""),
    "zero width":                 replaced(HEADER, "--w", "0u"),
    "missing width":              without(HEADER, "--w"),
    "missing length":             without(HEADER, "--l"),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_input_stops_cleanly(tmp_path, case):
    result = run_arclad("prim", *BAD[case], "--out", str(tmp_path / "out" / "cell"))
    stops_cleanly(result, tmp_path)


# ------------------------------------------------------------------------------
# Inputs just inside each limit
# ------------------------------------------------------------------------------

GOOD = {
    "least finger":         replaced(HEADER, "--w", "1.2u") + ["--nf", "4"],
    "least default finger": replaced(HEADER, "--w", "0.3u"),
    "least length":         replaced(HEADER, "--l", "0.4u"),
    "length ten nm steps":  replaced(HEADER, "--l", "0.41u"),
    "length odd grid steps": replaced(HEADER, "--l", "0.405u"),
    "widest finger":        replaced(HEADER, "--w", "19.56u") + ["--nf", "1"],
    "widest two fingers":   replaced(HEADER, "--w", "39.12u") + ["--nf", "2"],
    "nf one":               replaced(HEADER, "--w", "1u") + ["--nf", "1"],
}


@pytest.mark.parametrize("case", sorted(GOOD))
def test_good_input_writes_both_views(tmp_path, case):
    writes_both_views(tmp_path, GOOD[case])


# ------------------------------------------------------------------------------
# Default finger count
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("width, fingers", [
    (19560, 1), (19565, 7), (39120, 2), (39150, 3), (40000, 4), (300, 1), (295, 1)])
def test_default_fingers(width, fingers):
    assert header.default_fingers(width) == fingers


@pytest.mark.parametrize("width, fingers", [("39.12u", 2), ("39.15u", 3), ("40u", 4)])
def test_default_fingers_reach_netlist(cell, width, fingers):
    _, netlist = cell(*replaced(HEADER, "--w", width))
    assert parameters(netlist_lines(netlist)[1])["ng"] == str(fingers)


# ------------------------------------------------------------------------------
# Hand checks on the GDS
# ------------------------------------------------------------------------------

def header_gates(gds):
    """Gates inside the n-well whose via sits on the GATE track."""
    y = gds.labels(*tech.METAL2_TEXT)["GATE"][1]
    vias = [via.bbox() for via in gds.region(*tech.VIA1).each()]
    on_track = {box.center().x for box in vias if box.bottom < y < box.top}
    gates = gds.gates() & gds.region(*tech.NWELL)
    return [gate for gate in gates.each() if gate.bbox().center().x in on_track]


@pytest.mark.parametrize("arguments", [HEADER,
                                       replaced(replaced(HEADER, "--w", "39.15u"), "--l", "0.45u"),
                                       replaced(HEADER, "--w", "19.56u") + ["--nf", "1"]])
def test_gate_area_and_fingers_match_netlist(cell, arguments):
    gds, netlist = cell(*arguments)
    line = netlist_lines(netlist)[1]
    assert line[:6] == ["XMH", "VINT", "GATE", "VDD", "VDD", "sg13_hv_pmos"]
    values = parameters(line)
    area = micrometres(values["w"]) * micrometres(values["l"]) * 1e6
    gates = header_gates(gds)
    assert len(gates) == int(values["ng"])
    assert sum(gate.area() for gate in gates) == pytest.approx(area, rel=0.01)


def test_ports_are_labelled_on_metal(cell):
    gds, netlist = cell(*HEADER)
    metal1 = gds.labels(*tech.METAL1_TEXT)
    metal2 = gds.labels(*tech.METAL2_TEXT)
    assert sorted([*metal1, *metal2]) == sorted(header.PORTS)
    for name, (x, y) in metal1.items():
        assert gds.touching(tech.METAL1, x, y) == 1, name
    for name, (x, y) in metal2.items():
        assert gds.touching(tech.METAL2, x, y) == 1, name
    assert netlist_lines(netlist)[0] == [".subckt", "cell", *header.PORTS]


def test_netlist_devices(cell):
    _, netlist = cell(*HEADER, "--nf", "4")
    lines = netlist_lines(netlist)
    assert lines[1:5] == [
        ["XMH", "VINT", "GATE", "VDD", "VDD", "sg13_hv_pmos", "w=40u", "l=0.5u", "ng=4"],
        ["XMS", "GATE", "SLEEPB", "VDD", "VDD", "sg13_hv_pmos", "w=20u", "l=0.4u", "ng=4"],
        ["XMP", "SLEEPB", "SLEEP", "VDD", "VDD", "sg13_hv_pmos", "w=1u", "l=0.4u", "ng=1"],
        ["XMN", "SLEEPB", "SLEEP", "VSS", "VSS", "sg13_hv_nmos", "w=0.5u", "l=0.45u", "ng=1"]]
    assert lines[5] == [".ends", "cell"]
    assert not any("m=" in word for line in lines for word in line)


def test_nmos_is_thick_oxide_in_substrate(cell):
    gds, _ = cell(*HEADER)
    gates = gds.gates()
    outside = gates - gds.region(*tech.NWELL)
    assert outside.count() == 1
    assert (gates - gds.region(*tech.THICKGATEOX)).is_empty()
    assert (outside & gds.region(*tech.PSD)).is_empty()


# ------------------------------------------------------------------------------
# ngspice run
# ------------------------------------------------------------------------------

BENCH = """* Header bench with 20 uA drawn out of GATE through a diode reference and a resistive load on VINT
.lib cornerMOShv.lib mos_tt
.include {netlist}
VSUPPLY vdd 0 3.3
VSLEEP  sleep 0 0
XREF    gate gate vdd vdd sg13_hv_pmos w=40u l=0.5u ng=4
IREF    gate 0 20u
RLOAD   vint 0 50k
XDUT    vdd 0 vint gate sleep cell
.control
op
echo "awake $&v(vdd) $&v(gate) $&v(vint)"
alter VSLEEP dc=3.3
op
echo "asleep $&v(vdd) $&v(gate) $&v(vint)"
.endc
.end
"""

LOAD = 50e3


def run_bench(folder, netlist):
    output = spice.run(BENCH.format(netlist=netlist), folder)
    states = {}
    for state, vdd, gate, vint in re.findall(r"^(awake|asleep) (\S+) (\S+) (\S+)$", output, re.M):
        states[state] = {"drop": float(vdd) - float(gate), "current": float(vint) / LOAD}
    return states, output


def bench_states(states, output):
    assert sorted(states) == ["asleep", "awake"], output[-2000:]
    return states["awake"], states["asleep"]


def test_sleep_turns_header_off(cell, tmp_path):
    cell(*HEADER)
    awake, asleep = bench_states(*run_bench(tmp_path / "run", tmp_path / "cell.spice"))

    assert 0.5 < awake["drop"] < 1.5
    assert awake["current"] > 10e-6

    assert abs(asleep["drop"]) < 10e-3
    assert asleep["current"] < 1e-6


def test_bench_without_the_cell_fails(tmp_path):
    (tmp_path / "empty.spice").write_text("* no subcircuit\n")
    with pytest.raises(SpiceError):
        run_bench(tmp_path / "run", tmp_path / "empty.spice")


def test_output_without_values_fails():
    with pytest.raises(AssertionError):
        bench_states({}, "")

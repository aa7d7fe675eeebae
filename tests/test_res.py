# ------------------------------------------------------------------------------
# test_res.py   rhigh resistor: layers, bars, ports and ngspice cross-check
# ------------------------------------------------------------------------------
import re

import klayout.db as db
import pytest

from arclad import spice, tech
from arclad.prim import res, row
from conftest import Readback, refuses_with, replaced, without, writes_both_views

RES     = ["res", "--w", "0.5u", "--l", "20u", "--bars", "4"]
RES_ONE = ["res", "--w", "1u",   "--l", "5u",  "--bars", "1"]
WIDE    = ["res", "--w", "2u",   "--l", "3u",  "--bars", "3"]

STATED = re.compile(r"^\* Total resistance ([0-9.]+) ohm at typical", re.M)


def netlist_lines(netlist):
    return [line.split() for line in netlist.splitlines() if line and not line.startswith("*")]


def bars(gds):
    return sorted((polygon.bbox() for polygon in gds.region(*tech.POLYRES).each()), key=lambda box: box.left)


def heads(gds):
    """GatPoly heads at each end of each bar, as (bottom, top) by bar."""
    found = sorted((polygon.bbox() for polygon in gds.region(*tech.GATPOLY).each()),
                   key=lambda box: (box.left, box.bottom))
    return list(zip(found[0::2], found[1::2]))


# ------------------------------------------------------------------------------
# Layers and bars
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, count, width, length", [
    (RES, 4, 500, 20000), (RES_ONE, 1, 1000, 5000), (WIDE, 3, 2000, 3000)], ids=["res", "res_one", "wide"])
def test_bars_drawn_as_listed(cell, arguments, count, width, length):
    gds, netlist = cell(*arguments)
    drawn = bars(gds)
    assert len(drawn) == count
    assert all((box.width(), box.height()) == (width, length) for box in drawn)
    listed = [line for line in netlist_lines(netlist) if line[0].startswith("XR")]
    assert len(listed) == count
    assert all(line[3:] == ["VSS", "rhigh", f"w={width / 1000:g}u", f"l={length / 1000:g}u"] for line in listed)


def test_bars_in_series_from_plus_to_minus(cell):
    _, netlist = cell(*RES)
    listed = [line for line in netlist_lines(netlist) if line[0].startswith("XR")]
    assert [line[1:3] for line in listed] == [["PLUS", "N1"], ["N1", "N2"], ["N2", "N3"], ["N3", "MINUS"]]
    assert netlist_lines(netlist)[0] == [".subckt", "cell", "PLUS", "MINUS", "VSS"]


def test_body_has_every_rhigh_layer(cell):
    gds, _ = cell(*RES)
    body = gds.region(*tech.POLYRES)
    for layer in (tech.SALBLOCK, tech.PSD, tech.NSD, tech.EXTBLOCK):
        assert (body - gds.region(*layer)).is_empty(), layer
    assert (body & gds.region(*tech.GATPOLY)).is_empty()
    assert (body & gds.region(*tech.ACTIV)).is_empty()

    # pSD and nSD identical over the resistor (Rhi.b)
    implant = gds.region(*tech.PSD).interacting(body)
    assert (implant ^ gds.region(*tech.NSD)).is_empty()
    assert (implant ^ gds.region(*tech.EXTBLOCK)).is_empty()


def test_heads_are_contacted_poly_outside_the_salblock(cell):
    gds, _ = cell(*RES)
    salblock = gds.region(*tech.SALBLOCK)
    contacts = gds.region(*tech.CONT)
    for bottom, top in heads(gds):
        for head in (bottom, top):
            inside = contacts & db.Region(head)
            assert inside.count() >= 1
            assert (db.Region(head) & salblock).is_empty()
            gap = salblock.bbox().bottom - inside.bbox().top if head is bottom else \
                inside.bbox().bottom - salblock.bbox().top
            assert gap == tech.nm(tech.RHIGH_SALBLOCK_CONT)


# ------------------------------------------------------------------------------
# Ports and joins
# ------------------------------------------------------------------------------

def head_net(gds, nets, head):
    return nets.extraction.probe_net(nets.layers[tech.GATPOLY], head.center())


@pytest.mark.parametrize("arguments, minus_end", [(RES, "bottom"), (WIDE, "top"), (RES_ONE, "top")],
                         ids=["even", "odd", "one"])
def test_ports_and_joins(cell, arguments, minus_end):
    gds, _ = cell(*arguments)
    assert sorted(gds.labels(*tech.METAL1_TEXT)) == ["MINUS", "PLUS", "VSS"]
    nets = gds.nets((tech.GATPOLY, tech.CONT, tech.METAL1), ((tech.METAL1_TEXT, tech.METAL1),))
    ends = heads(gds)
    assert nets.name(tech.GATPOLY, ends[0][0].center()) == "PLUS"
    last = ends[-1][0 if minus_end == "bottom" else 1]
    assert nets.name(tech.GATPOLY, last.center()) == "MINUS"
    for index in range(len(ends) - 1):
        side = 1 if index % 2 == 0 else 0
        first, second = head_net(gds, nets, ends[index][side]), head_net(gds, nets, ends[index + 1][side])
        assert first.cluster_id == second.cluster_id, index
        other = head_net(gds, nets, ends[index + 1][1 - side])
        assert other.cluster_id != first.cluster_id, index


def test_tap_is_vss_below_the_resistor(cell):
    gds, _ = cell(*RES)
    tap = gds.region(*tech.ACTIV) & gds.region(*tech.PSD)
    assert tap.count() == 1
    implant = gds.region(*tech.NSD).bbox()
    assert tap.bbox().top < implant.bottom
    x, y = gds.labels(*tech.METAL1_TEXT)["VSS"]
    assert tap.bbox().contains(db.Point(x, y))


def test_draw_in_another_canvas(tmp_path):
    canvas = row.Canvas("block")
    plan = res.check("0.5u", "20u", 2)
    drawn = res.draw(canvas, plan, {"PLUS": "TOP", "MINUS": "BOTTOM", "VSS": "VSS"}, tap=False, labels=False)
    assert sorted(drawn.ports) == ["BOTTOM", "TOP"]
    canvas.write(tmp_path / "block.gds")
    gds = Readback(tmp_path / "block.gds")
    assert gds.cell.bbox() == drawn.box
    assert (gds.region(*tech.ACTIV)).is_empty()
    metal = gds.region(*tech.METAL1)
    for box in drawn.ports.values():
        assert (db.Region(box) - metal).is_empty()


# ------------------------------------------------------------------------------
# Resistance against ngspice
# ------------------------------------------------------------------------------

BENCH = """* rhigh resistor at typical, 1 V from PLUS to MINUS
.lib cornerRES.lib res_typ
.include {netlist}
VPLUS plus 0 1
XDUT plus 0 0 cell
.control
op
echo "current $&i(VPLUS)"
.endc
.end
"""


@pytest.mark.parametrize("arguments, bar_ohms", [(RES, 65081.9), (RES_ONE, 7551.3), (WIDE, 2205.0)],
                         ids=["res", "res_one", "wide"])
def test_stated_resistance_matches_ngspice(cell, tmp_path, arguments, bar_ohms):
    gds, netlist = cell(*arguments)
    stated = float(STATED.search(netlist).group(1))
    assert stated == pytest.approx(len(bars(gds)) * bar_ohms, abs=0.5)

    output = spice.run(BENCH.format(netlist=tmp_path / "cell.spice"), tmp_path / "run")
    current, = spice.echoed(output, "current", 1)
    assert 1 / abs(current) == pytest.approx(stated, rel=0.02)


def test_bench_without_the_cell_fails(tmp_path):
    (tmp_path / "empty.spice").write_text("* no subcircuit\n")
    with pytest.raises(spice.SpiceError):
        spice.run(BENCH.format(netlist=tmp_path / "empty.spice"), tmp_path / "run")


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

BAD = {
    "zero bars":         (replaced(RES, "--bars", "0"), "bars 0 is below 1"),
    "negative bars":     (replaced(RES, "--bars", "-2"), "bars -2 is below 1"),
    "width below rule":  (replaced(RES, "--w", "0.495u"), "w 0.495 um is below 0.5 um, the least rhigh width (Rhi.a)"),
    "length below kit":  (replaced(RES, "--l", "0.955u"), "l 0.955 um is below 0.96 um"),
    "width off grid":    (replaced(RES, "--w", "0.5012u"), "w 0.5012 um is off the 5 nm grid (OffGrid)"),
    "length off grid":   (replaced(RES, "--l", "20.001u"), "l 20.001 um is off the 5 nm grid (OffGrid)"),
    "garbled width":     (replaced(RES, "--w", "0.5x"), "w '0.5x' is not a length"),
    "missing length":    (without(RES, "--l"), "the following arguments are required: --l"),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_input_stops_with_its_reason(tmp_path, case):
    refuses_with(tmp_path, *BAD[case])


GOOD = {
    "least width":  replaced(RES, "--w", "0.5u"),
    "least length": replaced(RES, "--l", "0.96u"),
    "default bars": without(RES, "--bars"),
}


@pytest.mark.parametrize("case", sorted(GOOD))
def test_good_input_writes_both_views(tmp_path, case):
    writes_both_views(tmp_path, GOOD[case])

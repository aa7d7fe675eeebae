# ------------------------------------------------------------------------------
# test_grid.py   every drawn vertex on the 5 nm grid
# ------------------------------------------------------------------------------
import pytest

from arclad import tech

# A length of an odd number of grid steps puts a finger's centre between
# grid points, which the gate contacts must not follow.
ODD = {
    "mos":       ["mos",    "--dev", "sg13_hv_pmos", "--w", "2.7u", "--l", "0.405u", "--nf", "3"],
    "nmos":      ["mos",    "--dev", "sg13_hv_nmos", "--w", "2.7u", "--l", "0.455u", "--nf", "3"],
    "pair":      ["pair",   "--dev", "sg13_hv_pmos", "--w", "4u",   "--l", "0.405u", "--nf", "4", "--style", "ccent"],
    "pair_nmos": ["pair",   "--dev", "sg13_hv_nmos", "--w", "4u",   "--l", "0.455u", "--nf", "4", "--style", "ccent"],
    "quad":      ["quad",   "--dev", "sg13_hv_pmos", "--w", "4u",   "--l", "0.405u", "--nf", "4"],
    "header":    ["header", "--w", "4u", "--l", "0.405u"],
    "res":       ["res",    "--w", "0.505u", "--l", "1.005u", "--bars", "3"],
}


@pytest.mark.parametrize("case", sorted(ODD))
def test_every_vertex_is_on_grid(cell, case):
    gds, _ = cell(*ODD[case])
    grid = tech.nm(tech.GRID)
    for index in gds.layout.layer_indexes():
        for shape in gds.cell.shapes(index).each():
            if shape.is_text():
                continue
            for point in shape.polygon.each_point_hull():
                assert point.x % grid == 0 and point.y % grid == 0, (gds.layout.get_info(index), point)


def test_off_grid_vertex_is_seen(cell):
    """The check above fails on a box moved by one database unit."""
    gds, _ = cell(*ODD["mos"])
    index = gds.layout.find_layer(*tech.CONT)
    shape = next(iter(gds.cell.shapes(index).each()))
    shape.box = shape.box.moved(1, 0)
    grid = tech.nm(tech.GRID)
    points = [point for shape in gds.cell.shapes(index).each() for point in shape.polygon.each_point_hull()]
    assert any(point.x % grid for point in points)

# ------------------------------------------------------------------------------
# output.py   reading and writing a cell's GDS and netlist together
# ------------------------------------------------------------------------------
import os
import tempfile
from pathlib import Path

import jinja2
import klayout.db as db

from arclad import InputError, tech

TEMPLATES = jinja2.Environment(
    loader=jinja2.PackageLoader("arclad", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


def render(template, **values):
    return TEMPLATES.get_template(template).render(**values)


def write_cell(out, canvas, netlist):
    """Write OUT.gds and OUT.spice, both or neither."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=out.parent, prefix=".arclad-") as scratch:
        gds = Path(scratch, "cell.gds")
        spice = Path(scratch, "cell.spice")
        canvas.write(gds)
        spice.write_text(netlist)
        os.replace(gds, out.with_suffix(".gds"))
        os.replace(spice, out.with_suffix(".spice"))
    return out.with_suffix(".gds"), out.with_suffix(".spice")


def read_cell(path):
    """The layout of the GDS at path, its one top cell, and the netlist path and text beside it."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no GDS at {path}")
    netlist = path.with_suffix(".spice")
    if not netlist.is_file():
        raise InputError(f"no netlist at {netlist} beside the GDS")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except (RuntimeError, OSError) as error:
        raise InputError(f"{path} is not a readable GDS: {str(error).splitlines()[0]}") from None
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise InputError(f"{path} holds {len(tops)} top cells; one is needed")
    if abs(layout.dbu - tech.DBU) > 1e-9:
        raise InputError(f"{path} has a database unit of {layout.dbu:g} um; arclad works in {tech.DBU:g} um")

    try:
        text = netlist.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read the netlist {netlist}: {error}") from None
    return layout, layout.cell(tops[0]), netlist, text

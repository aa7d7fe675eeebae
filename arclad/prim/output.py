# ------------------------------------------------------------------------------
# output.py   writing a cell's GDS and netlist together
# ------------------------------------------------------------------------------
import os
import tempfile
from pathlib import Path

import jinja2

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

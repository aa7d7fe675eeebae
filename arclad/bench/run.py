# ------------------------------------------------------------------------------
# run.py   one bench of the filter at one corner
# ------------------------------------------------------------------------------
"""A bench of benches/ run on a netlist at one corner, outside sign-off.

The deck is the bench as it stands, after the kit's corner libraries, the
temperature, the supply parameter and the netlist, with the corner's own
parameters set after it, since ngspice keeps the last value of a parameter.
A corner with a seed takes the kit's MOS mismatch library and that seed.
Every line that the bench prints as ``name = number`` is a figure. When the
run leaves ac.txt, the figures of arclad.bench.response are added, when it
leaves iip3.txt, those of arclad.bench.iip3, and when it leaves
overdrive.txt, those of arclad.bench.overdrive.
"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from arclad import spice
from arclad.bench import iip3, overdrive, response

PROCESSES = ("tt", "ss", "ff")
CAPS      = ("typ", "bcs", "wcs")
FIGURE    = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


@dataclass(frozen=True)
class Corner:
    process: str   = "tt"
    vdd:     float = 3.3
    temp:    float = 27
    cap:     str   = "typ"
    params:  dict  = field(default_factory=dict)
    seed:    int   = 0

    def __post_init__(self):
        if self.process not in PROCESSES or self.cap not in CAPS:
            raise ValueError(f"unknown corner {self.process} with cap_{self.cap}")
        if self.seed < 0:
            raise ValueError(f"seed {self.seed} is negative")

    @property
    def library(self):
        """The MOS corner, with the kit's mismatch when the corner draws a seed."""
        return f"mos_{self.process}_mismatch" if self.seed else f"mos_{self.process}"


def deck(bench, netlist, corner):
    """Text of BENCH (a path) on NETLIST at CORNER."""
    lines = [f"* {Path(bench).name} at mos_{corner.process}, {corner.vdd:g} V, {corner.temp:g} C",
             f".lib cornerMOShv.lib {corner.library}",
             f".lib cornerCAP.lib cap_{corner.cap}",
             ".lib cornerRES.lib res_typ",
             f".temp {corner.temp:g}",
             f".param vdd = {corner.vdd:g}",
             f".include {Path(netlist).resolve()}"]
    if corner.seed:
        lines.append(f".option seed = {corner.seed}")
    body = Path(bench).read_text().splitlines()
    end = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
    if not end:
        raise spice.SpiceError(f"{bench} has no .end line")
    settings = [f".param {name} = {value:g}" for name, value in corner.params.items()]
    return "\n".join(lines + body[:end[-1]] + settings + [".end", ""])


def printed(output):
    """Figures printed as name = number."""
    figures = {}
    for line in output.splitlines():
        found = FIGURE.match(line.strip())
        if not found:
            continue
        name, text = found.groups()
        try:
            value = float(text)
        except ValueError as error:
            raise spice.SpiceError(f"figure {name} is not a number: {text}") from error
        if not math.isfinite(value) or name in figures:
            raise spice.SpiceError(f"figure {name} is not finite or is printed twice")
        figures[name] = value
    return figures


def simulate(bench, netlist, corner, folder):
    """Figures of BENCH on NETLIST at CORNER, run in FOLDER."""
    folder = Path(folder)
    sweep, tones, trace = folder / "ac.txt", folder / "iip3.txt", folder / "overdrive.txt"
    for path in (sweep, tones, trace):
        path.unlink(missing_ok=True)
    figures = printed(spice.run(deck(bench, netlist, corner), folder))
    try:
        if sweep.exists():
            figures.update(response.figures(*response.read(sweep)))
        if tones.exists():
            figures.update(iip3.figures(*iip3.read(tones)))
        if trace.exists():
            figures.update(overdrive.figures(*overdrive.read(trace)))
    except (response.ResponseError, iip3.Iip3Error, overdrive.OverdriveError) as error:
        raise spice.SpiceError(str(error)) from error
    return figures

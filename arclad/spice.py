# ------------------------------------------------------------------------------
# spice.py   ngspice batch runs on the kit's models
# ------------------------------------------------------------------------------
"""Batch runs of ngspice with the IHP SG13G2 models.

Each run has a folder of its own, the kit's .spiceinit with one thread,
and the kit named explicitly, because the machine's default kit is another.
A run that cannot start, crashes, times out, prints an error or drops a
line of the deck raises SpiceError, never a partial result.
"""

import math
import os
import re
import subprocess
from pathlib import Path

from arclad import tech

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS   = PDK_ROOT / tech.KIT / "libs.tech" / "ngspice"
HANG     = 600

ERRORS = re.compile(r"^(Error|ERROR|Fatal|.*simulation\(s\) aborted|.*Timestep too small|"
                    r".*no such vector|.*not available|.*line, ignored)", re.M)


class SpiceError(Exception):
    """An ngspice run that gave no usable result."""


def run(deck, folder):
    """Run DECK (text) in FOLDER and return ngspice's standard output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = MODELS / ".spiceinit"
    if not spiceinit.is_file():
        raise SpiceError(f"no ngspice set-up for {tech.KIT} at {spiceinit}")
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)

    environment = {**os.environ, "PDK": tech.KIT, "PDK_ROOT": str(PDK_ROOT), "OMP_NUM_THREADS": "1"}
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=HANG)
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice did not finish in {folder}") from error

    (folder / "deck.out").write_text(result.stdout + result.stderr)
    found = ERRORS.search(result.stdout + result.stderr)
    if result.returncode != 0 or found:
        reason = found.group(0) if found else f"exit {result.returncode}"
        raise SpiceError(f"ngspice failed in {folder}: {reason.strip()}")
    return result.stdout


def echoed(output, label, count):
    """The COUNT finite numbers of the single echoed line of OUTPUT that starts with LABEL."""
    found = [line.split()[1:] for line in output.splitlines() if line.split()[:1] == [label]]
    if len(found) != 1 or len(found[0]) != count:
        raise SpiceError(f"no single '{label}' line with {count} values in the output")
    try:
        numbers = [float(value) for value in found[0]]
    except ValueError as error:
        raise SpiceError(f"unparsed '{label}' line: {' '.join(found[0])}") from error
    if not all(math.isfinite(number) for number in numbers):
        raise SpiceError(f"'{label}' line is not finite: {' '.join(found[0])}")
    return numbers

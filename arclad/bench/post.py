# ------------------------------------------------------------------------------
# post.py   files and command line of the benches' post scripts
# ------------------------------------------------------------------------------
"""What the benches' post scripts and the checks that run benches share.

``load`` reads the columns that a bench writes with wrdata, and ``traces``
the time, input and output of a file of two such vectors. ``main`` reads
the file named on the command line, or the bench's file in $SIGNOFF_DIR,
and prints each figure as ``name = number``. It exits 1 with the reason on
an input that gives no figure, and 2 on a wrong command line.
``check_main`` is the command line of a check that runs benches on a
netlist in a work folder. It prints the check's lines and its verdict, and
exits 1 with the reason on a miss.
"""

import argparse
import os
import sys
import warnings
from pathlib import Path

import numpy as np


def load(path, error, expected):
    """Rows of numbers at PATH; raises ERROR, naming EXPECTED, on a file that gives none."""
    # numpy warns on a file with no data; the size check below names that fault instead.
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, ndmin=2)
    except OSError as fault:
        raise error(f"cannot read {path}: {fault.strerror or fault}") from fault
    except ValueError as fault:
        raise error(f"{path} holds a line that is not {expected}: {fault}") from fault
    if data.size == 0:
        raise error(f"{path} holds no data")
    if not np.all(np.isfinite(data)):
        raise error(f"{path} holds a value that is not finite")
    return data


def traces(path, error):
    """Time and the two voltages of a file that wrdata wrote for two vectors; raises ERROR on a bad file."""
    data = load(path, error, "four numbers")
    if data.shape[1] != 4:
        raise error(f"{path} does not hold four columns of time, input, time and output")
    if np.any(data[:, 0] != data[:, 2]):
        raise error(f"{path} has time columns that differ")
    if len(data) < 2 or not np.all(np.diff(data[:, 0]) > 0):
        raise error(f"{path} has a time that is not rising")
    return data[:, 0], data[:, 1], data[:, 3]


def main(argv, program, filename, evaluate, error):
    """Figures of EVALUATE(path), printed; the exit status of PROGRAM."""
    if len(argv) > 2:
        sys.stderr.write(f"{program}: usage: python3 -m {program} [{filename}]\n")
        return 2
    if len(argv) == 2:
        path = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / filename
    else:
        sys.stderr.write(f"{program}: no path given and SIGNOFF_DIR is not set\n")
        return 2
    try:
        values = evaluate(path)
    except error as fault:
        sys.stderr.write(f"{program}: {fault}\n")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


def check_main(argv, program, description, check, error, verdict):
    """CHECK(netlist, work) from the command line ARGV; the exit status of PROGRAM."""
    parser = argparse.ArgumentParser(prog=f"python3 -m {program}", description=description)
    parser.add_argument("--netlist", required=True, help="netlist of lpf5")
    parser.add_argument("--work", required=True, help="folder for the runs")
    arguments = parser.parse_args(argv)
    try:
        lines = check(arguments.netlist, arguments.work)
    except error as fault:
        sys.stderr.write(f"{program}: FAIL {fault}\n")
        return 1
    print("\n".join(lines))
    print(f"PASS {verdict}")
    return 0

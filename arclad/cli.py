# ------------------------------------------------------------------------------
# cli.py   the arclad command
# ------------------------------------------------------------------------------
"""Command line of arclad.

Each primitive is a module of arclad.prim with a HELP line,
add_arguments(command) and build(name, arguments), which returns the
cell's layout canvas and its netlist. ``arclad size fdai`` sizes the filter
core and writes its report as JSON. ``arclad build fdai`` writes the layout
and the netlist of one FDAI of a sizing report, and ``arclad build lpf5``
the netlist of the whole filter.
"""

import argparse
import importlib
import json
import math
import os
import sys
import tempfile
from pathlib import Path

from arclad import InputError
from arclad.prim.output import write_cell
from arclad.prim.sizes import cell_name

PRIMITIVES = ("mos", "pair", "quad", "ring", "header", "caparray", "res")


class Parser(argparse.ArgumentParser):
    """argparse with its usage errors on one line."""

    def error(self, message):
        sys.stderr.write(f"{self.prog}: error: {message}\n")
        sys.exit(2)


def primitive(name):
    return importlib.import_module(f"arclad.prim.{name}")


def parser():
    top = Parser(prog="arclad", description="Sizes, draws and signs off baseband filters on IHP SG13G2.")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)

    prim = commands.add_parser("prim", help="draw a primitive cell")
    cells = prim.add_subparsers(dest="cell", required=True, parser_class=Parser)
    for name in PRIMITIVES:
        module = primitive(name)
        command = cells.add_parser(name, help=module.HELP)
        module.add_arguments(command)
        command.add_argument("--out", default=f"build/{name}", help="output path without suffix")

    size = commands.add_parser("size", help="size a filter from the device tables")
    blocks = size.add_subparsers(dest="block", required=True, parser_class=Parser)
    fdai = blocks.add_parser("fdai", help="fifth-order ladder of two FDAIs")
    fdai.add_argument("--fc", type=float, required=True, help="-3 dB frequency in Hz")
    fdai.add_argument("--order", type=int, default=5, help="filter order, 5")
    fdai.add_argument("--proto", default="butterworth", help="prototype, butterworth")
    fdai.add_argument("--gain", type=float, default=None, help="DC gain in dB at typical, from the wiring file or else -2.1 unless given")
    fdai.add_argument("--supply", type=float, help="core and replica current in A, the sizing's own unless given")
    fdai.add_argument("--wiring", default=None,
                      help="wiring file whose wiring, wells and gain offset the sizing folds back")
    fdai.add_argument("--scale", type=float, default=1.0,
                      help="common scale of the five arrays after the fold-back, 1 unless given")
    fdai.add_argument("--tables", default=None, help="folder of the device tables")
    fdai.add_argument("--out", default="build/lpf5.json", help="sizing report")

    build = commands.add_parser("build", help="build a cell of the filter from a sizing report")
    cells = build.add_subparsers(dest="block", required=True, parser_class=Parser)
    inductor = cells.add_parser("fdai", help="floating differential active inductor, its layout and netlist")
    inductor.add_argument("--sizing", required=True, help="sizing report from arclad size fdai")
    inductor.add_argument("--index", type=int, required=True, help="FDAI 1 or 2")
    inductor.add_argument("--out", default="build/fdai", help="output path without suffix")
    lpf5 = cells.add_parser("lpf5", help="fifth-order filter, its layout and netlist")
    lpf5.add_argument("--sizing", required=True, help="sizing report from arclad size fdai")
    lpf5.add_argument("--out", default="build/lpf5", help="output path without suffix")

    check = commands.add_parser("check", help="check a built cell")
    kinds = check.add_subparsers(dest="kind", required=True, parser_class=Parser)
    layout = kinds.add_parser("layout", help="rings, point symmetry, dummies and ties of matched devices")
    layout.add_argument("gds", help="layout, with its netlist beside it as .spice")
    layout.add_argument("--cell", action="append", default=[],
                        help="cell to check on its own in place of the top cell or the parts of a block, repeatable")
    layout.add_argument("--ring", choices=("sub", "nwell"),
                        help="tap ring that each checked cell or FDAI part must have, sub for FDAIs if not given")
    layout.add_argument("--point-symmetric", action="store_true",
                        help="each checked cell must be point-symmetric on every drawn layer")
    return top


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

# Above 3.6 mA of core current, IBIAS 10 % high would take the supply past the 4 mA limit.
LIMITS = {
    "fc":     (1e6, 100e6, "Hz"),
    "gain":   (-6.0, 0.0, "dB"),
    "supply": (1e-3, 3.6e-3, "A"),
    "scale":  (0.8, 1.25, ""),
}


def checked_size_arguments(arguments):
    if arguments.order != 5:
        raise InputError(f"order {arguments.order} is not built, the core has two FDAIs (order 5)")
    if arguments.proto != "butterworth":
        raise InputError(f"prototype {arguments.proto} is not built, only butterworth")
    for name, (low, high, unit) in LIMITS.items():
        value = getattr(arguments, name)
        if not math.isfinite(value) or not low <= value <= high:
            unit = f" {unit}" if unit else ""
            raise InputError(f"--{name} {value:g}{unit} is outside {low:g} to {high:g}{unit}")


def run_size(arguments):
    from arclad.size import design, wiring_file

    fold, gain, wiring = design.FoldBack(scale=arguments.scale), design.GAIN_DB, None
    if arguments.wiring is not None:
        try:
            wiring = wiring_file.read(arguments.wiring)
        except wiring_file.WiringFileError as error:
            raise InputError(str(error)) from None
        fold, gain = design.folded(wiring, arguments.scale)
    if arguments.gain is None:
        arguments.gain = gain
    if arguments.supply is None:
        arguments.supply = design.SUPPLY
    checked_size_arguments(arguments)
    target = design.Target(fc=arguments.fc, gain_db=arguments.gain, supply=arguments.supply, fold=fold)
    report = design.size(target, arguments.tables)
    if wiring is not None:
        report["fold_back"].update({
            "wiring_file": str(arguments.wiring),
            "gain_mid_target_db": design.GAIN_MID_DB,
            "gain_offset_db": {point: wiring.offset_db(point) for point in wiring_file.POINTS},
            "gain_offset_mid_db": wiring.offset_mid_db,
            "gain_asymmetry_db": wiring.asymmetry_db,
            "extracted_f3db_mhz": wiring.f3db_mhz,
            "extracted_f3db_wells_mhz": wiring.f3db_wells_mhz,
        })
    out = write_text(arguments.out, json.dumps(report, indent=2) + "\n")
    print(out)
    for name, met in report["met"].items():
        if not met:
            sys.stderr.write(f"arclad: the {name} target is not met, see {out}\n")


def write_text(path, text):
    """Write TEXT to PATH whole or not at all."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.NamedTemporaryFile("w", dir=path.parent, prefix=".arclad-", delete=False) as scratch:
        scratch.write(text)
    os.replace(scratch.name, path)
    return path


def run_build(arguments):
    from arclad.block import fdai as block
    from arclad.block import fdai_layout, lpf5, lpf5_layout

    name = cell_name(Path(arguments.out).name)
    report = block.load(arguments.sizing)
    if arguments.block == "lpf5":
        netlist, sizes, arrays = lpf5.netlist(report, sizing=arguments.sizing, name=name)
        canvas = lpf5_layout.layout(name, report, sizes, arrays)
        for line in lpf5.summary(sizes, arrays):
            print(line)
        for path in write_cell(arguments.out, canvas, netlist):
            print(path)
        return
    netlist = block.netlist(report, arguments.index, sizing=arguments.sizing, name=name)
    canvas, _ = fdai_layout.layout(name, report, arguments.index)
    for path in write_cell(arguments.out, canvas, netlist):
        print(path)


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def run_check(arguments):
    from arclad.check import layout

    lines = layout.check(arguments.gds, arguments.cell, arguments.ring, arguments.point_symmetric)
    for line in lines:
        print(line)
    if any(line.startswith("FAIL") for line in lines):
        sys.exit(1)


def run(arguments):
    if arguments.command == "check":
        return run_check(arguments)
    if arguments.command == "size":
        return run_size(arguments)
    if arguments.command == "build":
        return run_build(arguments)
    name = cell_name(Path(arguments.out).name)
    canvas, netlist = primitive(arguments.cell).build(name, arguments)
    for path in write_cell(arguments.out, canvas, netlist):
        print(path)


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        run(arguments)
    except InputError as error:
        sys.stderr.write(f"arclad: {error}\n")
        return 1
    return 0

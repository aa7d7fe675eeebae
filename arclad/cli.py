# ------------------------------------------------------------------------------
# cli.py   the arclad command
# ------------------------------------------------------------------------------
"""Command line of arclad.

Each primitive is a module of arclad.prim with a HELP line,
add_arguments(command) and build(name, arguments), which returns the
cell's layout canvas and its netlist.
"""

import argparse
import importlib
import sys
from pathlib import Path

from arclad import InputError
from arclad.prim.output import write_cell
from arclad.prim.sizes import cell_name

PRIMITIVES = ("mos", "pair", "quad", "ring", "header", "caparray")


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
    return top


def run(arguments):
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

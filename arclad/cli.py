# ------------------------------------------------------------------------------
# cli.py   the arclad command
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from arclad import InputError
from arclad.prim import mos, pair
from arclad.prim.output import write_cell
from arclad.prim.sizes import cell_name, check


class Parser(argparse.ArgumentParser):
    """argparse with its usage errors on one line."""

    def error(self, message):
        sys.stderr.write(f"{self.prog}: error: {message}\n")
        sys.exit(2)


def add_device(command):
    command.add_argument("--dev", required=True, help="device model, sg13_hv_pmos")
    command.add_argument("--w", required=True, help="total width of one device, as 12u")
    command.add_argument("--l", required=True, help="gate length, as 0.5u")
    command.add_argument("--nf", required=True, type=int, help="gate fingers of one device")


def parser():
    top = Parser(prog="arclad", description="Sizes, draws and signs off baseband filters on IHP SG13G2.")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)

    prim = commands.add_parser("prim", help="draw a primitive cell")
    cells = prim.add_subparsers(dest="cell", required=True, parser_class=Parser)

    finger = cells.add_parser("mos", help="multi-finger thick-oxide PMOS")
    add_device(finger)
    finger.add_argument("--out", default="build/mos", help="output path without suffix")

    matched = cells.add_parser("pair", help="matched pair A and B")
    add_device(matched)
    matched.add_argument("--style", required=True, choices=pair.STYLES)
    matched.add_argument("--dummies", type=int, default=1, help="dummy fingers at each end")
    matched.add_argument("--wells", choices=pair.WELLS, default="shared",
                         help="shared: one well, common source; split: wells of each device's own")
    matched.add_argument("--out", default="build/pair", help="output path without suffix")
    return top


def run(arguments):
    name = cell_name(Path(arguments.out).name)
    sizes = check(arguments.dev, arguments.w, arguments.l, arguments.nf)
    if arguments.cell == "mos":
        canvas, netlist = mos.layout(name, sizes), mos.schematic(name, sizes)
    else:
        plan = pair.Plan(sizes, arguments.style, arguments.dummies, arguments.wells)
        canvas, netlist = pair.layout(name, plan), pair.schematic(name, plan)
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

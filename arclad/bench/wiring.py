# ------------------------------------------------------------------------------
# wiring.py   differential wiring capacitance of the extracted filter
# ------------------------------------------------------------------------------
"""Wiring capacitance that extraction adds at each core node of lpf5.

The extracted netlist splits each net into pieces named NET or NET__* and
lumps the wiring capacitance into capacitors between pieces. For a node
with halves P and N, such as XAP and XAN, the capacitance between the two
halves is

    C_diff = C_pn + C_pg * C_ng / (C_pg + C_ng)

where C_pn is the coupling between the halves, and C_pg and C_ng are each
half's capacitance to every other net, which meet in series at AC ground
(arclad architecture, Section 1.5). Only the extracted capacitors count,
so the cap_cmim arrays and the devices' junctions are left out.
``python3 -m arclad.bench.wiring NETLIST`` prints each node's figure in fF.
"""

import argparse
import math
import sys
from pathlib import Path

NODES = {"XA": ("xap", "xan"), "XB": ("xbp", "xbn"), "XC": ("outp", "outn"),
         "YA": ("yap", "yan"), "YB": ("ybp", "ybn")}


class WiringError(Exception):
    """An extracted netlist that gives no wiring capacitance."""


def base(node):
    return node.split("__")[0].lower()


def capacitors(text):
    """(first node, second node, farads) of every extracted capacitor."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) != 4:
            raise WiringError(f"unparsed capacitor line: {line.strip()}")
        try:
            value = float(words[3])
        except ValueError:
            raise WiringError(f"unparsed capacitor value: {line.strip()}") from None
        if not math.isfinite(value) or value < 0:
            raise WiringError(f"capacitor of {words[3]} F: {line.strip()}")
        found.append((words[1], words[2], value))
    if not found:
        raise WiringError("the netlist holds no extracted capacitor")
    return found


def differential(found, plus, minus):
    """C_diff in F between the nets plus and minus, and its three parts."""
    coupling = to_plus = to_minus = 0.0
    seen = set()
    for first, second, value in found:
        nets = (base(first), base(second))
        seen.update(nets)
        if set(nets) == {plus, minus}:
            coupling += value
        elif plus in nets and minus not in nets and nets != (plus, plus):
            to_plus += value
        elif minus in nets and plus not in nets and nets != (minus, minus):
            to_minus += value
    for net in (plus, minus):
        if net not in seen:
            raise WiringError(f"the netlist holds no capacitor on {net}")
    series = to_plus * to_minus / (to_plus + to_minus) if to_plus + to_minus > 0 else 0.0
    return coupling + series, coupling, to_plus, to_minus


def figures(text):
    """C_diff of each node in fF."""
    found = capacitors(text)
    return {node: differential(found, plus, minus)[0] * 1e15 for node, (plus, minus) in NODES.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Differential wiring capacitance of the extracted lpf5.")
    parser.add_argument("netlist", help="extracted netlist of lpf5")
    arguments = parser.parse_args(argv)
    try:
        text = Path(arguments.netlist).read_text()
        result = figures(text)
    except OSError as error:
        print(f"FAIL wiring: cannot read {arguments.netlist}: {error.strerror}")
        return 1
    except WiringError as error:
        print(f"FAIL wiring: {error}")
        return 1
    for node, value in result.items():
        print(f"wiring_{node.lower()}_ff = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------
# drops.py   supply drops of the extracted filter
# ------------------------------------------------------------------------------
"""Drops on VDD, VINT and VSS of the extracted lpf5 (design review, DR22).

benches/supply.sp is run on the extracted netlist, where each net is split
into pieces named NET or NET__*, and the op prints every node. Each device
of the netlist is read with its terminals, and three drops are taken at
the devices' own terminals:

    vdd_drop_mv    the VDD pin less the lowest source of MH
    vint_drop_mv   the highest drain of MH less the lowest VINT source of
                   a device that carries current (M1, M5, M9 and MR1)
    vss_drop_mv    the highest VSS drain of a core device less the VSS pin

The three must add up to less than LIMIT_MV. MH is told by its gate on
IBIAS and its diffusions on VDD and VINT, a device on VINT by a diffusion
on VINT and a gate elsewhere, which leaves out the dummies, and a device on
VSS by one diffusion on VSS and the other elsewhere.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from arclad import spice
from arclad.bench import run

LIMIT_MV = 20.0
PORTS    = ("vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "sleep", "ibias")
CORNER   = run.Corner(process="tt", vdd=3.63, temp=27, params={"ibias": 22e-6})
BENCH    = Path(__file__).resolve().parents[2] / "benches" / "supply.sp"
VALUE    = re.compile(r"^(\S+) = (\S+)$")


class DropError(Exception):
    """A netlist or an operating point that gives no drop."""


@dataclass(frozen=True)
class Device:
    name:      str
    terminals: tuple
    model:     str

    def base(self, index):
        return self.terminals[index].split("__")[0].lower()


# ------------------------------------------------------------------------------
# Netlist and operating point
# ------------------------------------------------------------------------------

def devices(text):
    """MOS devices of the extracted subcircuit: drain, gate, source and bulk, and the model."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0][0] in "Xx" or not any("mos" in word for word in words[1:7]):
            continue
        if len(words) < 6 or "mos" not in words[5]:
            raise DropError(f"unparsed device line: {line.strip()}")
        found.append(Device(words[0], tuple(words[1:5]), words[5]))
    if not found:
        raise DropError("the netlist holds no MOS device")
    return found


def voltages(output):
    """Node voltages printed by the op, by lower-case name."""
    found = {}
    for line in output.splitlines():
        match = VALUE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if math.isfinite(value):
            found[match.group(1).lower()] = value
    return found


def voltage(values, terminal):
    """The voltage at a terminal of the subcircuit, a port or an inner piece."""
    name = terminal.lower()
    key = name if name in PORTS else f"xdut.{name}"
    if key not in values:
        raise DropError(f"no voltage for {terminal} in the operating point")
    return values[key]


# ------------------------------------------------------------------------------
# Drops
# ------------------------------------------------------------------------------

def on(device, net):
    """The diffusion terminals of device on net."""
    return [device.terminals[index] for index in (0, 2) if device.base(index) == net]


def drops(found, values):
    """The three drops in mV and their sum, from the devices and the node voltages."""
    header, sources, sinks = [], [], []
    for device in found:
        if "pmos" not in device.model:
            continue
        diffusions = {device.base(0), device.base(2)}
        gate = device.base(1)
        if gate == "ibias" and diffusions == {"vdd", "vint"}:
            header.append(device)
        elif "vint" in diffusions and gate != "vint":
            sources.append(device)
        elif "vss" in diffusions and diffusions != {"vss"}:
            sinks.append(device)
    for what, group in (("MH", header), ("VINT source", sources), ("VSS drain", sinks)):
        if not group:
            raise DropError(f"the netlist holds no {what}")

    def levels(group, net):
        return [voltage(values, terminal) for device in group for terminal in on(device, net)]

    vdd = voltage(values, "VDD") - min(levels(header, "vdd"))
    vint = max(levels(header, "vint")) - min(levels(sources, "vint"))
    vss = max(levels(sinks, "vss")) - voltage(values, "VSS")
    result = {"vdd_drop_mv": vdd * 1e3, "vint_drop_mv": vint * 1e3, "vss_drop_mv": vss * 1e3}
    result["drop_total_mv"] = sum(result.values())
    return result


def verdict(result):
    """FAIL or PASS line for the sum of the drops."""
    total = result["drop_total_mv"]
    if not math.isfinite(total) or total >= LIMIT_MV:
        return f"FAIL supply drops add up to {total:.2f} mV, {LIMIT_MV:g} mV or more"
    return f"PASS supply drops add up to {total:.2f} mV, less than {LIMIT_MV:g} mV"


def measure(netlist, folder, corner=CORNER):
    """The drops of the extracted NETLIST at CORNER, run in FOLDER."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise DropError(f"cannot read the netlist {netlist}: {error.strerror}") from error
    values = voltages(spice.run(run.deck(BENCH, netlist, corner), folder))
    result = drops(devices(text), values)
    if "core_ma" not in values:
        raise DropError("the operating point printed no core current")
    result["core_ma"] = values["core_ma"]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Supply drops of the extracted lpf5 at vhigh_22u.")
    parser.add_argument("--netlist", required=True, help="extracted netlist of lpf5")
    parser.add_argument("--work", required=True, help="run folder")
    arguments = parser.parse_args(argv)
    try:
        result = measure(arguments.netlist, arguments.work)
    except (DropError, spice.SpiceError) as error:
        print(f"FAIL supply drops: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    line = verdict(result)
    print(line)
    return 0 if line.startswith("PASS") else 1


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------
# sizes.py   parsing and checking of device sizes
# ------------------------------------------------------------------------------
import re
from dataclasses import dataclass

from arclad import InputError, tech
from arclad.prim import row

SCALE = {"": 1e9, "m": 1e6, "u": 1e3, "um": 1e3, "n": 1.0, "nm": 1.0}
LENGTH = re.compile(r"^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(m|u|um|n|nm)?$", re.IGNORECASE)
NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


@dataclass(frozen=True)
class Sizes:
    """A device's model and its sizes in nm."""

    device: str
    width: int
    length: int
    fingers: int

    @property
    def finger_width(self):
        return self.width // self.fingers


def length_nm(text, what):
    """A SPICE length such as 12u, 500n or 1.2e-6, in nm."""
    found = LENGTH.match(text.strip())
    if not found:
        raise InputError(f"{what} '{text}' is not a length such as 12u or 500n")
    value = float(found.group(1)) * SCALE[(found.group(2) or "").lower()]
    return value


def on_grid(value, what):
    grid = tech.nm(tech.GRID)
    whole = round(value)
    if abs(value - whole) > 1e-6 or whole % grid:
        raise InputError(f"{what} {value / 1000:g} um is off the {grid} nm grid ({tech.GRID.name})")
    return whole


def check(device, width, length, fingers, drawn=tuple(tech.DEVICES)):
    """Sizes of one device of the models in drawn, or InputError with the first fault found."""
    if device not in drawn:
        raise InputError(f"unknown device '{device}'; known: {', '.join(sorted(drawn))}")
    if fingers < 1:
        raise InputError(f"nf {fingers} is below 1")

    length = on_grid(length_nm(length, "l"), "l")
    least = tech.nm(tech.DEVICES[device]["min_length"])
    if length < least:
        rule = tech.DEVICES[device]["min_length"].name
        raise InputError(f"l {length / 1000:g} um is below {least / 1000:g} um, the least length of {device} ({rule})")

    total = length_nm(width, "w")
    finger = on_grid(total / fingers, "finger width w/nf")
    if finger < row.MIN_FINGER:
        raise InputError(f"finger width {finger / 1000:g} um is below {row.MIN_FINGER / 1000:g} um, "
                         f"one contact with its Activ enclosure (Cnt.a, Cnt.c)")
    widest = row.max_finger(device)
    if finger > widest:
        tie, reach = tech.DEVICES[device]["tie"], tech.DEVICES[device]["tie_reach"]
        raise InputError(f"finger width {finger / 1000:g} um is above {widest / 1000:g} um, "
                         f"the reach of the cell's {tie} ({reach.name}); use more fingers")
    return Sizes(device, finger * fingers, length, fingers)


def add_device(command, drawn=tuple(tech.DEVICES)):
    """Options of one device of the models in drawn: model, total width, length and fingers."""
    command.add_argument("--dev", required=True, help=f"device model, {' or '.join(drawn)}")
    command.add_argument("--w", required=True, help="total width of one device, as 12u")
    command.add_argument("--l", required=True, help="gate length, as 0.5u")
    command.add_argument("--nf", required=True, type=int, help="gate fingers of one device")


def device(arguments, drawn=tuple(tech.DEVICES)):
    return check(arguments.dev, arguments.w, arguments.l, arguments.nf, drawn)


def cell_name(text, what="cell name"):
    if not NAME.match(text):
        raise InputError(f"{what} '{text}' must start with a letter and hold only letters, digits and _")
    return text


def spice_length(value):
    """nm as a SPICE length in um."""
    return f"{value / 1000:g}u"

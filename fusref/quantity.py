"""Numbers as SPICE writes them, and quantities with units as the design file writes them."""

import math
import re

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)f?")


def parse(text):
    """The value of 20p, 2e-11, 0.81346f or 20pF; None for anything else."""
    match = NUMBER.fullmatch(str(text).strip().lower())
    if not match:
        return None
    return float(match.group(1)) * SCALE[match.group(2)]


PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6, "G": 1e9}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:nan|inf|infinity))\s*(\S.*)?", re.IGNORECASE)
TERM = re.compile(r"([fpnumkMG]?)(Hz|LSB|s|V|F|m)(\d?)")


class QuantityError(ValueError):
    """A quantity that a field cannot take; the caller puts the field in front of the message."""


def dimension(unit):
    """Scale to the base units and the powers of each base, of a unit such as MHz, fF/um2 or LSB."""
    parts = unit.split("/")
    if len(parts) > 2 or not all(parts):
        return None
    scale, powers = 1.0, {}
    for sign, part in zip((1, -1), parts):
        match = TERM.fullmatch(part)
        if match is None:
            return None
        prefix, base, power = match.group(1), match.group(2), int(match.group(3) or 1)
        if (base == "LSB" and prefix) or power == 0:
            return None
        scale *= (PREFIX[prefix] ** power) ** sign
        powers[base] = powers.get(base, 0) + sign * power
    return scale, {base: power for base, power in powers.items() if power}


def read(text, unit, sign=None):
    """The value of a text such as 12 MHz or 5 fF/um2 in the unit that the field expects.

    sign is None for any finite value, "positive" or "nonnegative".  Refuses a
    bare number, a unit of another kind and a value that is not finite.
    """
    expected = dimension(unit)
    if expected is None:
        raise ValueError(f"{unit!r} is not a unit")
    if isinstance(text, bool) or not isinstance(text, str):
        raise QuantityError(f"{text!r} needs a unit, such as \"1 {unit}\"")
    match = VALUE.fullmatch(text.strip())
    if match is None:
        raise QuantityError(f"{text!r} is not a number with a unit in {unit}")
    if match.group(2) is None:
        raise QuantityError(f"{text!r} has no unit, expected {unit}")
    given = dimension(match.group(2).strip())
    if given is None:
        raise QuantityError(f"{text!r} has an unknown unit {match.group(2).strip()!r}, expected {unit}")
    if given[1] != expected[1]:
        raise QuantityError(f"{text!r} is not in {unit}")
    value = float(match.group(1)) * given[0] / expected[0]
    if not math.isfinite(value):
        raise QuantityError(f"{text!r} is not a finite value")
    if sign == "positive" and not value > 0:
        raise QuantityError(f"{text!r} must be above zero")
    if sign == "nonnegative" and value < 0:
        raise QuantityError(f"{text!r} must not be negative")
    return value

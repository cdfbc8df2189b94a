"""Numbers as SPICE writes them, with a scale letter and an optional farad unit."""

import re

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)f?")


def parse(text):
    """The value of 20p, 2e-11, 0.81346f or 20pF; None for anything else."""
    match = NUMBER.fullmatch(str(text).strip().lower())
    if not match:
        return None
    return float(match.group(1)) * SCALE[match.group(2)]

"""Decoupling array: cap_mim_m3_1 units on one met3 plate (vss) under one met4 plate (vref)."""

import math

from .. import quantity
from . import rules
from . import unit as unit_cell
from .cell import Box, Capacitor, Cell

# the KLayout deck's capm.2b keeps bottom plates, sized by capm.3, 1.2 um apart
SPACE = max(rules.CAPM_SPACE, rules.BOTTOM_PLATE_SPACE + 2 * rules.M3_ENCLOSE_CAPM)
VIA_PITCH = 800


def parse_capacitance(text, field="capacitance"):
    """A capacitance such as 20p, 20e-12 or 2.5n, in farad; refuses anything that is not positive."""
    farad = quantity.parse(text)
    if farad is None:
        raise rules.ArrayError(field, f"{text!r} is not a capacitance")
    if not math.isfinite(farad) or farad <= 0:
        raise rules.ArrayError(field, f"{text!r} is not a positive capacitance")
    return farad


def draw(capacitance, unit=20000, name="decap", command=""):
    rules.check_unit(unit, "unit")
    if not isinstance(capacitance, float) or not math.isfinite(capacitance) or capacitance <= 0:
        raise rules.ArrayError("capacitance", f"{capacitance!r} is not a positive capacitance")
    size = rules.UnitSize(unit, unit)
    count = math.ceil(capacitance / size.farad() - 1e-9)
    cols = math.ceil(math.sqrt(count))
    rows = math.ceil(count / cols)
    pitch = unit + SPACE
    cell = Cell(name, command, ["vref", "vss"])
    cell.subcell = unit_cell.draw(unit, unit, via_pitch=VIA_PITCH)
    cell.placements = [(c * pitch, r * pitch) for r in range(rows) for c in range(cols)]
    enclose = rules.M3_ENCLOSE_CAPM
    right = (cols - 1) * pitch + unit
    high = (rows - 1) * pitch + unit
    # a strip of plate west of the first column carries the vss pin off the capm
    strip = 1000
    cell.add("met3", Box(-enclose - strip, -enclose, right + enclose, high + enclose))
    cell.add("met4", Box(100, 100, right - 100, high - 100))
    cell.pin("vss", "met3", Box(-enclose - strip, -enclose, -enclose - strip + 600, high + enclose), use="GROUND")
    cell.pin("vref", "met4", Box(100, 100, 700, high - 100))
    cell.capacitors.append(Capacitor("vref", "vss", unit, unit, rows * cols))
    total = rows * cols * size.farad()
    cell.report = [f"{rows * cols} units of {unit / 1000:g} um by {unit / 1000:g} um in {rows} rows by {cols} columns, "
                   f"pitch {pitch / 1000:g} um",
                   f"requested {capacitance * 1e12:.3f} pF, drawn {total * 1e12:.3f} pF"]
    return cell

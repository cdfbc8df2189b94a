"""The unit capacitor: one cap_mim_m3_1 with its met3 plate and met4 top connection."""

from . import rules
from .cell import Box, Capacitor, Cell


def via3_cuts(width, length, pitch=rules.VIA3 + rules.VIA3_SPACE):
    """Via3 cuts on the capm at the given pitch, as many as fit inside the capm.4 margin."""

    def row(span):
        usable = span - 2 * rules.CAPM_ENCLOSE_VIA3
        count = max(1, (usable - rules.VIA3) // pitch + 1)
        start = (span - ((count - 1) * pitch + rules.VIA3)) // 2
        start -= start % rules.GRID
        return [start + i * pitch for i in range(count)]

    return [Box(x, y, x + rules.VIA3, y + rules.VIA3) for x in row(width) for y in row(length)]


def draw(width=2000, length=2000, name="mim_unit", command="", via_pitch=rules.VIA3 + rules.VIA3_SPACE):
    """Unit cell with the capm at the origin; the plate reaches capm.3 beyond it."""
    rules.check_unit(width, "unit")
    rules.check_unit(length, "unit")
    cell = Cell(name, command, ["top", "bottom"])
    enclose = rules.M3_ENCLOSE_CAPM
    cell.add("capm", Box(0, 0, width, length))
    cell.add("met3", Box(-enclose, -enclose, width + enclose, length + enclose))
    cuts = via3_cuts(width, length, via_pitch)
    for cut in cuts:
        cell.add("via3", cut)
    margin = rules.VIA3_ENCLOSE_M4
    cell.add("met4", Box(min(c.x1 for c in cuts) - margin, min(c.y1 for c in cuts) - margin,
                         max(c.x2 for c in cuts) + margin, max(c.y2 for c in cuts) + margin))
    cell.capacitors.append(Capacitor("top", "bottom", width, length, 1))
    return cell


def standalone(width=2000, length=2000, command=""):
    """mim_unit as a signed-off cell, with its two ports labelled."""
    cell = draw(width, length, "mim_unit", command)
    enclose = rules.M3_ENCLOSE_CAPM
    cell.pin("top", "met4", cell.shapes["met4"][0])
    cell.pin("bottom", "met3", Box(-enclose, -enclose, width + enclose, 0))
    return cell

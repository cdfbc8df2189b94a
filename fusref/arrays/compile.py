"""Compiling one array cell into its GDS, SPICE and LEF views."""

from pathlib import Path

from . import cdac, decap, gds, lef, spice
from . import unit as unit_cell
from .rules import to_nm


def at_origin(cell):
    layout, top = gds.build(cell)
    x1, y1, _, _ = gds.bounding_box(layout, top)
    return cell.moved(-x1, -y1)


def describe(options, command):
    """The cell description that the options ask for, checked before anything is written."""
    unit = to_nm(options.unit, "unit") if options.unit is not None else None
    if options.cell == "mim_unit":
        size = unit or 2000
        return unit_cell.standalone(size, size, command)
    if options.cell == "cdac":
        pitch_x = to_nm(options.pitch_x, "pitch-x") if options.pitch_x is not None else None
        pitch_y = to_nm(options.pitch_y, "pitch-y") if options.pitch_y is not None else None
        cell, _ = cdac.draw(options.bits, unit or 2000, pitch_x, pitch_y, options.name, command)
        return cell
    farad = decap.parse_capacitance(options.capacitance)
    return decap.draw(farad, unit or 20000, options.name or "decap", command)


def write_views(cell, gds_dir, spice_dir, lef_dir):
    cell = at_origin(cell)
    paths = (Path(gds_dir) / f"{cell.name}.gds", Path(spice_dir) / f"{cell.name}.spice",
             Path(lef_dir) / f"{cell.name}.lef")
    texts = (spice.netlist(cell), lef.abstract(cell))
    layout, _ = gds.build(cell)
    for path in paths:
        path.parent.mkdir(parents=True, exist_ok=True)
    gds.write(layout, paths[0])
    paths[1].write_text(texts[0])
    paths[2].write_text(texts[1])
    return cell, paths

"""Drawing a cell description into a KLayout layout and writing it as GDS."""

import klayout.db as db

from .rules import LAYERS


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def fill(layout, target, cell):
    for name, boxes in cell.shapes.items():
        shapes = target.shapes(layer(layout, name))
        for b in boxes:
            shapes.insert(db.Box(b.x1, b.y1, b.x2, b.y2))


def build(cell):
    """A db.Layout holding the cell, its unit subcell and its pins, in 1 nm units."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell.name)
    fill(layout, top, cell)
    if cell.subcell is not None:
        sub = layout.create_cell(cell.subcell.name)
        fill(layout, sub, cell.subcell)
        for x, y in cell.placements:
            top.insert(db.CellInstArray(sub.cell_index(), db.Trans(db.Vector(x, y))))
    for pin in cell.pins:
        b = pin.box
        top.shapes(layer(layout, pin.layer + ".pin")).insert(db.Box(b.x1, b.y1, b.x2, b.y2))
        x, y = b.centre
        text = db.Text(pin.name, db.Trans(db.Vector(x, y)))
        top.shapes(layer(layout, pin.layer + ".pin")).insert(text)
        top.shapes(layer(layout, pin.layer + ".label")).insert(text)
    return layout, top


def write(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)


def merged(layout, top, name):
    """The flattened, merged shapes of one layer."""
    return db.Region(top.begin_shapes_rec(layer(layout, name))).merged()


def bounding_box(layout, top):
    box = top.bbox()
    return box.left, box.bottom, box.right, box.top

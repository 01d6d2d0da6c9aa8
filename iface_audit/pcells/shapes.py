# Shape helpers

import klayout.db as db

from ..kit import layer, um


def box(x1, y1, x2, y2):
    # Make a box from um corners, snapped to the 5 nm grid
    def snap(value):
        return int(round(value * 200)) * 5
    return db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def draw(cell, name, x1, y1, x2, y2):
    layout = cell.layout()
    number, datatype = layer(name)
    cell.shapes(layout.layer(number, datatype)).insert(box(x1, y1, x2, y2))


def region(layout, cell, name):
    # Read a kit layer of a cell and its children as one merged region
    number, datatype = layer(name)
    index = layout.find_layer(number, datatype)
    found = db.Region()
    if index is not None:
        found.insert(cell.begin_shapes_rec(index))
    return found.merged()


def texts(layout, cell, name):
    # Read the labels of a kit layer in a cell as (text, x, y) in database units
    number, datatype = layer(name)
    index = layout.find_layer(number, datatype)
    if index is None:
        return []
    return [(shape.text.string, shape.text.x, shape.text.y)
            for shape in cell.shapes(index).each() if shape.is_text()]


def label(cell, name, text, x, y):
    layout = cell.layout()
    number, datatype = layer(name)
    cell.shapes(layout.layer(number, datatype)).insert(db.Text(text, db.Trans(um(x), um(y))))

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


def label(cell, name, text, x, y):
    layout = cell.layout()
    number, datatype = layer(name)
    cell.shapes(layout.layer(number, datatype)).insert(db.Text(text, db.Trans(um(x), um(y))))

# Wires and gate bars

from .. import frame
from ..kit import rule
from .contacts import poly_contact
from .shapes import draw
from .vias import via1

STRIP = rule("Cnt_a")
POLY_HALF = rule("Cnt_a") / 2 + rule("Cnt_d")
VIA_REACH = rule("V1_a") / 2 + rule("Vn_c1")
PAD_HALF = rule("V1_a") / 2 + rule("V1_c")


def hline(cell, x1, x2, y):
    draw(cell, "Metal1", min(x1, x2) - STRIP / 2, y - STRIP / 2, max(x1, x2) + STRIP / 2, y + STRIP / 2)


def vline(cell, x, y1, y2, name="Metal1", width=STRIP):
    draw(cell, name, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def metal2(cell, x, y1, y2):
    vline(cell, x, y1, y2, name="Metal2", width=rule("Mn_a"))


def via_pad(cell, x, y):
    # Widen the Metal1 under a lone via to the minimum Metal1 area
    length = rule("M1_d") / (2 * PAD_HALF)
    draw(cell, "Metal1", x - length / 2, y - PAD_HALF, x + length / 2, y + PAD_HALF)
    via1(cell, x, y)


def poly_bar(cell, gates, y, to_x):
    # Join gates with a poly bar at y and contact it at to_x
    left = min([gate.x - gate.length / 2 for gate in gates] + [to_x - POLY_HALF])
    right = max([gate.x + gate.length / 2 for gate in gates] + [to_x + POLY_HALF])
    draw(cell, "GatPoly", left, y - POLY_HALF, right, y + POLY_HALF)
    for gate in gates:
        edge = gate.y2 if y > gate.y2 else gate.y1
        draw(cell, "GatPoly", gate.x - gate.length / 2, min(edge, y), gate.x + gate.length / 2, max(edge, y))
    poly_contact(cell, to_x, y, metal_horizontal=False)


def to_supply(cell, column, y):
    # Run a contact column's strip to a rail or track
    edge = column.y1 if y < column.y1 else column.y2
    vline(cell, column.x, edge, y)


def nearest_track(x):
    return round(x / frame.PIN_PITCH)


def drop_to_vss(cell, x, y):
    # Take a Metal1 strip at (x, y) down to the VSS rail on Metal2
    # The rail via sits on the nearest pin track, so that rows sharing the rail at any offset or flip put vias on vias.
    track = frame.track_x(nearest_track(x))
    half = rule("Mn_a") / 2
    via1(cell, x, y, metal1_horizontal=False)
    draw(cell, "Metal2", min(x, track) - half, y - VIA_REACH, max(x, track) + half, y + VIA_REACH)
    metal2(cell, track, 0.0, y)
    via1(cell, track, 0.0)

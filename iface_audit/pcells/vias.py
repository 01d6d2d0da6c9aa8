# Vias

from ..kit import rule
from .shapes import draw


def _cover(cell, name, x_centre, y_centre, half, side, end, horizontal):
    if horizontal:
        draw(cell, name, x_centre - half - end, y_centre - half - side, x_centre + half + end, y_centre + half + side)
    else:
        draw(cell, name, x_centre - half - side, y_centre - half - end, x_centre + half + side, y_centre + half + end)


def via1(cell, x_centre, y_centre, metal1_horizontal=True):
    # Draw one Via1 with Metal1 and a vertical Metal2 cover
    half = rule("V1_a") / 2
    draw(cell, "Via1", x_centre - half, y_centre - half, x_centre + half, y_centre + half)
    _cover(cell, "Metal1", x_centre, y_centre, half, rule("V1_c"), rule("V1_c1"), metal1_horizontal)
    _cover(cell, "Metal2", x_centre, y_centre, half, rule("Vn_c"), rule("Vn_c1"), False)


def via2(cell, x_centre, y_centre):
    # Draw one Via2 with a vertical Metal2 and a horizontal Metal3 cover
    half = rule("Vn_a") / 2
    draw(cell, "Via2", x_centre - half, y_centre - half, x_centre + half, y_centre + half)
    _cover(cell, "Metal2", x_centre, y_centre, half, rule("Vn_c"), rule("Vn_c1"), False)
    _cover(cell, "Metal3", x_centre, y_centre, half, rule("Vn_c"), rule("Vn_c1"), True)

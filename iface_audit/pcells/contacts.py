# Contacts

import math

from ..kit import rule
from .shapes import draw


def contact_count(span):
    # Count contacts that fit a span with Metal1 end caps
    size, space = rule("Cnt_a"), rule("Cnt_b")
    usable = span - 2 * rule("Cnt_c") - 2 * rule("M1_c1") + space
    return max(1, math.floor(usable / (size + space) + 1e-6))


def contact_column(cell, x_centre, y1, y2):
    # Draw a column of contacts centred in y1..y2 with its Metal1 strip
    size, space = rule("Cnt_a"), rule("Cnt_b")
    count = contact_count(y2 - y1)
    height = count * size + (count - 1) * space
    start = (y1 + y2 - height) / 2
    for index in range(count):
        y = start + index * (size + space)
        draw(cell, "Cont", x_centre - size / 2, y, x_centre + size / 2, y + size)
    cap = rule("M1_c1")
    metal_bottom = min(start - cap, y1)
    metal_top = max(start + height + cap, y2)
    draw(cell, "Metal1", x_centre - size / 2, metal_bottom, x_centre + size / 2, metal_top)
    return metal_bottom, metal_top


def active_contacts(cell, x_centre, y1, y2):
    return contact_column(cell, x_centre, y1, y2)


def poly_contact(cell, x_centre, y_centre, metal_horizontal=True):
    # Draw one GatPoly contact with its poly head and Metal1 cover
    size = rule("Cnt_a")
    poly = size / 2 + rule("Cnt_d")
    draw(cell, "GatPoly", x_centre - poly, y_centre - poly, x_centre + poly, y_centre + poly)
    draw(cell, "Cont", x_centre - size / 2, y_centre - size / 2, x_centre + size / 2, y_centre + size / 2)
    cap = rule("M1_c1")
    if metal_horizontal:
        draw(cell, "Metal1", x_centre - size / 2 - cap, y_centre - size / 2, x_centre + size / 2 + cap, y_centre + size / 2)
    else:
        draw(cell, "Metal1", x_centre - size / 2, y_centre - size / 2 - cap, x_centre + size / 2, y_centre + size / 2 + cap)

# Well and substrate ties

import math

from ..kit import rule
from .shapes import draw


def _contacts(cell, x1, y1, x2, y2, pitch):
    # Fill a tie's Activ with one row of contacts on a fixed pitch and cover it with Metal1
    size, space, over = rule("Cnt_a"), rule("Cnt_b"), rule("Cnt_c")
    pitch = max(pitch, size + space)
    first = math.ceil((x1 + over + size / 2) / pitch - 0.5 - 1e-6) + 0.5
    centres = []
    x = first * pitch
    while x + size / 2 + over <= x2 + 1e-6:
        centres.append(x)
        x += pitch
    if not centres:
        raise ValueError(f"tie from x {x1} to {x2} holds no contact")
    y = (y1 + y2) / 2
    for centre in centres:
        draw(cell, "Cont", centre - size / 2, y - size / 2, centre + size / 2, y + size / 2)
    cap = rule("M1_c1")
    draw(cell, "Metal1", centres[0] - size / 2 - cap, y - size / 2, centres[-1] + size / 2 + cap, y + size / 2)


def ntap1(cell, x1, y1, x2, y2, pitch):
    # Draw an N+ well tie with contacts at the middle of each pitch; the well is the frame's
    draw(cell, "Activ", x1, y1, x2, y2)
    _contacts(cell, x1, y1, x2, y2, pitch)


def ptap1(cell, x1, y1, x2, y2, pitch):
    # Draw a P+ substrate tie with contacts at the middle of each pitch
    draw(cell, "Activ", x1, y1, x2, y2)
    side = rule("pSD_c1")
    draw(cell, "pSD", x1 - side, y1 - side, x2 + side, y2 + side)
    _contacts(cell, x1, y1, x2, y2, pitch)

# Well and substrate ties

from ..kit import rule
from .shapes import draw


def _contact_grid(cell, x1, y1, x2, y2):
    # Fill a tie's Activ with a contact grid and cover it with Metal1
    size, space, over = rule("Cnt_a"), rule("Cnt_b"), rule("Cnt_c")
    pitch = size + space
    columns = max(1, int((x2 - x1 - 2 * over + space) / pitch + 1e-6))
    rows = max(1, int((y2 - y1 - 2 * over + space) / pitch + 1e-6))
    x_start = (x1 + x2 - (columns * pitch - space)) / 2
    y_start = (y1 + y2 - (rows * pitch - space)) / 2
    for column in range(columns):
        for row in range(rows):
            cx = x_start + column * pitch
            cy = y_start + row * pitch
            draw(cell, "Cont", cx, cy, cx + size, cy + size)
    cap = rule("M1_c1")
    draw(cell, "Metal1", x_start - cap, y_start - cap,
         x_start + columns * pitch - space + cap, y_start + rows * pitch - space + cap)


def ntap1(cell, x1, y1, x2, y2):
    # Draw an N+ well tie; the well itself is the frame's
    draw(cell, "Activ", x1, y1, x2, y2)
    _contact_grid(cell, x1, y1, x2, y2)


def ptap1(cell, x1, y1, x2, y2):
    # Draw a P+ substrate tie
    draw(cell, "Activ", x1, y1, x2, y2)
    side = rule("pSD_c1")
    draw(cell, "pSD", x1 - side, y1 - side, x2 + side, y2 + side)
    _contact_grid(cell, x1, y1, x2, y2)

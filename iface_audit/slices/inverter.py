# lv inverter of the slices

from .. import frame
from ..pcells.mos import chain
from ..pcells.shapes import draw
from ..pcells.wires import poly_bar, to_supply, vline

# Gate pad midway between the inverter's two devices
LV_PAD = (frame.LV_NMOS_BAND[1] + frame.LV_PMOS_BAND[0]) / 2


def lv_inverter(cell, x, n_gates, p_gates, contact_x, drain):
    # Draw an lv inverter on VDDL from x, its gate barred to contact_x and its drains joined on column drain
    lv_n = chain(cell, "sg13_lv_nmos", x, frame.LV_NMOS_BAND[1], n_gates, top=True)
    lv_p = chain(cell, "sg13_lv_pmos", x, frame.LV_PMOS_BAND[0], p_gates)
    gate = lv_n.gates[0]
    draw(cell, "GatPoly", gate.x - gate.length / 2, lv_n.y2, gate.x + gate.length / 2, lv_p.y1)
    poly_bar(cell, [gate], LV_PAD, contact_x)
    vline(cell, lv_n.columns[drain].x, lv_n.y1, lv_p.y2)
    to_supply(cell, lv_p.columns[1 - drain], frame.VDDL_RAIL[0])
    return lv_n, lv_p

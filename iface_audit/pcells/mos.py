# MOS devices

from dataclasses import dataclass, field

from ..kit import rule
from .contacts import active_contacts
from .shapes import draw


@dataclass
class Device:
    # Terminal places of a drawn device, in um
    name: str
    x1: float
    y1: float
    x2: float
    y2: float
    sd_x: list = field(default_factory=list)
    gate_x: list = field(default_factory=list)
    metal: tuple = (0.0, 0.0)
    length: float = 0.0


def _pitches():
    end = rule("Cnt_c") + rule("Cnt_a") + rule("Cnt_f")
    inner = 2 * rule("Cnt_f") + rule("Cnt_a")
    return end, inner


def device_length(length, fingers):
    # Give the Activ length in x of a device with these fingers
    end, inner = _pitches()
    return 2 * end + fingers * length + (fingers - 1) * inner


def _mos(cell, name, x, y, width, length, fingers, p_type, thick, poly_top=0.0, poly_bottom=0.0):
    # Draw Activ, gates, contacts and implant; wells and ThickGateOx are the frame's
    end, inner = _pitches()
    size, gate_space = rule("Cnt_a"), rule("Cnt_f")
    total = device_length(length, fingers)
    draw(cell, "Activ", x, y, x + total, y + width)
    device = Device(name, x, y, x + total, y + width, length=length)

    contact_x = x + rule("Cnt_c") + size / 2
    device.sd_x.append(contact_x)
    device.metal = active_contacts(cell, contact_x, y, y + width)
    cap = rule("Gat_c")
    for index in range(fingers):
        gate_left = contact_x + size / 2 + gate_space
        draw(cell, "GatPoly", gate_left, y - cap - poly_bottom, gate_left + length, y + width + cap + poly_top)
        device.gate_x.append(gate_left + length / 2)
        contact_x = gate_left + length + gate_space + size / 2
        device.sd_x.append(contact_x)
        active_contacts(cell, contact_x, y, y + width)

    if p_type:
        side = rule("pSD_c")
        over_gate = rule("pSD_i1") if thick else rule("pSD_i")
        draw(cell, "pSD", x - side, y - over_gate, x + total + side, y + width + over_gate)
    return device


def sg13_lv_nmos(cell, x, y, w, l, nf=1, **extension):
    return _mos(cell, "sg13_lv_nmos", x, y, w, l, nf, False, False, **extension)


def sg13_lv_pmos(cell, x, y, w, l, nf=1, **extension):
    return _mos(cell, "sg13_lv_pmos", x, y, w, l, nf, True, False, **extension)


def sg13_hv_nmos(cell, x, y, w, l, nf=1, **extension):
    return _mos(cell, "sg13_hv_nmos", x, y, w, l, nf, False, True, **extension)


def sg13_hv_pmos(cell, x, y, w, l, nf=1, **extension):
    return _mos(cell, "sg13_hv_pmos", x, y, w, l, nf, True, True, **extension)

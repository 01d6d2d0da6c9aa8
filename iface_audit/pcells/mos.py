# MOS devices

from dataclasses import dataclass, field

from ..kit import rule
from .contacts import active_contacts
from .shapes import draw


@dataclass
class Gate:
    x: float
    length: float
    y1: float
    y2: float


@dataclass
class Column:
    x: float
    y1: float
    y2: float


@dataclass
class Device:
    # Terminal places of a drawn device or chain, in um
    name: str
    x1: float
    y1: float
    x2: float
    y2: float
    gates: list = field(default_factory=list)
    columns: list = field(default_factory=list)


def _reach(wide):
    # Give the distance from a gate edge to the centre of the next contact column
    # A gate narrower than its column keeps its poly end cap Gat.d from the taller Activ beside it.
    if wide:
        return rule("Cnt_f") + rule("Cnt_a") / 2
    return rule("Gat_d") + rule("Cnt_c") + rule("Cnt_a") / 2


def _column_half():
    # Give the Activ half length around a contact column
    return rule("Cnt_c") + rule("Cnt_a") / 2


def place(x, y, gates, top=False):
    # Give the columns and gates of a chain of (length, width) gates, without drawing it
    # Widths line up at the bottom edge y, or at the top edge y when top is set.
    def span(width):
        return (y - width, y) if top else (y, y + width)

    end = _column_half()
    device = Device("", x, min(span(width)[0] for _, width in gates), x, max(span(width)[1] for _, width in gates))
    widths = [width for _, width in gates]
    column_widths = [widths[0]] + [max(a, b) for a, b in zip(widths, widths[1:])] + [widths[-1]]

    # Contact columns and gates, left to right
    column_x = x + end
    for index, (length, width) in enumerate(gates):
        device.columns.append(Column(column_x, *span(column_widths[index])))
        left = column_x + _reach(width >= column_widths[index])
        device.gates.append(Gate(left + length / 2, length, *span(width)))
        column_x = left + length + _reach(width >= column_widths[index + 1])
    device.columns.append(Column(column_x, *span(column_widths[-1])))
    device.x2 = column_x + end
    return device


def chain_length(gates):
    # Give the Activ length in x of a chain of (length, width) gates
    return place(0.0, 0.0, gates).x2


def chain(cell, model, x, y, gates, top=False):
    # Draw gates of (length, width) in one Activ, neighbours sharing a contact column
    device = place(x, y, gates, top)
    device.name = model
    end = _column_half()

    # Activ under each column and each gate
    for column in device.columns:
        draw(cell, "Activ", column.x - end, column.y1, column.x + end, column.y2)
        active_contacts(cell, column.x, column.y1, column.y2)
    for left, gate, right in zip(device.columns, device.gates, device.columns[1:]):
        draw(cell, "Activ", left.x, gate.y1, right.x, gate.y2)
        cap = rule("Gat_c")
        draw(cell, "GatPoly", gate.x - gate.length / 2, gate.y1 - cap, gate.x + gate.length / 2, gate.y2 + cap)

    if model.endswith("pmos"):
        side = rule("pSD_c")
        over_gate = rule("pSD_i1") if model.startswith("sg13_hv") else rule("pSD_i")
        draw(cell, "pSD", device.x1 - side, device.y1 - over_gate, device.x2 + side, device.y2 + over_gate)
    return device


def _mos(cell, model, x, y, width, length, fingers):
    return chain(cell, model, x, y, [(length, width)] * fingers)


def sg13_lv_nmos(cell, x, y, w, l, nf=1):
    return _mos(cell, "sg13_lv_nmos", x, y, w, l, nf)


def sg13_lv_pmos(cell, x, y, w, l, nf=1):
    return _mos(cell, "sg13_lv_pmos", x, y, w, l, nf)


def sg13_hv_nmos(cell, x, y, w, l, nf=1):
    return _mos(cell, "sg13_hv_nmos", x, y, w, l, nf)


def sg13_hv_pmos(cell, x, y, w, l, nf=1):
    return _mos(cell, "sg13_hv_pmos", x, y, w, l, nf)

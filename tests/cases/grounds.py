# Substrate ground cases

import sys
from pathlib import Path

import klayout.db as db

# Find the project's package when run as a script, as pytest's conftest does for tests
if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import writer  # noqa: E402
from foreign import place_cell, tap_ring  # noqa: E402
from iface_audit import frame  # noqa: E402
from iface_audit.decks.domainfile import entry_text  # noqa: E402
from iface_audit.kit import layer, rule  # noqa: E402
from iface_audit.pcells import poly_contact, via1  # noqa: E402
from iface_audit.pcells.shapes import draw  # noqa: E402
from kit_parts import (HEAD_BEYOND, KIT_SUPPLIES, MARGIN, POLY_STRAP, RAIL, STRAP, TIE, TRACK, column,  # noqa: E402
                       cover, gate_contact, place, rail, signal_pin, strap, tie, track)

GENERATOR = "tests/cases/grounds.py"

BLOCK_PINS = [("in", "input", "vdd"), ("out", "output", "vdd"), ("en", "input", "iovdd")]


def _macro(name, supplies, pins=()):
    return entry_text(name, "function", supplies, pins, row=False)


DOMAINS = writer.domains_file(KIT_SUPPLIES, [
    _macro("analog_ground", ["vss", "vdd", "iovdd"], BLOCK_PINS),
    _macro("isolbox_ground", ["vss", "vdd", "iovdd"], BLOCK_PINS),
    _macro("substrate_short", ["vss", "vdd"]),
    _macro("substrate_short_swapped", ["vss", "vdd"]),
    _macro("untied_substrate_ties", ["vss", "iovdd"], [("en", "input", "iovdd")]),
    _macro("ring_cell", ["power/vss"]),
], GENERATOR)


def write_domains(path):
    Path(path).write_text(DOMAINS)
    return Path(path)


# Kit device sizes
LV_NMOS = {"w": "0.5u", "l": "0.13u"}
LV_PMOS = {"w": "1.0u", "l": "0.13u"}
HV_NMOS = {"w": "1.0u", "l": "0.45u"}
RESISTOR_WIDTH = 0.50
RESISTOR = {"w": f"{RESISTOR_WIDTH:g}u", "l": f"{RESISTOR_WIDTH:g}u"}


def _scratch(name, x, y, params, read):
    # Place a kit PCell in a layout of its own and read its shapes while the layout lives
    layout = frame.new_layout()
    return read(place(layout.create_cell("scratch"), name, x, y, **params))


def gate_place(name, x, y, params):
    # Give the centre of a kit MOS's gate over Activ, placed at (x, y), where the deck places the device
    gate = _scratch(name, x, y, params, lambda part: part.gate() & part.bound("Activ"))
    return gate.center().x, gate.center().y


def resistor_ends(x, y):
    # Give the GatPoly end boxes of a divider resistor placed at (x, y), lower end first
    ends = _scratch("rppd", x, y, RESISTOR, lambda part: part.boxes("GatPoly"))
    return sorted(ends, key=lambda box: box.bottom)


def tie_place(x, rail_y):
    # Give the centre of a kit tie that tie() centres on a rail
    return x + TIE / 2, rail_y


def _extend_oxide(cell, part, top):
    # Stretch an hv device's ThickGateOx over its gate head, by TGO.c beyond the head's poly
    oxide = part.bound("ThickGateOx")
    draw(cell, "ThickGateOx", oxide.left, oxide.bottom, oxide.right, max(oxide.top, top + rule("TGO_c")))


def _head_left(cell, part, y, head_x):
    # Run a gate's poly to y and then left to a contact head with a Via1 at head_x
    gate = part.gate()
    draw(cell, "GatPoly", gate.left, min(gate.bottom, y - POLY_STRAP / 2), gate.right,
         max(gate.top, y + POLY_STRAP / 2))
    draw(cell, "GatPoly", head_x, y - POLY_STRAP / 2, gate.right, y + POLY_STRAP / 2)
    poly_contact(cell, head_x, y, metal_horizontal=False)
    via1(cell, head_x, y, metal1_horizontal=False)


def _metal2(cell, x, y1, y2):
    # Draw a vertical Metal2 strap as wide as a track
    draw(cell, "Metal2", x - TRACK / 2, min(y1, y2), x + TRACK / 2, max(y1, y2))


# Analog ground block: an lv inverter whose NMOS source is an analog ground, an hv pass device and a poly
# divider from iovdd to that ground, and vss only on its own substrate ties

VSS_Y = -1.20
GROUND_Y = 0.0
NMOS_Y = 1.20
BLOCK_LEFT, BLOCK_RIGHT = -0.30, 7.28

# Columns: the lv inverter, the hv pass device, the divider; ground ties between them
LV_X = 0.0
PASS_X = 3.00
DIVIDER_X = 5.00
GROUND_TIE_X = (1.40, 6.20)
VSS_TIE_X = (0.30, 4.00)

# Divider resistors, stacked with Gat.b and more between their poly ends
LOWER_RESISTOR_Y = 0.90
UPPER_RESISTOR_Y = 2.50

# The inverter's gate heads sit left of its sources, and Metal2 joins the heads and the drains
HEAD_X = -0.45
IN_Y = 2.10
PMOS_HEAD_DROP = 0.40
OUT_Y = 3.20
IN_PIN_X = -1.60
RIGHT_PIN_X = 8.80


def ground_block(cell, pmos_y, top_y, iovdd_y):
    # Place the devices
    lv_nmos = place(cell, "nmos", LV_X, NMOS_Y, **LV_NMOS)
    lv_pmos = place(cell, "pmos", LV_X, pmos_y, **LV_PMOS)
    pass_nmos = place(cell, "nmosHV", PASS_X, NMOS_Y, **HV_NMOS)
    resistors = [place(cell, "rppd", DIVIDER_X, y, **RESISTOR) for y in (LOWER_RESISTOR_Y, UPPER_RESISTOR_Y)]

    # Draw the analog ground with its own ties, and the vss rail with its ties
    draw(cell, "Metal1", BLOCK_LEFT, GROUND_Y - RAIL / 2, BLOCK_RIGHT, GROUND_Y + RAIL / 2)
    for x in GROUND_TIE_X:
        tie(cell, "ptap1", x, GROUND_Y)
    rail(cell, "vss", BLOCK_LEFT, BLOCK_RIGHT, VSS_Y)
    for x in VSS_TIE_X:
        tie(cell, "ptap1", x, VSS_Y)

    # Tie the lv well to vdd and run the inverter's sources to the ground and vdd
    well_tie = tie(cell, "ntap1", LV_X, top_y)
    cover(cell, "NWell", [lv_pmos, well_tie])
    rail(cell, "vdd", HEAD_X - MARGIN, well_tie.bound("Metal1").right + MARGIN, top_y)
    column(cell, lv_nmos.metal()[0], GROUND_Y)
    column(cell, lv_pmos.metal()[0], top_y)

    # Bring both lv gates to heads left of the sources and join them on Metal2 to in
    pmos_head_y = pmos_y - PMOS_HEAD_DROP
    _head_left(cell, lv_nmos, IN_Y, HEAD_X)
    _head_left(cell, lv_pmos, pmos_head_y, HEAD_X)
    _metal2(cell, HEAD_X, IN_Y, pmos_head_y)
    track(cell, IN_PIN_X, HEAD_X, IN_Y)
    signal_pin(cell, "in", IN_PIN_X, IN_Y)

    # Join the lv drains on Metal2 and take them out
    drains = [part.metal()[-1].center() for part in (lv_nmos, lv_pmos)]
    for drain in drains:
        via1(cell, drain.x, drain.y, metal1_horizontal=False)
    _metal2(cell, drains[0].x, drains[0].y, drains[1].y)
    track(cell, drains[0].x, RIGHT_PIN_X, OUT_Y)
    signal_pin(cell, "out", RIGHT_PIN_X, OUT_Y)

    # Pass device from iovdd to the ground, its gate on en
    column(cell, pass_nmos.metal()[0], GROUND_Y)
    column(cell, pass_nmos.metal()[-1], iovdd_y)
    head_y = pass_nmos.gate().top + HEAD_BEYOND
    en_x = gate_contact(cell, pass_nmos, head_y)
    _extend_oxide(cell, pass_nmos, head_y + rule("Cnt_a") / 2 + rule("Cnt_d"))
    track(cell, en_x, RIGHT_PIN_X, head_y)
    signal_pin(cell, "en", RIGHT_PIN_X, head_y)

    # Divider from iovdd down to the ground
    lower, upper = (sorted(part.metal(), key=lambda box: box.bottom) for part in resistors)
    column(cell, lower[0], GROUND_Y)
    middle = lower[1] + upper[0]
    draw(cell, "Metal1", middle.left, middle.bottom, middle.right, middle.top)
    column(cell, upper[1], iovdd_y)


# Open block: the inverter's pmos row above an iovdd rail that spans the pass device and the divider
OPEN_IOVDD_Y = 4.20
OPEN_PMOS_Y = 5.00
OPEN_TOP_Y = 7.00


def analog_ground(layout):
    cell = layout.create_cell("analog_ground")
    ground_block(cell, OPEN_PMOS_Y, OPEN_TOP_Y, OPEN_IOVDD_Y)
    rail(cell, "iovdd", PASS_X - MARGIN, BLOCK_RIGHT, OPEN_IOVDD_Y)
    return cell


# Boxed block: the same ground side inside the kit's isolbox, whose contact ring carries iovdd

# Hole of the box; its Activ keeps nmosi.b from the box's own nBuLay
HOLE = (-1.00, -2.30, 7.80, 3.80)
BOX_WELL = 1.05
BOX_IOVDD_Y = 5.45

# The pmos row keeps NW.b1 from the ring's NWell
BOXED_PMOS_Y = 7.20
BOXED_TOP_Y = 9.20

# Ground joined to vss inside the box, through a Metal1 resistor mark
JOIN_X = 2.60
JOIN_MARK = (-0.80, -0.40)


def box_params():
    left, bottom, right, top = HOLE
    return {"l": f"{right - left + 2 * BOX_WELL:g}u", "w": f"{top - bottom + 2 * BOX_WELL:g}u",
            "cont_ring": "O"}


def ring_metal(part):
    # Give the inner edge box of the box's Metal1 ring in top-cell um
    layout = part.child.layout()
    index = layout.find_layer(*layer("Metal1"))
    region = db.Region(part.child.begin_shapes_rec(index)).merged().transformed(part.trans)
    return region.holes().bbox().to_dtype(layout.dbu)


def hole_centre():
    left, bottom, right, top = HOLE
    return (left + right) / 2, (bottom + top) / 2


def isolbox_ground(layout):
    cell = layout.create_cell("isolbox_ground")
    left, bottom, _, _ = HOLE
    box = place(cell, "isolbox", left, bottom, **box_params())

    # Run the pass device and the divider up into the ring's top side, a little past its inner edge
    inner = ring_metal(box)
    ring_y = inner.top + RAIL / 4
    ground_block(cell, BOXED_PMOS_Y, BOXED_TOP_Y, ring_y)

    # Join the ground to vss across the resistor mark
    strap(cell, JOIN_X, VSS_Y, GROUND_Y)
    draw(cell, "Metal1.res", JOIN_X - STRAP / 2, JOIN_MARK[0], JOIN_X + STRAP / 2, JOIN_MARK[1])

    # Tie the ring to the iovdd rail above the box
    outer = box.bound("NWell")
    rail(cell, "iovdd", outer.left, outer.right, BOX_IOVDD_Y)
    strap(cell, (outer.left + outer.right) / 2, ring_y, BOX_IOVDD_Y)
    return cell


# Substrate short: ptap1 ties on vdd and on vss in one substrate, and an antenna diode on vdd

SHORT_RAIL_LENGTH = 2.00
SHORT_RAIL_GAP = 0.60
SHORT_TIE_OFFSET = 0.60
SHORT_DIODE_OFFSET = 1.00
SHORT_DIODE_Y = 1.00


def short_rail_x(index):
    # Give the left end of the first or second rail
    return index * (SHORT_RAIL_LENGTH + SHORT_RAIL_GAP)


def short_tie_places(order):
    # Give each supply's tie centre, for rails drawn left to right in this order
    return {name: tie_place(short_rail_x(index) + SHORT_TIE_OFFSET, 0.0) for index, name in enumerate(order)}


def _short_cell(layout, name, order):
    cell = layout.create_cell(name)
    for index, supply in enumerate(order):
        x = short_rail_x(index)
        rail(cell, supply, x, x + SHORT_RAIL_LENGTH, 0.0)
        tie(cell, "ptap1", x + SHORT_TIE_OFFSET, 0.0)

        # Hang the diode's cathode on vdd
        if supply == "vdd":
            diode = place(cell, "dantenna", x + SHORT_DIODE_OFFSET, SHORT_DIODE_Y)
            column(cell, diode.metal()[0], 0.0)
    return cell


def substrate_short(layout):
    return _short_cell(layout, "substrate_short", ("vss", "vdd"))


def substrate_short_swapped(layout):
    return _short_cell(layout, "substrate_short_swapped", ("vdd", "vss"))


# Untied substrate: its one ptap1 lies on a net that an hv channel takes to iovdd, beside an lv dummy on vss

UNTIED_HV_X = 0.0
UNTIED_NET_RIGHT = 2.90
UNTIED_TIE_X = 1.80
UNTIED_IOVDD_Y = 4.00
UNTIED_EN_X = -1.20
UNTIED_LV_X = 4.00
UNTIED_VSS = (3.40, 6.00)
UNTIED_GATE_TIE_X = 5.40


def untied_substrate_ties(layout):
    cell = layout.create_cell("untied_substrate_ties")

    # Run an hv NMOS from iovdd to an unlabelled net, which ties the substrate
    hv = place(cell, "nmosHV", UNTIED_HV_X, NMOS_Y, **HV_NMOS)
    draw(cell, "Metal1", UNTIED_EN_X, GROUND_Y - RAIL / 2, UNTIED_NET_RIGHT, GROUND_Y + RAIL / 2)
    tie(cell, "ptap1", UNTIED_TIE_X, GROUND_Y)
    column(cell, hv.metal()[0], GROUND_Y)
    column(cell, hv.metal()[-1], UNTIED_IOVDD_Y)
    rail(cell, "iovdd", UNTIED_EN_X, UNTIED_NET_RIGHT, UNTIED_IOVDD_Y)

    # Drive its gate from en
    head_y = hv.gate().top + HEAD_BEYOND
    en_x = gate_contact(cell, hv, head_y)
    _extend_oxide(cell, hv, head_y + rule("Cnt_a") / 2 + rule("Cnt_d"))
    track(cell, UNTIED_EN_X, en_x, head_y)
    signal_pin(cell, "en", UNTIED_EN_X, head_y)

    # Tie every terminal of the lv dummy to vss but its bulk
    lv = place(cell, "nmos", UNTIED_LV_X, NMOS_Y, **LV_NMOS)
    rail(cell, "vss", *UNTIED_VSS, VSS_Y)
    for box in lv.metal():
        column(cell, box, VSS_Y)
    head_y = lv.gate().top + HEAD_BEYOND
    gate_x = gate_contact(cell, lv, head_y)
    track(cell, gate_x, UNTIED_GATE_TIE_X, head_y)
    via1(cell, UNTIED_GATE_TIE_X, head_y, metal1_horizontal=False)
    strap(cell, UNTIED_GATE_TIE_X, VSS_Y, head_y)
    return cell


def untied_gate_place():
    return gate_place("nmos", UNTIED_LV_X, NMOS_Y, LV_NMOS)


# Isolation ring in a cell of its own around a power device in a sibling cell

RING_CENTRE = (0.0, 0.0)
RING_HOLE = 2.60
RING_OUTER = 3.60
RING_TAP = (2.90, 3.30)
POWER = {"w": "2.0u", "l": "0.45u", "ng": 4}
POWER_Y = 0.0
POWER_VSS_Y = -1.75
POWER_TIE_X = (-1.20, 0.40)
POWER_VSS = (-2.00, 2.00)
POWER_DRAIN_Y = 1.20


def isolation_ring(layout):
    # Draw the NWell ring with its N+ tie ring, over nBuLay under the ring and its hole
    cell = layout.create_cell("isolation_ring")
    hole, outer = RING_HOLE, RING_OUTER
    draw(cell, "NWell", -outer, -outer, outer, -hole)
    draw(cell, "NWell", -outer, hole, outer, outer)
    draw(cell, "NWell", -outer, -hole, -hole, hole)
    draw(cell, "NWell", hole, -hole, outer, hole)
    tap_ring(cell, 0.0, 0.0, *RING_TAP)
    draw(cell, "nBuLay", -outer, -outer, outer, outer)
    return cell


def power_device(layout):
    # Draw a grounded-gate hv NMOS of several fingers, centred on the origin, with its substrate ties on vss
    cell = layout.create_cell("power")
    width = _scratch("nmosHV", 0.0, 0.0, POWER, lambda part: part.bound("Activ").width())
    nmos = place(cell, "nmosHV", -width / 2, POWER_Y, **POWER)
    for x in POWER_TIE_X:
        tie(cell, "ptap1", x, POWER_VSS_Y)
    rail(cell, "vss", *POWER_VSS, POWER_VSS_Y)

    # Join the gates below the channel and contact them under the first source column
    metal = nmos.metal()
    sources, drains = metal[0::2], metal[1::2]
    gates = nmos.boxes("GatPoly")
    size, over = rule("Cnt_a"), rule("Cnt_d")
    strap_top = gates[0].bottom
    strap_bottom = strap_top - size - 2 * over
    x = sources[0].center().x
    y = (strap_top + strap_bottom) / 2
    draw(cell, "GatPoly", x - size / 2 - over, strap_bottom, gates[-1].right, strap_top)
    draw(cell, "Cont", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for box in sources:
        column(cell, box, POWER_VSS_Y)

    # Join the drains above the channel
    for box in drains:
        column(cell, box, POWER_DRAIN_Y)
    draw(cell, "Metal1", drains[0].left, POWER_DRAIN_Y - STRAP / 2, drains[-1].right, POWER_DRAIN_Y + STRAP / 2)
    return cell


def ring_cell(layout):
    cell = layout.create_cell("ring_cell")
    place_cell(cell, isolation_ring(layout), *RING_CENTRE)
    place_cell(cell, power_device(layout), *RING_CENTRE)
    return cell


def ring_place():
    # Give the centre of the ring's bottom side, where the deck names the merged NWell
    x, y = RING_CENTRE
    return x, y - (RING_HOLE + RING_OUTER) / 2


MAKERS = [analog_ground, substrate_short, substrate_short_swapped, untied_substrate_ties, isolbox_ground, ring_cell]


if __name__ == "__main__":
    writer.main("Write the substrate ground cases", MAKERS)
    print(f"wrote {write_domains(Path(sys.argv[1]) / 'grounds.toml')}")

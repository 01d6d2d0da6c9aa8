# Kit device cases

import sys
from pathlib import Path

# Find the project's package when run as a script, as pytest's conftest does for tests
if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import writer  # noqa: E402
from iface_audit.decks.domainfile import entry_text  # noqa: E402
from iface_audit.pcells import poly_contact  # noqa: E402
from iface_audit.pcells.shapes import draw, label  # noqa: E402
from kit_parts import MARGIN, cover, place, strap, tie  # noqa: E402

GENERATOR = "tests/cases/kit_devices.py"
SUPPLIES = {"vss": ("VSS", 0.0), "vdd": ("VDDL", 1.32), "iovdd": ("VDDH", 3.60)}


def _entry(name, supplies, pins=(), kind="function"):
    return entry_text(name, kind, supplies, pins, row=False)


BOX_PINS = [("in", "input", "iovdd"), ("out", "output", "iovdd")]
DOMAINS = writer.domains_file(SUPPLIES, [
    _entry("isolbox_on_iovdd", ["vss", "iovdd"], BOX_PINS),
    _entry("isolbox_floating", ["vss", "iovdd"], BOX_PINS),
    _entry("isolbox_on_vdd", ["vdd", "iovdd"], BOX_PINS),
    _entry("pnp_bandgap", ["vss", "vdd"]),
    _entry("schottky_signal", ["vss"], [("a", "input", "vss"), ("k", "output", "vss")]),
    _entry("npn_signal", ["vss"], [("b", "input", "vss"), ("c", "output", "vss")]),
    _entry("fill_gate_in_vddh_well", ["iovdd"], kind="tie"),
    _entry("filler_on_drawn_activ", ["iovdd"], kind="tie"),
], GENERATOR)


def write_domains(path):
    Path(path).write_text(DOMAINS)
    return Path(path)


# An hv NMOS in the kit's isolation box, its PWell tied by a ptap1 beside its source

BOX = (10.0, 8.0)
BOX_WELL = 1.05
BOX_NMOS = (2.50, 2.00)
BOX_PTAP = (0.60, 2.00)
GATE_Y = 4.20
RAIL_Y = 8.30
RAIL_WIDTH = 0.44
RAIL_SPAN = (-1.05, 8.95)
SPARE_RAIL_Y = 9.30


def isolbox_case(layout, name, ring, pwell):
    # Draw the box with the PWell's tie on pwell and the ring wired to the rail of ring, or to nothing
    cell = layout.create_cell(name)
    box = place(cell, "isolbox", 0.0, 0.0, l=f"{BOX[0]:g}u", w=f"{BOX[1]:g}u", cont_ring="O")
    nmos = place(cell, "nmosHV", *BOX_NMOS, w="1.0u", l="0.45u")
    cover(cell, "ThickGateOx", [nmos])
    ptap = tie(cell, "ptap1", BOX_PTAP[0], BOX_PTAP[1] + 0.39)

    # Join the source to the tie and label it
    source, drain = nmos.metal()[0], nmos.metal()[-1]
    tap_metal = ptap.bound("Metal1")
    draw(cell, "Metal1", tap_metal.left, tap_metal.bottom, source.right, tap_metal.top)
    label(cell, "Metal1.text", pwell, tap_metal.center().x, tap_metal.center().y)

    # Bring the gate up to a contact labelled in, and label the drain out
    gate = nmos.gate()
    draw(cell, "GatPoly", gate.left, gate.top, gate.right, GATE_Y)
    poly_contact(cell, gate.center().x, GATE_Y, metal_horizontal=False)
    label(cell, "Metal1.text", "in", gate.center().x, GATE_Y)
    label(cell, "Metal1.text", "out", drain.center().x, drain.center().y)

    # Wire the ring to its rail above the box
    if ring:
        ring_metal = box.bound("Metal1")
        rail(cell, ring, RAIL_Y)
        strap(cell, ring_metal.center().x, ring_metal.top - 0.1, RAIL_Y)

    # Give iovdd a rail of its own where nothing else carries it
    if "iovdd" not in (ring, pwell):
        rail(cell, "iovdd", SPARE_RAIL_Y)
    return cell


def rail(cell, text, y):
    draw(cell, "Metal1", RAIL_SPAN[0], y - RAIL_WIDTH / 2, RAIL_SPAN[1], y + RAIL_WIDTH / 2)
    label(cell, "Metal1.text", text, RAIL_SPAN[0] + MARGIN, y)


def isolbox_on_iovdd(layout):
    return isolbox_case(layout, "isolbox_on_iovdd", "iovdd", "vss")


def isolbox_floating(layout):
    return isolbox_case(layout, "isolbox_floating", None, "vss")


def isolbox_on_vdd(layout):
    return isolbox_case(layout, "isolbox_on_vdd", "vdd", "iovdd")


# A bandgap's pnpMPA: base and collector on vss, emitter fed from vdd

PNP_EMITTER = (0.0, 0.0)
PNP_BASE = (-0.915, 0.0)
PNP_COLLECTOR = (0.0, 2.835)


def pnp_bandgap(layout):
    cell = layout.create_cell("pnp_bandgap")
    place(cell, "pnpMPA", 0.0, 0.0)
    for text, point in (("vdd", PNP_EMITTER), ("vss", PNP_BASE), ("vss", PNP_COLLECTOR)):
        label(cell, "Metal1.text", text, *point)
    return cell


# A signal schottky_nbl1: anode and cathode on signals, its substrate ring on vss

SCHOTTKY_CATHODE = (0.6, 2.8)
SCHOTTKY_ANODE = (0.6, -1.2)
SCHOTTKY_RING = (-2.15, 0.0)


def schottky_signal(layout):
    cell = layout.create_cell("schottky_signal")
    place(cell, "schottky", 0.0, 0.0)
    label(cell, "Metal1.text", "k", *SCHOTTKY_CATHODE)
    label(cell, "Metal2.text", "a", *SCHOTTKY_ANODE)
    label(cell, "Metal1.text", "vss", *SCHOTTKY_RING)
    return cell


# An npn13G2 with its emitter on vss, and the substrate tied to vss beside it

NPN_EMITTER = (0.0, 0.0)
NPN_BASE = (0.0, -1.14)
NPN_COLLECTOR = (0.0, 1.13)
NPN_TIE_X = 4.50


def npn_signal(layout):
    cell = layout.create_cell("npn_signal")
    place(cell, "npn13G2", 0.0, 0.0)
    label(cell, "Metal2.text", "vss", *NPN_EMITTER)
    label(cell, "Metal1.text", "b", *NPN_BASE)
    label(cell, "Metal1.text", "c", *NPN_COLLECTOR)

    ptap = tie(cell, "ptap1", NPN_TIE_X, 0.0)
    centre = ptap.bound("Metal1").center()
    label(cell, "Metal1.text", "vss", centre.x, centre.y)
    return cell


# Fill gates: GatPoly filler across Activ filler, in an NWell tied to iovdd

FILL_WELL = (0.0, 0.0, 6.0, 4.0)
FILL_TAP = (1.0, 2.0)
FILL_ACTIV = (3.0, 1.0, 5.0, 3.0)
FILL_POLY = (3.8, 0.6, 4.2, 3.4)


def fill_gate_in_vddh_well(layout):
    cell = layout.create_cell("fill_gate_in_vddh_well")
    draw(cell, "NWell", *FILL_WELL)
    ntap = tie(cell, "ntap1", FILL_TAP[0], FILL_TAP[1] - 0.39)
    centre = ntap.bound("Metal1").center()
    label(cell, "Metal1.text", "iovdd", centre.x, centre.y)
    draw(cell, "Activ.filler", *FILL_ACTIV)
    draw(cell, "GatPoly.filler", *FILL_POLY)
    return cell


def filler_on_drawn_activ(layout):
    # Lay GatPoly filler across drawn Activ, which the kit's fill rules forbid
    cell = fill_gate_in_vddh_well(layout)
    cell.name = "filler_on_drawn_activ"
    draw(cell, "Activ", FILL_ACTIV[0], FILL_ACTIV[3] + 0.5, FILL_ACTIV[2], FILL_ACTIV[3] + 1.0)
    draw(cell, "GatPoly.filler", FILL_POLY[0], FILL_POLY[3], FILL_POLY[2], FILL_ACTIV[3] + 1.2)
    return cell


MAKERS = [isolbox_on_iovdd, isolbox_floating, isolbox_on_vdd, pnp_bandgap, schottky_signal, npn_signal,
          fill_gate_in_vddh_well, filler_on_drawn_activ]

if __name__ == "__main__":
    writer.main("Write the kit device cases of the domains deck", MAKERS)

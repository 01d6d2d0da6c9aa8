# Down-shifter slice

from pathlib import Path

from iface_audit import frame
from iface_audit.kit import rule
from iface_audit.pcells import via1
from iface_audit.pcells.mos import chain, chain_length
from iface_audit.pcells.shapes import draw
from iface_audit.pcells.wires import (POLY_HALF, STRIP, VIA_REACH, drop_to_vss, hline, metal2, poly_bar, to_supply,
                                      via_pad, vline)
from iface_audit.schematic import gates, transistors
from iface_audit.slices.inverter import LV_PAD, lv_inverter

NAME = "iface_lsdn_1"
SCHEMATIC = Path(__file__).with_name(f"{NAME}.spice")
SITES = 10

# Metal2 tracks: A and Y run the height of the slice, X leaves at the top
A_TRACK, Y_TRACK, X_TRACK = 1, 3, 7
PIN_TOP = 10.40

# hv NMOS gate bar above the device, hv PMOS gate bar below its island
GATE_SPACE = rule("Gat_c") + rule("Gat_b") + POLY_HALF
N_BOTTOM = frame.HV_NMOS_BAND[0]
P_BOTTOM = frame.HV_PMOS_VDDL_BAND[0]

# Y crosses the well gap on Metal1 to the lv gate contact
Y_CROSSING = 8.60
LV_CONTACT_X = 2.95

# The island keeps TGO.a around the hv PMOS and starts at the TGO margin
ISLAND_LEFT = frame.TGO_MARGIN
PMOS_X = ISLAND_LEFT + rule("TGO_a")


def build(layout):
    devices = transistors(SCHEMATIC, NAME)

    width = SITES * frame.SITE
    cell = frame.function_slice(layout, NAME, width)
    x_a, x_y, x_x = (frame.track_x(track) for track in (A_TRACK, Y_TRACK, X_TRACK))

    # hv PMOS from VDDL in the VDDL band: VDDL, Y, VDDL columns
    pmos = chain(cell, "sg13_hv_pmos", PMOS_X, P_BOTTOM, gates(devices, "MPH"))
    draw(cell, "ThickGateOx", ISLAND_LEFT, frame.VDDL_ISLAND[0], pmos.x2 + rule("TGO_a"), frame.VDDL_ISLAND[1])
    p_left, p_y, p_right = pmos.columns
    for column in (p_left, p_right):
        to_supply(cell, column, frame.VDDL_RAIL[0])

    # hv NMOS to VSS with its drain column on the Y track
    nmos_x = x_y + rule("Cnt_a") / 2 + rule("Cnt_c") - chain_length(gates(devices, "MNH"))
    nmos = chain(cell, "sg13_hv_nmos", nmos_x, N_BOTTOM, gates(devices, "MNH"))
    n_vss, n_y = nmos.columns
    to_supply(cell, n_vss, 0.0)

    # A: both hv gates, joined on the A track
    n_bar = nmos.y2 + GATE_SPACE
    p_bar = pmos.y1 - GATE_SPACE
    poly_bar(cell, nmos.gates, n_bar, x_a)
    poly_bar(cell, pmos.gates, p_bar, x_a)
    via_pad(cell, x_a, n_bar)
    via_pad(cell, x_a, p_bar)
    frame.signal_pin(cell, "A", A_TRACK, n_bar - VIA_REACH, p_bar + VIA_REACH, text_y=n_bar + 0.6)

    # lv inverter on VDDL, its drain column on the X track
    lv_x = x_x - rule("Cnt_a") / 2 - rule("Cnt_c")
    lv_n, lv_p = lv_inverter(cell, lv_x, gates(devices, "MNX"), gates(devices, "MPX"), LV_CONTACT_X, drain=0)

    # Join the pSD of both PMOS, which would otherwise sit closer than pSD.b
    side = rule("pSD_c")
    over_gate = rule("pSD_i1")
    draw(cell, "pSD", pmos.x2, pmos.y1 - over_gate, lv_p.x1 - side, pmos.y2 + over_gate)

    # Y: hv NMOS drain up the Y track, across the well gap to the hv PMOS drain and the lv gate
    via1(cell, x_y, (n_y.y1 + n_y.y2) / 2, metal1_horizontal=False)
    metal2(cell, x_y, (n_y.y1 + n_y.y2) / 2, Y_CROSSING)
    via1(cell, x_y, Y_CROSSING)
    hline(cell, x_y, LV_CONTACT_X, Y_CROSSING)
    to_supply(cell, p_y, Y_CROSSING)

    # Fill the Metal1 between the via cover and the drain strip, which would leave a notch under M1.b
    cover = rule("V1_a") / 2 + rule("V1_c")
    draw(cell, "Metal1", x_y, Y_CROSSING - cover, p_y.x + STRIP / 2, Y_CROSSING + cover)
    vline(cell, LV_CONTACT_X, Y_CROSSING, LV_PAD)

    # X: via on the lv drain column, pin in the top half
    lv_middle = (lv_n.y1 + lv_n.y2) / 2
    via1(cell, x_x, lv_middle, metal1_horizontal=False)
    frame.signal_pin(cell, "X", X_TRACK, lv_middle - VIA_REACH, PIN_TOP, text_y=PIN_TOP - 0.5)

    # lv NMOS source to VSS over Metal2
    drop_to_vss(cell, lv_n.columns[1].x, lv_middle)
    return cell

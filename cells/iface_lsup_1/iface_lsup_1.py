# DCVSL up-shifter slice

import math
from pathlib import Path

from iface_audit import frame
from iface_audit.kit import rule
from iface_audit.pcells import poly_contact, via1
from iface_audit.pcells.mos import chain, chain_length
from iface_audit.pcells.shapes import draw
from iface_audit.schematic import transistors

NAME = "iface_lsup_1"
SCHEMATIC = Path(__file__).with_name(f"{NAME}.spice")

STRIP = rule("Cnt_a")
N_TOP, P_BOTTOM = frame.HV_NMOS_BAND[1], frame.HV_PMOS_BAND[0]
POLY_HALF = rule("Cnt_a") / 2 + rule("Cnt_d")
VIA_REACH = rule("V1_a") / 2 + rule("Vn_c1")
PAD_HALF = rule("V1_a") / 2 + rule("V1_c")

# Channel between the hv rows: NB contact, N poly bar, and the X via just under the PMOS row
NB_PAD = N_TOP + rule("M1_b") + STRIP / 2
N_BAR = N_TOP + rule("Gat_c") + rule("Gat_b") + POLY_HALF
X_VIA = P_BOTTOM - PAD_HALF

# Gate pad of the input inverter, midway between its two devices
LV_PAD = (frame.LV_NMOS_BAND[1] + frame.LV_PMOS_BAND[0]) / 2
PIN_TOP = 10.40

# hv NMOS keep half of Act.b inside the side edges, hv PMOS their pSD margin
NMOS_SIDE = rule("Act_b") / 2
PMOS_SIDE = frame.PSD_MARGIN + rule("pSD_c")


def hline(cell, x1, x2, y):
    draw(cell, "Metal1", min(x1, x2) - STRIP / 2, y - STRIP / 2, max(x1, x2) + STRIP / 2, y + STRIP / 2)


def vline(cell, x, y1, y2, name="Metal1", width=STRIP):
    draw(cell, name, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def via_pad(cell, x, y):
    # Widen the Metal1 under a lone via to the minimum Metal1 area
    length = rule("M1_d") / (2 * PAD_HALF)
    draw(cell, "Metal1", x - length / 2, y - PAD_HALF, x + length / 2, y + PAD_HALF)
    via1(cell, x, y)


def poly_bar(cell, gates, y, to_x):
    # Join gates with a poly bar at y and contact it at to_x
    left = min([gate.x - gate.length / 2 for gate in gates] + [to_x - POLY_HALF])
    right = max([gate.x + gate.length / 2 for gate in gates] + [to_x + POLY_HALF])
    draw(cell, "GatPoly", left, y - POLY_HALF, right, y + POLY_HALF)
    for gate in gates:
        edge = gate.y2 if y > gate.y2 else gate.y1
        draw(cell, "GatPoly", gate.x - gate.length / 2, min(edge, y), gate.x + gate.length / 2, max(edge, y))
    poly_contact(cell, to_x, y, metal_horizontal=False)


def to_supply(cell, column, y):
    # Run a contact column's strip to a rail or track
    edge = column.y1 if y < column.y1 else column.y2
    vline(cell, column.x, edge, y)


def nearest_track(x):
    return round(x / frame.PIN_PITCH)


def build(layout):
    devices = transistors(SCHEMATIC, NAME)

    def gates(*names):
        return [(devices[name].l, devices[name].finger) for name in names for _ in range(devices[name].ng)]

    # Width set by the hv NMOS chain: X, VSS, NB, VSS, N, VSS columns
    n_gates = gates("MNO", "MN1", "MN2")
    width = math.ceil((2 * NMOS_SIDE + chain_length(n_gates)) / frame.SITE - 1e-6) * frame.SITE

    cell = frame.new_cell(layout, NAME, width)
    frame.wells(cell, width)
    frame.thick_oxide(cell, width)
    frame.supplies(cell, width)
    frame.well_ports(cell, width)

    # hv rows: NMOS chain against the channel, PMOS pair on the left and MP2 against the right edge
    nmos = chain(cell, "sg13_hv_nmos", NMOS_SIDE, N_TOP, n_gates, top=True)
    pair = chain(cell, "sg13_hv_pmos", PMOS_SIDE, P_BOTTOM, gates("MPO", "MP1"))
    mp2_x = width - PMOS_SIDE - chain_length(gates("MP2"))
    mp2 = chain(cell, "sg13_hv_pmos", mp2_x, P_BOTTOM, gates("MP2"))
    x_column, vss_one, nb_column, vss_two, n_column, vss_three = nmos.columns
    mno, mn1_a, mn1_b, mn2_a, mn2_b = nmos.gates
    p_x, p_vddh, p_nb = pair.columns
    mpo, mp1 = pair.gates
    p_n, p_vddh_two = mp2.columns

    # Sources to VSS and VDDH
    for column in (vss_one, vss_two, vss_three):
        to_supply(cell, column, 0.0)
    for column in (p_vddh, p_vddh_two):
        to_supply(cell, column, frame.VDDH_TRACK[0])

    # NB: drains of MN1 and MP1, gates of MNO and MPO on one poly, gate of MP2 over the PMOS
    nb_top = max(mp1.y2, mp2.gates[0].y2) + rule("M1_b") + STRIP / 2
    draw(cell, "Metal1", nb_column.x - STRIP / 2, N_TOP, p_nb.x + STRIP / 2, P_BOTTOM)
    vline(cell, p_nb.x, P_BOTTOM, nb_top + STRIP / 2)
    cap = rule("Gat_c")
    draw(cell, "GatPoly", mno.x - mno.length / 2, N_TOP + cap, mpo.x + mpo.length / 2, P_BOTTOM - cap)
    nb_x = mpo.x + mpo.length / 2 - POLY_HALF
    poly_contact(cell, nb_x, NB_PAD)
    hline(cell, nb_x, nb_column.x, NB_PAD)
    mp2_gate = mp2.gates[0]
    poly_bar(cell, [mp2_gate], nb_top, mp2_gate.x)
    hline(cell, p_nb.x, mp2_gate.x, nb_top)

    # N: drains of MN2 and MP2, gate of MP1 over a poly bar under the NB strip
    draw(cell, "Metal1", p_n.x - STRIP / 2, N_TOP, n_column.x + STRIP / 2, P_BOTTOM)
    n_x = p_n.x + (n_column.x - p_n.x) / 2
    poly_bar(cell, [mp1], N_BAR, n_x)

    # X: output drains joined in the channel and taken up on Metal2
    x_track = nearest_track(p_x.x)
    x_pin = frame.track_x(x_track)
    vline(cell, x_column.x, N_TOP, X_VIA + PAD_HALF)
    via_pad(cell, x_pin, X_VIA)
    frame.signal_pin(cell, "X", x_track, X_VIA - VIA_REACH, PIN_TOP, text_y=PIN_TOP - 0.5)

    # A and AB: gate bars under MN1 and MN2, contacted between their source strips below the drain strips
    pad_reach = rule("M1_b") + rule("Cnt_a") / 2 + rule("M1_c1")
    a_bar = nb_column.y1 - pad_reach
    ab_bar = n_column.y1 - pad_reach
    a_track = nearest_track((vss_one.x + vss_two.x) / 2)
    ab_track = nearest_track((vss_two.x + vss_three.x) / 2)
    x_a, x_ab = frame.track_x(a_track), frame.track_x(ab_track)
    poly_bar(cell, [mn1_a, mn1_b], a_bar, x_a)
    poly_bar(cell, [mn2_a, mn2_b], ab_bar, x_ab)
    via_pad(cell, x_a, a_bar)
    via_pad(cell, x_ab, ab_bar)

    # Input inverter on VDDL over MN2, its drain column on the AB track
    x_lv = x_ab + rule("Cnt_a") / 2 + rule("Cnt_c") - chain_length(gates("MNI"))
    lv_n = chain(cell, "sg13_lv_nmos", x_lv, frame.LV_NMOS_BAND[1], gates("MNI"), top=True)
    lv_p = chain(cell, "sg13_lv_pmos", x_lv, frame.LV_PMOS_BAND[0], gates("MPI"))
    gate = lv_n.gates[0]
    draw(cell, "GatPoly", gate.x - gate.length / 2, lv_n.y2, gate.x + gate.length / 2, lv_p.y1)
    poly_bar(cell, [gate], LV_PAD, x_a)
    vline(cell, x_ab, lv_n.y1, lv_p.y2)
    to_supply(cell, lv_p.columns[0], frame.VDDL_RAIL[0])
    via_pad(cell, x_a, LV_PAD)
    lv_middle = (lv_n.y1 + lv_n.y2) / 2
    via1(cell, x_ab, lv_middle, metal1_horizontal=False)
    frame.signal_pin(cell, "A", a_track, a_bar - VIA_REACH, LV_PAD + VIA_REACH, text_y=a_bar + 0.6)
    vline(cell, x_ab, ab_bar, lv_middle, name="Metal2", width=rule("Mn_a"))

    # Input inverter source to VSS over Metal2
    x_vss = lv_n.columns[0].x
    via1(cell, x_vss, lv_middle, metal1_horizontal=False)
    via1(cell, x_vss, 0.0)
    vline(cell, x_vss, 0.0, lv_middle, name="Metal2", width=rule("Mn_a"))
    return cell

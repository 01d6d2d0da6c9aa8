# DCVSL up-shifter slice

import math

from .. import frame
from ..kit import rule
from ..pcells import poly_contact, via1
from ..pcells.mos import chain, chain_length
from ..pcells.shapes import draw
from ..pcells.wires import (PAD_HALF, POLY_HALF, STRIP, VIA_REACH, drop_to_vss, hline, metal2, nearest_track, poly_bar,
                            to_supply, via_pad, vline)
from ..schematic import gates, transistors
from .inverter import LV_PAD, lv_inverter

N_TOP, P_BOTTOM = frame.HV_NMOS_BAND[1], frame.HV_PMOS_BAND[0]

# Channel between the hv rows: NB contact, N poly bar, and the X via just under the PMOS row
NB_PAD = N_TOP + rule("M1_b") + STRIP / 2
N_BAR = N_TOP + rule("Gat_c") + rule("Gat_b") + POLY_HALF
X_VIA = P_BOTTOM - PAD_HALF

PIN_TOP = 10.40

# hv NMOS keep half of Act.b inside the side edges, hv PMOS their pSD margin
NMOS_SIDE = rule("Act_b") / 2
PMOS_SIDE = frame.PSD_MARGIN + rule("pSD_c")


def build(layout, name, schematic):
    # Draw a DCVSL slice whose devices and sizes come from its schematic
    devices = transistors(schematic, name)

    # Width set by the hv NMOS chain: X, VSS, NB, VSS, N, VSS columns
    n_gates = gates(devices, "MNO", "MN1", "MN2")
    width = math.ceil((2 * NMOS_SIDE + chain_length(n_gates)) / frame.SITE - 1e-6) * frame.SITE

    cell = frame.function_slice(layout, name, width)

    # hv rows: NMOS chain against the channel, PMOS pair on the left and MP2 against the right edge
    nmos = chain(cell, "sg13_hv_nmos", NMOS_SIDE, N_TOP, n_gates, top=True)
    pair = chain(cell, "sg13_hv_pmos", PMOS_SIDE, P_BOTTOM, gates(devices, "MPO", "MP1"))
    mp2_x = width - PMOS_SIDE - chain_length(gates(devices, "MP2"))
    mp2 = chain(cell, "sg13_hv_pmos", mp2_x, P_BOTTOM, gates(devices, "MP2"))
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
    x_lv = x_ab + rule("Cnt_a") / 2 + rule("Cnt_c") - chain_length(gates(devices, "MNI"))
    lv_n, _ = lv_inverter(cell, x_lv, gates(devices, "MNI"), gates(devices, "MPI"), x_a, drain=1)
    via_pad(cell, x_a, LV_PAD)
    lv_middle = (lv_n.y1 + lv_n.y2) / 2
    via1(cell, x_ab, lv_middle, metal1_horizontal=False)
    frame.signal_pin(cell, "A", a_track, a_bar - VIA_REACH, LV_PAD + VIA_REACH, text_y=a_bar + 0.6)
    metal2(cell, x_ab, ab_bar, lv_middle)

    # Input inverter source to VSS over Metal2
    drop_to_vss(cell, lv_n.columns[0].x, lv_middle)
    return cell

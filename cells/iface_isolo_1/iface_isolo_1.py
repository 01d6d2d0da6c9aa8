# Clamp-low isolation slice

from pathlib import Path

from iface_audit import frame
from iface_audit.kit import rule
from iface_audit.pcells import poly_contact, via1
from iface_audit.pcells.mos import chain, chain_length
from iface_audit.pcells.shapes import draw
from iface_audit.pcells.wires import PAD_HALF, STRIP, VIA_REACH, hline, poly_bar, to_supply, via_pad, vline
from iface_audit.schematic import gates, transistors

NAME = "iface_isolo_1"
SCHEMATIC = Path(__file__).with_name(f"{NAME}.spice")
SITES = 10

# Metal2 tracks: ISO and A enter at the bottom, X leaves at the top
ISO_TRACK, A_TRACK, X_TRACK = 2, 5, 9
PIN_BOTTOM = 1.00
PIN_TOP = 10.40

# Both rows share their left edge and their right edge, so the gates of each input line up across the channel
SIDE = frame.PSD_MARGIN + rule("pSD_c")
N_TOP, P_BOTTOM = frame.HV_NMOS_BAND[1], frame.HV_PMOS_BAND[0]

# Channel rows: input contacts low, the ISOB and N straps high
# An input contact's Metal1 reaches further in y than its via pad, by the contact's end cap.
INPUT_REACH = max(PAD_HALF, rule("Cnt_a") / 2 + rule("M1_c1"))
LOW = N_TOP + rule("M1_b") + INPUT_REACH
HIGH = LOW + INPUT_REACH + rule("M1_b") + STRIP / 2


def build(layout):
    devices = transistors(SCHEMATIC, NAME)

    width = SITES * frame.SITE
    cell = frame.function_slice(layout, NAME, width)

    # hv rows: enable inverter and NAND on the left, output inverter against the right edge
    # NMOS columns ISOB, VSS, M, N and VSS, X; PMOS columns ISOB, VDDH, N, VDDH and VDDH, X
    n_logic = chain(cell, "sg13_hv_nmos", SIDE, N_TOP, gates(devices, "MNE", "MNB", "MNA"), top=True)
    p_logic = chain(cell, "sg13_hv_pmos", SIDE, P_BOTTOM, gates(devices, "MPE", "MPB", "MPA"))
    n_out_x = width - SIDE - chain_length(gates(devices, "MNO"))
    p_out_x = width - SIDE - chain_length(gates(devices, "MPO"))
    n_out = chain(cell, "sg13_hv_nmos", n_out_x, N_TOP, gates(devices, "MNO"), top=True)
    p_out = chain(cell, "sg13_hv_pmos", p_out_x, P_BOTTOM, gates(devices, "MPO"))
    n_isob, n_vss, _, n_n = n_logic.columns
    p_isob, p_vddh, p_n, p_vddh_two = p_logic.columns
    n_vss_two, n_x = n_out.columns
    p_vddh_three, p_x = p_out.columns

    # Sources to VSS and VDDH
    for column in (n_vss, n_vss_two):
        to_supply(cell, column, 0.0)
    for column in (p_vddh, p_vddh_two, p_vddh_three):
        to_supply(cell, column, frame.VDDH_TRACK[0])

    # Join each input's NMOS and PMOS gates across the channel
    for n_gate, p_gate in zip(n_logic.gates + n_out.gates, p_logic.gates + p_out.gates):
        left = min(n_gate.x - n_gate.length / 2, p_gate.x - p_gate.length / 2)
        right = max(n_gate.x + n_gate.length / 2, p_gate.x + p_gate.length / 2)
        draw(cell, "GatPoly", left, N_TOP, right, P_BOTTOM)
    iso_gate, isob_gate, a_gate = n_logic.gates
    n_gate = n_out.gates[0]

    # ISO and A: poly contacts in the low row, taken up to their Metal2 pins
    for name, gate, track in (("ISO", iso_gate, ISO_TRACK), ("A", a_gate, A_TRACK)):
        x = frame.track_x(track)
        poly_bar(cell, [gate], LOW, x)
        via_pad(cell, x, LOW)
        frame.signal_pin(cell, name, track, PIN_BOTTOM, LOW + VIA_REACH, text_y=PIN_BOTTOM + 0.6)

    # ISOB: enable inverter drains straight across the channel, strapped to the ISOB gates in the high row
    vline(cell, n_isob.x, n_isob.y2, p_isob.y1)
    poly_contact(cell, isob_gate.x, HIGH)
    hline(cell, n_isob.x, isob_gate.x, HIGH)

    # N: NAND drains joined in the high row, strapped to the output inverter's gates
    vline(cell, n_n.x, n_n.y2, HIGH)
    vline(cell, p_n.x, HIGH, p_n.y1)
    poly_contact(cell, n_gate.x, HIGH)
    hline(cell, p_n.x, n_gate.x, HIGH)

    # X: output drains across the channel, pin in the top half
    vline(cell, n_x.x, n_x.y2, p_x.y1)
    x_pin = frame.track_x(X_TRACK)
    via1(cell, x_pin, LOW, metal1_horizontal=False)
    frame.signal_pin(cell, "X", X_TRACK, LOW - VIA_REACH, PIN_TOP, text_y=PIN_TOP - 0.5)
    return cell

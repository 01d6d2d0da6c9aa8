# DCVSL up-shifter slice

import math
from pathlib import Path

from iface_audit import frame
from iface_audit.kit import rule
from iface_audit.pcells import poly_contact, sg13_hv_nmos, sg13_hv_pmos, sg13_lv_nmos, sg13_lv_pmos, via1
from iface_audit.pcells.mos import device_length
from iface_audit.pcells.shapes import draw
from iface_audit.schematic import transistors

NAME = "iface_lsup_1"
SCHEMATIC = Path(__file__).with_name(f"{NAME}.spice")

# Channel between the hv rows: gate pads next to each row, two buses between
N_TOP, P_BOTTOM = frame.HV_NMOS_BAND[1], frame.HV_PMOS_BAND[0]
N_PAD = N_TOP + 0.22
P_PAD = P_BOTTOM - 0.22
N_BUS = 3.36
P_BUS = 3.75

# Gate pad of the input inverter, midway between its two devices
LV_PAD = (frame.LV_NMOS_BAND[1] + frame.LV_PMOS_BAND[0]) / 2

STRIP = 0.16
VIA_REACH = rule("V1_a") / 2 + rule("Vn_c1")
EDGE = frame.TGO_MARGIN + rule("TGO_a")
GAP = 0.40
PIN_TOP = 10.40


def hline(cell, x1, x2, y):
    draw(cell, "Metal1", min(x1, x2) - STRIP / 2, y - STRIP / 2, max(x1, x2) + STRIP / 2, y + STRIP / 2)


def vline(cell, x, y1, y2, name="Metal1", width=STRIP):
    draw(cell, name, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def via_pad(cell, x, y):
    # Widen the Metal1 under a lone via to the minimum Metal1 area
    length = rule("M1_d") / (rule("V1_a") + 2 * rule("V1_c"))
    half = rule("V1_a") / 2 + rule("V1_c")
    draw(cell, "Metal1", x - length / 2, y - half, x + length / 2, y + half)
    via1(cell, x, y)


def gate_bar(cell, device, y_pad, to_x):
    # Join the fingers with a poly bar and contact it at to_x
    half = rule("Cnt_a") / 2 + rule("Cnt_d")
    left = min(device.gate_x[0] - device.length / 2, to_x - half)
    right = max(device.gate_x[-1] + device.length / 2, to_x + half)
    draw(cell, "GatPoly", left, y_pad - half, right, y_pad + half)
    edge = device.y2 if y_pad > device.y2 else device.y1
    for x in device.gate_x:
        draw(cell, "GatPoly", x - device.length / 2, min(edge, y_pad), x + device.length / 2, max(edge, y_pad))
    poly_contact(cell, to_x, y_pad)


def drains_to(cell, device, y_bus, reach=()):
    # Run the drain strips into the channel and join them on a bus
    columns = device.sd_x[1::2]
    edge = device.y2 if y_bus > device.y2 else device.y1
    for x in columns:
        vline(cell, x, edge, y_bus)
    points = list(columns) + list(reach)
    hline(cell, min(points), max(points), y_bus)


def sources_to(cell, device, y_supply):
    edge = device.y1 if y_supply < device.y1 else device.y2
    for x in device.sd_x[0::2]:
        vline(cell, x, edge, y_supply)


def hv_pair(cell, x, nmos, pmos):
    # Place an hv NMOS under an hv PMOS, both against the channel
    n = sg13_hv_nmos(cell, x, N_TOP - nmos.finger, nmos.finger, nmos.l, nmos.ng)
    p = sg13_hv_pmos(cell, x, P_BOTTOM, pmos.finger, pmos.l, pmos.ng)
    sources_to(cell, n, 0.0)
    sources_to(cell, p, frame.VDDH_TRACK_Y)
    return n, p


def pair_length(devices, *names):
    return max(device_length(devices[name].l, devices[name].ng) for name in names)


def check_bands(devices):
    bands = {"sg13_hv_nmos": frame.HV_NMOS_BAND, "sg13_hv_pmos": frame.HV_PMOS_BAND,
             "sg13_lv_nmos": frame.LV_NMOS_BAND, "sg13_lv_pmos": frame.LV_PMOS_BAND}
    for device in devices.values():
        low, high = bands[device.model]
        if device.finger > high - low + 1e-6:
            raise frame.FrameError(f"{device.name} finger of {device.finger} um is taller than its band")


def build(layout):
    devices = transistors(SCHEMATIC, NAME)
    check_bands(devices)

    # Columns, left to right: output inverter, NB join, MN1 and MP1, pins and pads, MN2 and MP2
    pitch = frame.PIN_PITCH
    # Keep the X via clear of the output drain strips
    x_out = max(pitch, math.floor((EDGE + pair_length(devices, "MNO", "MPO") - 0.60) / pitch) * pitch)
    x_join = EDGE + pair_length(devices, "MNO", "MPO") + GAP
    x_one = x_join + GAP
    x_a = math.ceil((x_one + pair_length(devices, "MN1", "MP1") + GAP) / pitch) * pitch
    x_hop = x_a + pitch
    x_ab = x_hop + pitch
    # Set the MP2 pad just past the AB track, clear of the MP1 pad by Gat.b
    x_pad2 = x_ab + 0.10
    x_two = x_pad2 + GAP
    width = math.ceil((x_two + pair_length(devices, "MN2", "MP2") + EDGE) / frame.SITE) * frame.SITE

    cell = frame.new_cell(layout, NAME, width)
    frame.wells(cell, width)
    frame.supplies(cell, width)
    frame.well_ports(cell, width)
    mno, mpo = hv_pair(cell, EDGE, devices["MNO"], devices["MPO"])
    mn1, mp1 = hv_pair(cell, x_one, devices["MN1"], devices["MP1"])
    mn2, mp2 = hv_pair(cell, x_two, devices["MN2"], devices["MP2"])
    frame.thick_oxide(cell, width, frame.TGO_MARGIN, frame.HV_PMOS_BAND[1] + rule("Gat_c") + rule("TGO_c"))

    # NB: drains of MN1 and MP1 to the gates of MNO, MPO and MP2
    drains_to(cell, mn1, N_BUS, reach=[x_join])
    drains_to(cell, mp1, P_BUS, reach=[x_join, x_pad2])
    gate_bar(cell, mno, N_PAD, x_join)
    gate_bar(cell, mpo, P_PAD, x_join)
    vline(cell, x_join, N_PAD, P_PAD)
    gate_bar(cell, mp2, P_PAD, x_pad2)
    vline(cell, x_pad2, P_BUS, P_PAD)

    # N: drains of MN2 and MP2 to the gate of MP1 over a Metal2 hop
    drains_to(cell, mn2, N_BUS, reach=[x_hop])
    drains_to(cell, mp2, P_BUS, reach=[mn2.sd_x[1]])
    vline(cell, mn2.sd_x[1], N_BUS, P_BUS)
    gate_bar(cell, mp1, P_PAD, x_hop)
    via1(cell, x_hop, N_BUS)
    via_pad(cell, x_hop, P_PAD)
    vline(cell, x_hop, N_BUS, P_PAD, name="Metal2", width=rule("Mn_a"))

    # X: output drains to the X pin on the nearest track
    drains_to(cell, mno, N_BUS, reach=[x_out])
    drains_to(cell, mpo, P_BUS, reach=[x_out])
    vline(cell, x_out, N_BUS, P_BUS)
    via1(cell, x_out, N_BUS)
    frame.signal_pin(cell, "X", round(x_out / pitch), N_BUS - VIA_REACH, PIN_TOP, text_y=PIN_TOP - 0.5)

    # Input inverter on VDDL, drain column on the AB track
    mni, mpi = devices["MNI"], devices["MPI"]
    x_lv = x_ab - rule("Cnt_c") - rule("Cnt_a") / 2
    n = sg13_lv_nmos(cell, x_lv, frame.LV_NMOS_BAND[1] - mni.w, mni.w, mni.l)
    p = sg13_lv_pmos(cell, x_lv, frame.LV_PMOS_BAND[0], mpi.w, mpi.l)
    gate = n.gate_x[0]
    draw(cell, "GatPoly", gate - mni.l / 2, n.y2, gate + mni.l / 2, p.y1)
    half = rule("Cnt_a") / 2 + rule("Cnt_d")
    draw(cell, "GatPoly", x_a - half, LV_PAD - half, gate + mni.l / 2, LV_PAD + half)
    poly_contact(cell, x_a, LV_PAD)
    vline(cell, x_ab, n.y2, p.y1)
    vline(cell, p.sd_x[1], p.y2, frame.VDDL_RAIL[1])

    # Input inverter source to VSS over Metal2
    x_vss = n.sd_x[1]
    via1(cell, x_vss, (n.y1 + n.y2) / 2, metal1_horizontal=False)
    via1(cell, x_vss, 0.0)
    vline(cell, x_vss, 0.0, (n.y1 + n.y2) / 2, name="Metal2", width=rule("Mn_a"))

    # A: pin from the gate pad of MN1 up to the inverter gate
    gate_bar(cell, mn1, N_PAD, x_a)
    via_pad(cell, x_a, N_PAD)
    via_pad(cell, x_a, LV_PAD)
    frame.signal_pin(cell, "A", round(x_a / pitch), N_PAD - VIA_REACH, LV_PAD + VIA_REACH, text_y=N_PAD + 0.6)

    # AB: inverter output down to the gate pad of MN2
    gate_bar(cell, mn2, N_PAD, x_ab)
    via_pad(cell, x_ab, N_PAD)
    via1(cell, x_ab, LV_PAD, metal1_horizontal=False)
    vline(cell, x_ab, N_PAD, LV_PAD, name="Metal2", width=rule("Mn_a"))
    return cell

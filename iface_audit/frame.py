# Slice frame

import klayout.db as db

from .kit import rule
from .pcells.shapes import draw, label
from .pcells.taps import ntap1, ptap1

SITE = 0.48
HEIGHT = 11.34
RAIL_WIDTH = 0.44

# Metal1 supply rails and track, as (bottom, top)
VSS_RAIL = (-RAIL_WIDTH / 2, RAIL_WIDTH / 2)
VDDL_RAIL = (HEIGHT - RAIL_WIDTH / 2, HEIGHT + RAIL_WIDTH / 2)
VDDH_TRACK_Y = 6.72
VDDH_TRACK = (VDDH_TRACK_Y - RAIL_WIDTH / 2, VDDH_TRACK_Y + RAIL_WIDTH / 2)

# NWell bands; the VDDL band straddles the top edge as the kit's rows do
VDDH_WELL = (3.80, 7.40)
VDDL_WELL = (9.20, HEIGHT + 0.39)

# Ties sit centred on their rail or track, as the kit's cells draw them
TAP_HEIGHT = 0.30

# ThickGateOx band of every slice, half of TGO.e above the VSS edge and TGO.b below the VDDH ties
TGO_MARGIN = 0.43
THICK_OXIDE_BAND = (TGO_MARGIN, 6.30)

# Activ bands of each device kind; hv gates keep TGO.c inside the band
HV_NMOS_BAND = (0.95, 2.75)
HV_PMOS_BAND = (4.42, 5.96)
LV_NMOS_BAND = (7.71, 8.89)
LV_PMOS_BAND = (9.51, 10.86)

# hv PMOS that run from VDDL sit in the VDDL band, under a ThickGateOx island of their own
# The band starts NW.c1 above the well's lower edge and ends TGO.c below the island, whose top keeps the TGO margin.
VDDL_ISLAND = (9.48, HEIGHT - 0.43)
HV_PMOS_VDDL_BAND = (9.82, 10.57)
DEVICE_BANDS = {"sg13_hv_nmos": (HV_NMOS_BAND,), "sg13_hv_pmos": (HV_PMOS_BAND, HV_PMOS_VDDL_BAND),
                "sg13_lv_nmos": (LV_NMOS_BAND,), "sg13_lv_pmos": (LV_PMOS_BAND,)}

# pSD keeps half of pSD.b inside the side edges, so that no neighbour's pSD comes nearer than pSD.b
PSD_MARGIN = 0.155

# Signal pins are Metal2 on the vertical tracks at multiples of one site
PIN_LAYER = "Metal2"
PIN_PITCH = SITE

# End slices join VDDH between rows on a full-height Metal2 strap
END_STRAP_TRACK = 5
END_STRAP_WIDTH = 0.40

SUPPLIES = {"VSS": VSS_RAIL, "VDDL": VDDL_RAIL, "VDDH": VDDH_TRACK}
WELL_PORTS = {"VNWH": VDDH_WELL, "VNWL": VDDL_WELL}
SUBSTRATE_PORT = "VSUB"


class FrameError(Exception):
    pass


def check_width(width):
    sites = width / SITE
    if width <= 0 or abs(sites - round(sites)) > 1e-6:
        raise FrameError(f"width {width} um is not a whole number of {SITE} um sites")
    return int(round(sites))


def new_cell(layout, name, width):
    # Create the cell with its placement boundary
    check_width(width)
    cell = layout.create_cell(name)
    draw(cell, "prBoundary.boundary", 0, 0, width, HEIGHT)
    return cell


def pin(cell, name, layer_name, x1, y1, x2, y2, text_x=None, text_y=None):
    # Draw a pin shape with its label, as the kit's cells carry them
    draw(cell, f"{layer_name}.pin", x1, y1, x2, y2)
    x = (x1 + x2) / 2 if text_x is None else text_x
    y = (y1 + y2) / 2 if text_y is None else text_y
    text_layer = f"{layer_name}.pin" if layer_name == "NWell" else f"{layer_name}.text"
    label(cell, text_layer, name, x, y)


def supplies(cell, width, vddh_from=0.0, vddh_to=None):
    # Draw both rails and the VDDH track with their pins
    vddh_to = width if vddh_to is None else vddh_to
    for name, (bottom, top) in SUPPLIES.items():
        x1, x2 = (vddh_from, vddh_to) if name == "VDDH" else (0.0, width)
        draw(cell, "Metal1", x1, bottom, x2, top)
        pin(cell, name, "Metal1", x1, bottom, x2, top)


def wells(cell, width, vddh_from=0.0, vddh_to=None):
    vddh_to = width if vddh_to is None else vddh_to
    draw(cell, "NWell", vddh_from, VDDH_WELL[0], vddh_to, VDDH_WELL[1])
    draw(cell, "NWell", 0.0, VDDL_WELL[0], width, VDDL_WELL[1])


def well_ports(cell, width):
    # Label both wells and the substrate of a slice without ties
    x = width / 2
    for name, (bottom, top) in WELL_PORTS.items():
        y = (max(bottom, 0) + min(top, HEIGHT)) / 2
        pin(cell, name, "NWell", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    label(cell, "Substrate.text", SUBSTRATE_PORT, x, (VSS_RAIL[1] + HV_NMOS_BAND[0]) / 2)


def thick_oxide(cell, width, x_from=0.0):
    # Draw the ThickGateOx band from x_from to the right side edge
    draw(cell, "ThickGateOx", x_from, THICK_OXIDE_BAND[0], width, THICK_OXIDE_BAND[1])


def track_x(index):
    return index * PIN_PITCH


def end_strap_x():
    return track_x(END_STRAP_TRACK)


def end_track_from():
    # The end slice's VDDH track starts at its strap
    return end_strap_x() - END_STRAP_WIDTH / 2


def function_slice(layout, name, width):
    # Create a slice without ties, with both wells, the ThickGateOx band, the supplies and the well ports
    cell = new_cell(layout, name, width)
    wells(cell, width)
    thick_oxide(cell, width)
    supplies(cell, width)
    well_ports(cell, width)
    return cell


def signal_pin(cell, name, index, y1, y2, text_y=None):
    # Draw a Metal2 pin on a vertical track
    half = rule("Mn_a") / 2
    x = track_x(index)
    draw(cell, PIN_LAYER, x - half, y1, x + half, y2)
    pin(cell, name, PIN_LAYER, x - half, y1, x + half, y2, text_y=text_y)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def fill(layout, name, sites):
    # Carry both rails, the VDDH track, both well bands and the ThickGateOx band, and nothing else
    width = sites * SITE
    cell = new_cell(layout, name, width)
    wells(cell, width)
    thick_oxide(cell, width)
    supplies(cell, width)
    return cell


def rail_taps(cell, x1, x2):
    # Tie the substrate under VSS and the VDDL well under its rail
    # Contacts sit at site centres, so that rows sharing a rail at any site offset or flip put them on each other.
    half = TAP_HEIGHT / 2
    ptap1(cell, x1, -half, x2, half, SITE)
    ntap1(cell, x1, HEIGHT - half, x2, HEIGHT + half, SITE)


def vddh_tap(cell, x1, x2):
    # Contacts at the least pitch; this tie is inside the cell and meets no other row
    half = TAP_HEIGHT / 2
    ntap1(cell, x1, VDDH_TRACK_Y - half, x2, VDDH_TRACK_Y + half, rule("Cnt_a") + rule("Cnt_b"))

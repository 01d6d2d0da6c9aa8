# Row end slice

from iface_audit import frame
from iface_audit.kit import rule
from iface_audit.pcells import via1
from iface_audit.pcells.shapes import draw

WIDTH = 6 * frame.SITE
TIE_INSET = 0.24


def build(layout):
    # Close the VDDH well one NW.b1 and the ThickGateOx band half of TGO.e from the outer edge at x = 0
    well_edge = rule("NW_b1")
    strap_x = frame.end_strap_x()
    cell = frame.new_cell(layout, "iface_end", WIDTH)
    frame.wells(cell, WIDTH, vddh_from=well_edge)
    frame.thick_oxide(cell, WIDTH, x_from=frame.TGO_MARGIN)
    frame.supplies(cell, WIDTH, vddh_from=frame.end_track_from())

    # Tie all three
    frame.rail_taps(cell, TIE_INSET, WIDTH - TIE_INSET)
    frame.vddh_tap(cell, well_edge + rule("NW_e"), WIDTH - TIE_INSET)

    # Join VDDH to the full-height strap
    half = frame.END_STRAP_WIDTH / 2
    draw(cell, "Metal2", strap_x - half, 0.0, strap_x + half, frame.HEIGHT)
    frame.pin(cell, "VDDH", "Metal2", strap_x - half, 0.0, strap_x + half, frame.HEIGHT)
    offset = (rule("V1_a") + rule("V1_b")) / 2
    for y in (frame.VDDH_TRACK_Y - offset, frame.VDDH_TRACK_Y + offset):
        via1(cell, strap_x, y)
    return cell

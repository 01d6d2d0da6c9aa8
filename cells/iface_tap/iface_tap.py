# Tap slice

from iface_audit import frame

WIDTH = 3 * frame.SITE
TIE_INSET = 0.24


def build(layout):
    cell = frame.new_cell(layout, "iface_tap", WIDTH)
    frame.wells(cell, WIDTH)
    frame.thick_oxide(cell, WIDTH)
    frame.supplies(cell, WIDTH)

    # Tie all three under their metal
    frame.rail_taps(cell, TIE_INSET, WIDTH - TIE_INSET)
    frame.vddh_tap(cell, TIE_INSET, WIDTH - TIE_INSET)
    return cell

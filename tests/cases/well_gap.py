# Well gap cases

import writer
from iface_audit import frame
from iface_audit.kit import rule
from iface_audit.pcells import sg13_hv_pmos, sg13_lv_pmos, via1
from iface_audit.pcells.shapes import draw

WIDTH = 10 * frame.SITE
GAP = 1.0


def _wells(cell, gap):
    # Draw the VDDH band and a VDDL band that starts one gap above it
    top = frame.VDDH_WELL[1]
    draw(cell, "NWell", 0, frame.VDDH_WELL[0], WIDTH, top)
    draw(cell, "NWell", 0, top + gap, WIDTH, frame.VDDL_WELL[1])
    frame.supplies(cell, WIDTH)
    frame.rail_taps(cell, 0.24, 1.44)
    frame.vddh_tap(cell, 0.24, 1.44)


def ties_only(layout, gap=GAP):
    # Both bands tied to their own supply, nothing else
    cell = frame.new_cell(layout, "well_gap_ties", WIDTH)
    _wells(cell, gap)
    return cell


def joined(layout, gap=GAP):
    # The same bands with a PMOS in each whose drains meet on Metal2
    cell = frame.new_cell(layout, "well_gap_joined", WIDTH)
    _wells(cell, gap)
    high = sg13_hv_pmos(cell, 2.4, frame.HV_PMOS_BAND[0], 1.0, rule("Gat_a4"))
    frame.thick_oxide(cell, WIDTH)
    shift = rule("Gat_a4") - rule("Gat_a2")
    low = sg13_lv_pmos(cell, 2.4 + shift, frame.LV_PMOS_BAND[1] - 1.0, 1.0, rule("Gat_a2"))

    # Join the sources to their supplies
    draw(cell, "Metal1", high.columns[0].x - 0.08, high.y2, high.columns[0].x + 0.08, frame.VDDH_TRACK[0])
    draw(cell, "Metal1", low.columns[0].x - 0.08, low.y2, low.columns[0].x + 0.08, frame.VDDL_RAIL[0])

    # Join the drains on Metal2
    x = high.columns[1].x
    via1(cell, x, high.y1 + 0.3, metal1_horizontal=False)
    via1(cell, low.columns[1].x, low.y1 + 0.3, metal1_horizontal=False)
    draw(cell, "Metal2", x - 0.1, high.y1 + 0.2, x + 0.1, low.y1 + 0.4)
    return cell


if __name__ == "__main__":
    writer.main("Write the well gap cases", [ties_only, joined])

# Shared-diffusion chain cases

import writer
from iface_audit import frame
from iface_audit.kit import rule
from iface_audit.pcells.mos import chain

WIDTH = 12 * frame.SITE

# Gates as (length, width): narrow to wide to narrower, and the same reversed
STEPS = [(0.45, 0.45), (0.45, 1.5), (0.45, 1.5), (0.45, 1.25), (0.45, 1.25)]
CASES = {"chain_rising": STEPS, "chain_falling": STEPS[::-1]}


def stepped(layout, name):
    # Draw one hv NMOS chain against the top of its band, with its ThickGateOx band and ties
    cell = frame.new_cell(layout, name, WIDTH)
    frame.wells(cell, WIDTH)
    frame.thick_oxide(cell, WIDTH)
    frame.supplies(cell, WIDTH)
    frame.rail_taps(cell, 0.24, WIDTH - 0.24)
    frame.vddh_tap(cell, 0.24, WIDTH - 0.24)
    chain(cell, "sg13_hv_nmos", rule("Act_b"), frame.HV_NMOS_BAND[1], CASES[name], top=True)
    return cell


def rising(layout):
    return stepped(layout, "chain_rising")


def falling(layout):
    return stepped(layout, "chain_falling")


if __name__ == "__main__":
    writer.main("Write the shared-diffusion chain cases", [rising, falling])

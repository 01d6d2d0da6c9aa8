# Shared-diffusion chain cases

import argparse
from pathlib import Path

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


def main():
    parser = argparse.ArgumentParser(description="Write the shared-diffusion chain cases")
    parser.add_argument("out")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in CASES:
        layout = frame.new_layout()
        stepped(layout, name)
        layout.write(str(out / f"{name}.gds"))
        print(f"wrote {out / name}.gds")


if __name__ == "__main__":
    main()

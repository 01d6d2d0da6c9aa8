# Case writer

import argparse
from pathlib import Path

from iface_audit import frame


def main(description, makers, argv=None):
    # Write each case's layout as a GDS named after its cell
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("out")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for make in makers:
        layout = frame.new_layout()
        cell = make(layout)
        layout.write(str(out / f"{cell.name}.gds"))
        print(f"wrote {out / cell.name}.gds")

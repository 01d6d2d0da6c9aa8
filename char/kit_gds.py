# Kit level shifter layout

import argparse
import sys
from pathlib import Path

import klayout.db as db

from iface_audit.kit import kit_root, layer

CELL = "sg13g2_LevelUp"
# Ports in the order of the kit's .subckt line, each with the metal its label lies on
PORTS = {"vdd": "Metal1", "iovdd": "Metal1", "vss": "Metal1", "i": "Metal2", "o": "Metal2"}


class KitGdsError(Exception):
    pass


def kit_gds():
    return kit_root() / "libs.ref" / "sg13g2_io" / "gds" / "sg13g2_io.gds"


def check_labels(layout, cell):
    # Find each port's label
    for port, metal in PORTS.items():
        texts = [shape.text for shape in cell.shapes(layout.layer(*layer(f"{metal}.text"))).each()
                 if shape.is_text() and shape.text_string == port]
        if not texts:
            raise KitGdsError(f"{CELL} has no {metal} label {port} in its top cell")

        # Check it lies on its metal
        drawn = db.Region(cell.shapes(layout.layer(*layer(f"{metal}.drawing"))))
        for text in texts:
            point = text.trans.disp
            if drawn.interacting(db.Region(db.Box(point, point).enlarged(1))).is_empty():
                raise KitGdsError(f"{CELL}: label {port} at {point.to_dtype(layout.dbu)} is off {metal}")
        print(f"{CELL}: label {port} lies on {metal}")


def copy_cell(source, out):
    # Read the kit's I/O library
    if not source.is_file():
        raise KitGdsError(f"kit I/O GDS missing: {source}")
    print(f"reading {source}")
    library = db.Layout()
    library.read(str(source))
    if not library.has_cell(CELL):
        raise KitGdsError(f"{source} has no cell {CELL}")

    # Copy the cell alone
    layout = db.Layout()
    layout.dbu = library.dbu
    cell = layout.create_cell(CELL)
    cell.copy_tree(library.cell(CELL))
    check_labels(layout, cell)

    # Write it as the only top cell
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{CELL}.gds"
    layout.write(str(path))
    return path, cell.dbbox()


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Write the kit's {CELL} as a layout of its own")
    parser.add_argument("out", help="output folder, such as build/kit")
    args = parser.parse_args(argv)
    try:
        path, box = copy_cell(kit_gds(), Path(args.out))
    except KitGdsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}: {CELL}, {box.width():.3f} x {box.height():.3f} um, {box.area():.2f} um2 over all layers")
    return 0


if __name__ == "__main__":
    sys.exit(main())

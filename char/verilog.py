# Verilog models with delays from Liberty

import argparse
import re
import sys
from pathlib import Path

from iface_audit.cells import ROOT, CellError, names_in

from . import bench, libread
from .liberty import LibertyError, block_cells, describe, library_cells

SOURCE = "lib/iface_typ_1p20V_3p30V_25C.lib"


class VerilogError(Exception):
    pass


def expression(function):
    # Liberty's ! & | ^ as Verilog's ~ & | ^
    return re.sub(r"!", "~", function)


def reference(library, cell, pin, related):
    # Rise and fall delays of one arc at the reference point, in ns
    group = library.one("cell", cell).one("pin", pin)
    timings = [t for t in group.all("timing") if t.attributes.get("related_pin") == related]
    if len(timings) != 1:
        raise VerilogError(f"{cell}: {len(timings)} timing groups from {related} to {pin}")
    slew, load_pf = bench.REFERENCE_SLEW_NS, bench.REFERENCE_LOAD_PF
    delays = []
    for key in ("cell_rise", "cell_fall"):
        slews, loads, rows = libread.table(timings[0].one(key), library)
        if not any(abs(s - slew) < 1e-9 for s in slews) or not any(abs(c - load_pf) < 1e-9 for c in loads):
            raise VerilogError(f"{cell}: the reference point ({slew:g} ns, {load_pf:g} pF) is not on the {key} grid")
        i = min(range(len(slews)), key=lambda k: abs(slews[k] - slew))
        j = min(range(len(loads)), key=lambda k: abs(loads[k] - load_pf))
        delays.append(rows[i][j])
    return delays


def title(name):
    # The title of the cell's schematic, such as '* iface_lsup_1 DCVSL up-shifter', or of the block's
    path = ROOT / "cells" / name / f"{name}.spice"
    if not path.is_file() and (ROOT / "cells" / name / f"{name}.toml").is_file():
        path = ROOT / "build" / "bus" / f"{name}.spice"
    first = path.read_text().split("\n", 1)[0] if path.is_file() else ""
    words = first.lstrip("* ").split(None, 1)
    if len(words) != 2 or words[0] != name:
        raise VerilogError(f"{path} has no title line '* {name} TITLE'")
    return words[1].strip()


def model(name, library, source):
    cell, _ = describe(name)
    outputs, inputs = list(cell.outputs), list(cell.inputs)
    lines = [f"// {title(name)}",
             f"// Written by char/verilog.py from {source}, typical corner, at a 50 ps input edge into 10 fF",
             "`timescale 1ns/1ps", "`celldefine", f"module {name} ({', '.join(outputs + inputs)});", ""]
    lines += [f"\toutput {pin};" for pin in outputs] + [f"\tinput {pin};" for pin in inputs]
    lines += ["", "\t// Function", ""]
    for pin in outputs:
        function = cell.function[pin]
        used = names_in(function)
        if function.strip() == used[0] and len(used) == 1:
            lines.append(f"\tbuf ({pin}, {used[0]});")
        elif re.fullmatch(r"\s*!\s*(\w+)\s*", function):
            lines.append(f"\tnot ({pin}, {used[0]});")
        else:
            lines.append(f"\tassign {pin} = {expression(function)};")
    lines += ["", "\t// Timing", "", "\tspecify"]
    for pin, related in sorted({(arc.pin, arc.related) for arc in cell.arcs()}):
        rise, fall = reference(library, name, pin, related)
        lines.append(f"\t\t({related} => {pin}) = ({rise:.3f}, {fall:.3f});")
    lines += ["\tendspecify", "", "endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write each logic cell's Verilog model with delays from Liberty")
    parser.add_argument("--lib", default=SOURCE)
    parser.add_argument("--out", type=Path, default=ROOT / "cells", help="folder of the cells' folders")
    args = parser.parse_args(argv)
    try:
        library = libread.read(ROOT / args.lib)
        for name in library_cells() + block_cells():
            if not describe(name)[0].logic:
                continue
            path = args.out / name / f"{name}.v"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(model(name, library, args.lib))
            print(f"verilog: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    except (VerilogError, LibertyError, CellError, libread.LibertyReadError, OSError) as error:
        print(f"verilog: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

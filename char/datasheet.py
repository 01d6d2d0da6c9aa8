# Datasheet figures at the reference point

import argparse
import json
import multiprocessing
import os
import shutil
import sys
import time
from pathlib import Path

import klayout.db as db

from iface_audit.kit import kit_root

from . import bench, libread, lowest, spice, verilog
from .cells import ROOT, CellError, corner_named, corners, load
from .liberty import LibertyError, lef_area
from .measure import MeasureError
from .simulate import OUT, CharError, edge_figures, leakage_task

CELLS = ("iface_lsup_1", "sg13g2_buf_1", "sg13g2_LevelUp")
TYPICAL = "typ_1p20V_3p30V_25C"
LOWEST_CORNERS = ("typ_1p20V_3p30V_25C", "cross_1p08V_3p60V_m40C")
REFERENCE = ("reference.txt", (bench.REFERENCE_SLEW_NS, bench.REFERENCE_LOAD_PF))


def area(name):
    # Area from the library's LEF, the kit's LEF, or the box over every layer of a kit cell with no outline
    sources = [ROOT / "lef" / f"{name}.lef", kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"]
    for path in sources:
        found = lef_area(path, name) if path.is_file() else None
        if found is not None:
            return found, "LEF SIZE"
    gds = ROOT / "build" / "kit" / f"{name}.gds"
    if not gds.is_file():
        raise CharError(f"no LEF or layout of {name}; run python -m char.kit_gds build/kit")
    layout = db.Layout()
    layout.read(str(gds))
    return layout.top_cell().dbbox().area(), "box over every layer"


def reference_task(task):
    # Delays and energy from each supply at the reference point
    cell, corner, folder = task
    arc = lowest.shifter_arc(cell) if cell.shifter else cell.arcs()[0]
    deck, used = bench.table_deck(cell, corner, arc, spice.header(corner), cell.netlist, [REFERENCE])
    spice.run(folder, deck)
    waves = spice.read_table(Path(folder) / REFERENCE[0])
    half = bench.settle_time(bench.REFERENCE_RAMP, bench.REFERENCE_LOAD)
    figures = edge_figures(cell, corner, arc, waves, used, half)
    shutil.rmtree(folder)
    return {"kind": "reference", "cell": cell.name, "figures": figures}


def lowest_task(task):
    cell, corner, folder = task
    level, trials, below = lowest.lowest(cell, corner, spice.header(corner), cell.netlist, folder)
    return {"kind": "lowest", "cell": cell.name, "corner": corner["name"], "volts": level, "below": below,
            "trials": len(trials), "text": lowest.report(cell, corner, level, below)}


def run(task):
    kind, *rest = task
    try:
        if kind == "reference":
            return reference_task(rest)
        if kind == "leakage":
            return leakage_task(rest)
        return lowest_task(rest)
    except (spice.SpiceError, MeasureError, CharError, CellError, LibertyError) as error:
        return {"kind": "error", "error": str(error)}


def datasheet(out, jobs):
    typical = corner_named(TYPICAL)
    folder = out / "runs" / "datasheet"
    cells = [load(name) for name in CELLS]
    tasks = []
    for cell in cells:
        tasks.append(("reference", cell, typical, folder / cell.name / "reference"))
        tasks.append(("leakage", cell, typical, folder / cell.name / "leakage"))
        if cell.shifter:
            for name in LOWEST_CORNERS:
                tasks.append(("lowest", cell, corner_named(name), folder / cell.name / f"lowest_{name}"))
    print(f"datasheet: {len(tasks)} runs of {', '.join(CELLS)} on {jobs} workers", flush=True)
    began = time.monotonic()
    with multiprocessing.Pool(jobs) as pool:
        results = list(pool.imap_unordered(run, tasks))
    failed = [result["error"] for result in results if result["kind"] == "error"]
    if failed:
        raise CharError(failed[0])

    # Gather each cell's figures
    sheet = {"corner": typical, "ramp": bench.REFERENCE_RAMP, "load": bench.REFERENCE_LOAD,
             "window": lowest.WINDOW, "band": lowest.BAND, "cells": {}}
    for cell in cells:
        mine = [result for result in results if result["cell"] == cell.name]
        reference = [r for r in mine if r["kind"] == "reference"][0]["figures"]
        leakage = [r for r in mine if r["kind"] == "leakage"][0]["states"]
        square, source = area(cell.name)
        sheet["cells"][cell.name] = {
            "tplh": reference["rise"]["delay"], "tphl": reference["fall"]["delay"],
            "energy": {edge: reference[edge]["energy"] for edge in ("rise", "fall")},
            "leakage": leakage, "area": square, "area_from": source,
            "lowest": {r["corner"]: {"volts": r["volts"], "below": r["below"], "trials": r["trials"]}
                       for r in mine if r["kind"] == "lowest"}}
        for r in mine:
            if r["kind"] == "lowest":
                print(f"datasheet: {r['text']}")
    path = out / "datasheet.json"
    path.write_text(json.dumps(sheet, indent=1) + "\n")
    seconds = time.monotonic() - began
    print(f"datasheet: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    print(f"datasheet: {len(tasks)} runs, {seconds:.1f} s wall on {jobs} workers")
    return sheet


def rows(sheet):
    # Rows of the guide's table: a label and one figure a cell, blank where it does not apply
    cells = list(sheet["cells"].values())

    def each(pick, form):
        found = []
        for figures in cells:
            value = pick(figures)
            found.append("" if value is None else form.format(value))
        return found

    def energy(edge, supply):
        return each(lambda f: f["energy"][edge][supply] * 1e15 if supply in f["energy"][edge] else None, "{:.1f}")

    def leakage(level, supply):
        return each(lambda f: next((state["power"][supply] * 1e12 for state in f["leakage"]
                                    if set(state["state"].values()) == {level} and supply in state["power"]), None),
                    "{:.1f}")

    lines = [("tplh (ps)", each(lambda f: f["tplh"] * 1e12, "{:.0f}")),
             ("tphl (ps)", each(lambda f: f["tphl"] * 1e12, "{:.0f}"))]
    for edge, label in (("rise", "X rise"), ("fall", "X fall")):
        for supply in ("VDDL", "VDDH"):
            lines.append((f"{label}, energy from {supply} (fJ)", energy(edge, supply)))
    for level, label in ((0, "A low"), (1, "A high")):
        for supply in ("VDDL", "VDDH"):
            lines.append((f"{label}, leakage from {supply} (pW)", leakage(level, supply)))
    lines.append(("Area (um2)", each(lambda f: f["area"], "{:.2f}")))
    for corner in LOWEST_CORNERS:
        lines.append((f"Lowest VDDL, {corner} (V)",
                      each(lambda f: f["lowest"][corner]["volts"] if corner in f["lowest"] else None, "{:.2f}")))
    return lines


def rst(header, body):
    # A simple reStructuredText table
    widths = [max(len(line[k]) for line in [header, *body]) for k in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    text = [rule, " ".join(word.ljust(width) for word, width in zip(header, widths)).rstrip(), rule]
    text += [" ".join(word.ljust(width) for word, width in zip(line, widths)).rstrip() for line in body]
    return "\n".join(text + [rule]) + "\n"


def corner_rows(folder=ROOT / "lib", name="iface_lsup_1"):
    # Figures of one cell at the reference point, from each corner's committed Liberty
    lines = []
    for corner in corners():
        library = libread.read(Path(folder) / f"iface_{corner['name']}.lib")
        cell = library.one("cell", name)
        rise, fall = verilog.reference(library, name, "X", "A")
        pin = cell.one("pin", "A")
        lines.append([corner["name"], f"{rise * 1000:.0f}", f"{fall * 1000:.0f}",
                      f"{float(pin.attributes['capacitance']) * 1000:.2f}",
                      f"{float(cell.attributes['cell_leakage_power']):.1f}"])
    return lines


def table(sheet):
    # The reference figures of the guide
    return rst(["Figure", *sheet["cells"]], [[label, *values] for label, values in rows(sheet)])


def corner_table(folder=ROOT / "lib", name="iface_lsup_1"):
    # The up-shifter at each corner, from Liberty
    return rst(["Corner", "tplh (ps)", "tphl (ps)", "A (fF)", "Leakage (pW)"], corner_rows(folder, name))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet figures of the up-shifter beside the kit's cells")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--tables", action="store_true", help="print the guide's tables from the last run, running nothing")
    args = parser.parse_args(argv)
    try:
        if args.tables:
            path = args.out / "datasheet.json"
            if not path.is_file():
                raise CharError(f"no {path}; run make datasheet")
            sheet = json.loads(path.read_text())
        else:
            args.out.mkdir(parents=True, exist_ok=True)
            sheet = datasheet(args.out, args.jobs)
        print(table(sheet), end="")
        print(corner_table(), end="")
    except (CharError, CellError, MeasureError, LibertyError, spice.SpiceError, libread.LibertyReadError, verilog.VerilogError,
            json.JSONDecodeError, OSError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Simulate step

import argparse
import json
import math
import multiprocessing
import os
import shutil
import sys
import time
from pathlib import Path

from iface_audit.cells import ROOT, CellError, evaluate, load

from . import bench, spice
from .corners import corners, volts
from .measure import FALL, RISE, MeasureError, charge, delay, settled, transition

OUT = ROOT / "build" / "char"

# An output is settled within this share of its swing at the end of each edge's window
SETTLED = 0.01

# Close each window this long before the next edge, which ngspice may place a rounding off its time
GUARD = 10e-12

# An output that no arc moves stays within this share of its swing of its level
HIDDEN_SWING = 0.1


class CharError(Exception):
    pass


def points():
    # Name each table point by its slew and load index
    return [(f"point_{i}_{j}.txt", (slew, load)) for i, slew in enumerate(bench.SLEWS)
            for j, load in enumerate(bench.LOADS)]


def edge_figures(cell, corner, arc, waves, used, half):
    # Delay, transition, energy from each supply and input charge for the input's rise and its fall
    time = waves["time"]
    related, pin = arc.related.lower(), arc.pin.lower()
    swing_in = volts(cell.inputs[arc.related], corner)
    swing_out = volts(cell.outputs[arc.pin], corner)
    figures = {}
    for input_sense, start in ((RISE, bench.START), (FALL, bench.START + half)):
        stop = start + half - GUARD
        output_sense = input_sense if arc.sense == "positive_unate" else (FALL if input_sense == RISE else RISE)
        taken, _ = delay(time, waves[f"v({related})"], waves[f"v({pin})"], swing_in / 2, swing_out / 2,
                         input_sense, output_sense, start, stop)
        slew = transition(time, waves[f"v({pin})"], 0.0, swing_out, output_sense, start, stop)
        final = swing_out if output_sense == RISE else 0.0
        if not settled(time, waves[f"v({pin})"], final, SETTLED * swing_out, stop):
            raise MeasureError(f"{arc.pin} has not settled {stop - start:.3g} s after the {input_sense} of {arc.related}")
        energy = {supply: -volts(supply, corner) * charge(time, waves[f"i(v{supply.lower()})"], start, stop)
                  for supply in used if supply != "VSS"}
        drawn = -charge(time, waves[f"i(v{related})"], start, stop)
        figures[output_sense] = {"delay": taken, "transition": slew, "energy": energy,
                                 "input_charge": abs(drawn), "input_sense": input_sense}
    return figures


def table_task(task):
    # Sweep one arc's table in one ngspice process and measure every point
    cell, corner, arc, folder = task
    header = spice.header(corner)
    deck, used = bench.table_deck(cell, corner, arc, header, cell.netlist, points())
    spice.run(folder, deck)
    tables = {key: [[None] * len(bench.LOADS) for _ in bench.SLEWS] for key in
              ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    energy = {edge: {supply: [[None] * len(bench.LOADS) for _ in bench.SLEWS] for supply in used if supply != "VSS"}
              for edge in (RISE, FALL)}
    capacitance = {}
    for i, slew in enumerate(bench.SLEWS):
        for j, load in enumerate(bench.LOADS):
            waves = spice.read_table(Path(folder) / f"point_{i}_{j}.txt")
            ramp = bench.ramp_of(slew * 1e-9)
            half = bench.settle_time(ramp, load * 1e-12)
            try:
                figures = edge_figures(cell, corner, arc, waves, used, half)
            except MeasureError as error:
                raise CharError(f"{cell.name} {arc.related} to {arc.pin} at {corner['name']}, slew {slew} ns, "
                                f"load {load} pF: {error}") from None
            for edge, found in figures.items():
                tables[f"cell_{edge}"][i][j] = found["delay"]
                tables[f"{edge}_transition"][i][j] = found["transition"]
                for supply, joules in found["energy"].items():
                    energy[edge][supply][i][j] = joules

            # Take pin capacitance at the reference slew and the lightest load
            if math.isclose(slew, bench.REFERENCE_SLEW_NS) and j == 0:
                swing = volts(cell.inputs[arc.related], corner)
                for found in figures.values():
                    capacitance[found["input_sense"]] = found["input_charge"] / swing
    shutil.rmtree(folder)
    return {"kind": "table", "cell": cell.name, "corner": corner["name"], "pin": arc.pin, "related": arc.related,
            "sense": arc.sense, "when": arc.when, "tables": tables, "energy": energy, "capacitance": capacitance}


def hidden_task(task):
    # Energy of an input's edges in a state where no output moves, over the slews at the lightest load
    cell, corner, arc, folder = task
    header = spice.header(corner)
    names = [(f"hidden_{i}.txt", (slew, bench.LOADS[0])) for i, slew in enumerate(bench.SLEWS)]
    deck, used = bench.table_deck(cell, corner, arc, header, cell.netlist, names)
    spice.run(folder, deck)
    energy = {edge: {supply: [None] * len(bench.SLEWS) for supply in used if supply != "VSS"} for edge in (RISE, FALL)}
    held = {pin: evaluate(cell.function[pin], dict(arc.side) | {arc.related: 0}) for pin in cell.outputs}
    for i, (name, (slew, load)) in enumerate(names):
        waves = spice.read_table(Path(folder) / name)
        time_axis = waves["time"]
        half = bench.settle_time(bench.ramp_of(slew * 1e-9), load * 1e-12)
        for edge, start in ((RISE, bench.START), (FALL, bench.START + half)):
            stop = start + half - GUARD
            for pin, level in held.items():
                swing = volts(cell.outputs[pin], corner)
                values = waves[f"v({pin.lower()})"]
                inside = [value for t, value in zip(time_axis, values) if start <= t <= stop]
                if not inside or max(abs(value - level * swing) for value in inside) > HIDDEN_SWING * swing:
                    raise CharError(f"{cell.name}: {pin} moves on the {edge} of {arc.related} when {arc.when} "
                                    f"at {corner['name']}, slew {slew} ns")
            for supply in energy[edge]:
                energy[edge][supply][i] = -volts(supply, corner) * charge(time_axis, waves[f"i(v{supply.lower()})"],
                                                                          start, stop)
    shutil.rmtree(folder)
    return {"kind": "hidden", "cell": cell.name, "corner": corner["name"], "pin": arc.related, "when": arc.when,
            "energy": energy}


def leakage_task(task):
    cell, corner, folder = task
    return {"kind": "leakage", "cell": cell.name, "corner": corner["name"],
            "states": leakage_run(cell, corner, folder, cell.states())}


def leakage_run(cell, corner, folder, states):
    # Power from each supply in each input state, at the operating point
    deck, used = bench.leakage_deck(cell, corner, spice.header(corner), cell.netlist, states)
    text = spice.run(folder, deck)
    names = bench.vectors(cell, used)[len(cell.inputs):]
    found = spice.printed(text, [name.lower() for name in names])
    for name, values in found.items():
        if len(values) != len(states):
            raise CharError(f"{cell.name} at {corner['name']}: ngspice printed {name} {len(values)} times "
                            f"for {len(states)} input states")
    results = []
    for k, state in enumerate(states):
        outputs = {pin: found[f"v({pin.lower()})"][k] for pin in cell.outputs}
        power = {supply: -volts(supply, corner) * found[f"i(v{supply.lower()})"][k] for supply in used if supply != "VSS"}
        inputs = {pin: -volts(cell.inputs[pin], corner) * level * found[f"i(v{pin.lower()})"][k]
                  for pin, level in state.items()}
        results.append({"state": state, "power": power, "inputs": inputs, "outputs": outputs})
    shutil.rmtree(folder)
    return results


def run_task(task):
    kind, *rest = task
    try:
        return {"table": table_task, "hidden": hidden_task, "leakage": leakage_task}[kind](rest)
    except (spice.SpiceError, MeasureError, CharError) as error:
        return {"kind": "error", "error": str(error)}


def check_leakage(cell, corner, states):
    # Each output must sit at its function's level in every state
    for entry in states:
        for pin, level in entry["outputs"].items():
            swing = volts(cell.outputs[pin], corner)
            wanted = swing if evaluate(cell.function[pin], entry["state"]) else 0.0
            if abs(level - wanted) > 0.1 * swing:
                raise CharError(f"{cell.name} at {corner['name']}: {pin} is at {level:.3g} V in state "
                                f"{entry['state']}, not {wanted:.3g} V")


def simulate(names, corner_list, out, jobs):
    # Run every table and leakage run in a pool, one run a worker
    cells = [load(name) for name in names]
    tasks = []
    for corner in corner_list:
        for cell in cells:
            if not cell.logic:
                continue
            for k, arc in enumerate(cell.arcs()):
                tasks.append(("table", cell, corner, arc, out / "runs" / corner["name"] / cell.name / f"arc{k}"))
            for k, arc in enumerate(cell.hidden()):
                tasks.append(("hidden", cell, corner, arc, out / "runs" / corner["name"] / cell.name / f"hidden{k}"))
            tasks.append(("leakage", cell, corner, out / "runs" / corner["name"] / cell.name / "leakage"))
    if not tasks:
        raise CharError("no cell with logic to characterise")
    print(f"simulate: {len(tasks)} runs of {', '.join(names)} at {len(corner_list)} corners on {jobs} workers", flush=True)
    began = time.monotonic()
    with multiprocessing.Pool(jobs) as pool:
        results = []
        for result in pool.imap_unordered(run_task, tasks):
            if result["kind"] == "error":
                pool.terminate()
                raise CharError(result["error"])
            print(f"simulate: {result['cell']} {result['kind']} at {result['corner']} done", flush=True)
            results.append(result)
    seconds = time.monotonic() - began

    # Gather each corner's figures into its file, keeping other cells already there
    for corner in corner_list:
        path = out / f"{corner['name']}.json"
        data = json.loads(path.read_text()) if path.is_file() else {}
        data.update({"corner": corner, "slews": [s * 1e-9 for s in bench.SLEWS], "loads": [c * 1e-12 for c in bench.LOADS]})
        data.setdefault("cells", {})
        for cell in cells:
            if not cell.logic:
                continue
            mine = [r for r in results if r["corner"] == corner["name"] and r["cell"] == cell.name]
            tables = sorted((r for r in mine if r["kind"] == "table"), key=lambda r: (r["pin"], r["related"], r["when"]))
            hidden = sorted((r for r in mine if r["kind"] == "hidden"), key=lambda r: (r["pin"], r["when"]))
            leakage = [r for r in mine if r["kind"] == "leakage"][0]["states"]
            check_leakage(cell, corner, leakage)
            data["cells"][cell.name] = {"arcs": tables, "hidden": hidden, "leakage": leakage, "runs": len(mine),
                                        "points": len(tables) * len(bench.SLEWS) * len(bench.LOADS)}
        path.write_text(json.dumps(data, indent=1) + "\n")
        print(f"simulate: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    points_run = sum(len(bench.SLEWS) * (len(bench.LOADS) if task[0] == "table" else 1)
                     for task in tasks if task[0] != "leakage")
    print(f"simulate: {len(tasks)} runs, {points_run} transient points, {seconds:.1f} s wall on {jobs} workers")
    return len(tasks), seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise cells at every corner into build/char/CORNER.json")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", help="one corner by name; default every corner of the specification")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    try:
        every = corners()
        chosen = [c for c in every if not args.corner or c["name"] in args.corner]
        missing = set(args.corner or []) - {c["name"] for c in every}
        if missing:
            raise CharError(f"no corner {', '.join(sorted(missing))} in the specification")
        args.out.mkdir(parents=True, exist_ok=True)
        simulate(args.cells, chosen, args.out, args.jobs)
    except (CharError, CellError, spice.SpiceError, OSError) as error:
        print(f"simulate: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

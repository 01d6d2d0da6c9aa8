# Block step: a bus block's figures from its slices and wiring

import argparse
import json
import math
import multiprocessing
import os
import re
import shutil
import subprocess
import sys
import time
from functools import lru_cache
from pathlib import Path

from iface_audit import assemble
from iface_audit.cells import ROOT, CellError, subckt_ports
from iface_audit.schematic import SchematicError, subckt_lines

from . import liberty, libread, spice
from .corners import corners
from .measure import FALL, RISE
from .simulate import CharError, check_leakage, leakage_run

OUT = ROOT / "build" / "char"
EXTRACTED = ROOT / "build" / "extracted"
BUS = ROOT / "build" / "bus"
DESCRIPTION = ROOT / "cells" / "iface_bus8" / "iface_bus8.toml"

# OpenSTA has no time-out of its own; a run is stopped past this many seconds of one core
CPU_SECONDS = 300

# OpenSTA's timing model gives the delays; its transitions are one output driver's whatever the arc, so they are not read
KEYS = ("cell_rise", "cell_fall")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}

# A wire's capacitance is the block's net less its slices' pins; a difference this far under zero is no rounding
WIRE_TOLERANCE = 0.05e-15


class BlockError(Exception):
    pass


def farads(word, where):
    match = re.fullmatch(r"([-+0-9.]+(?:e[-+]?[0-9]+)?)([fpnua]?)f?", word.strip().lower())
    if not match:
        raise BlockError(f"{where}: cannot read the capacitance '{word}'")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def net_caps(path, subckt):
    # Sum every capacitor on each net of one subcircuit, by lower-case net name
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"no extracted netlist {path}; run make extract")
    found = {}
    try:
        for number, words in subckt_lines(path, subckt):
            if not words[0].lower().startswith("c"):
                continue
            if len(words) < 4:
                raise BlockError(f"{path}:{number}: a capacitor needs two nodes and a value")
            value = farads(words[3], f"{path}:{number}")
            for net in {words[1].lower(), words[2].lower()}:
                found[net] = found.get(net, 0.0) + value
    except SchematicError as error:
        raise BlockError(str(error)) from None
    return found


def pin_nets(bus):
    # Give each net of the block the slice pins on it, as (cell, pin)
    found = {}
    for port in assemble.bit_ports(bus):
        source, held = port.source, port.held
        data_in, data_out = next(iter(source.inputs)), next(iter(source.outputs))
        found.setdefault(port.input, []).append((source.name, data_in))
        if held:
            raw = f"{data_out}{port.bit}_raw"
            found[raw] = [(source.name, data_out), (held.name, bus.isolation.data)]
            found[port.output] = [(held.name, next(iter(held.outputs)))]
            found.setdefault(bus.isolation.enable, []).append((held.name, bus.isolation.enable_pin))
        else:
            found[port.output] = [(source.name, data_out)]
    return found


def wire_caps(bus, extracted=EXTRACTED):
    # Capacitance of each net's wiring: the block's extracted net less its slices' own pin nets
    block = net_caps(Path(extracted) / f"{bus.name}.spice", bus.name)
    own = {}
    wires = {}
    for net, pins in pin_nets(bus).items():
        if net.lower() not in block:
            raise BlockError(f"the extraction of {bus.name} has no net {net}")
        inside = 0.0
        for cell, pin in pins:
            if cell not in own:
                own[cell] = net_caps(Path(extracted) / f"{cell}.spice", cell)
            if pin.lower() not in own[cell]:
                raise BlockError(f"the extraction of {cell} has no net {pin}")
            inside += own[cell][pin.lower()]
        wire = block[net.lower()] - inside
        if wire < -WIRE_TOLERANCE:
            raise BlockError(f"{net} has {block[net.lower()] * 1e15:.4g} fF in {bus.name}, less than its slices' "
                             f"{inside * 1e15:.4g} fF")
        wires[net] = max(wire, 0.0)
    return wires


def sta_script(bus, slices_lib, netlist, wires, slews, folder):
    # One OpenSTA session writes a timing model at each input slew
    lines = [f"read_liberty {slices_lib}", f"read_verilog {netlist}", f"link_design {bus.name}"]
    lines += [f"set_load {wire * 1e12:.6g} [get_nets {{{net}}}]" for net, wire in sorted(wires.items())]
    for k, slew in enumerate(slews):
        lines += [f"set_input_transition {slew * 1e9:.6g} [all_inputs]",
                  f"write_timing_model -library_name {bus.name} -cell_name {bus.name} {Path(folder) / f'model_{k}.lib'}"]
    return "\n".join(lines) + "\n"


def run_sta(folder, script):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model.tcl").write_text(script)
    if shutil.which("sta") is None:
        raise BlockError("OpenSTA (sta) is not on PATH")
    command = f"ulimit -t {CPU_SECONDS}; exec sta -no_init -no_splash -threads 1 -exit model.tcl"
    with open(folder / "sta.log", "w") as log:
        result = subprocess.run(["bash", "-c", command], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "sta.log").read_text(errors="replace")
    problem = re.search(r"^(?:Error|Warning).*$", text, re.MULTILINE)
    if result.returncode != 0 or problem:
        raise BlockError(f"OpenSTA {'reported ' + repr(problem.group(0)) if problem else f'exited {result.returncode}'}"
                         f" in {folder}")


def model_tables(path, name, loads):
    # Read one timing model's arcs: {(pin, related): (sense, {key: [values by load]})}
    library = libread.read(path)
    if library.attributes.get("time_unit") != "1ns" or library.complex.get("capacitive_load_unit") != [["1", "pF"]]:
        raise BlockError(f"{path} is not in ns and pF")
    cell = library.one("cell", name)
    found = {}
    for pin in cell.all("pin"):
        for timing in pin.all("timing"):
            related, sense = timing.attributes.get("related_pin"), timing.attributes.get("timing_sense")
            if not related or sense not in ("positive_unate", "negative_unate"):
                raise BlockError(f"{path}: {pin.name} has a timing group with no related pin or unate sense")
            tables = {}
            for key in KEYS:
                group = timing.one(key)
                index = libread.numbers(group.complex.get("index_1", [[]])[0])
                values = libread.numbers(group.complex.get("values", [[]])[0])
                if len(index) != len(loads) or any(not math.isclose(a * 1e-12, b, rel_tol=1e-4)
                                                   for a, b in zip(index, loads)):
                    raise BlockError(f"{path}: {pin.name} {key} runs over loads {index}, not the library's")
                if len(values) != len(loads):
                    raise BlockError(f"{path}: {pin.name} {key} has {len(values)} values for {len(loads)} loads")
                tables[key] = [value * 1e-9 for value in values]
            found[(pin.name, related)] = (sense, tables)
    return found


def segment(axis, value):
    # Index of the axis segment for a value, the end segments reaching past the ends
    k = 0
    while k < len(axis) - 2 and value > axis[k + 1]:
        k += 1
    return k, (value - axis[k]) / (axis[k + 1] - axis[k])


def at(slews, loads, table, slew, load):
    # Bilinear reading of a table, linear past its ends
    i, u = segment(slews, slew)
    j, v = segment(loads, load)
    low = table[i][j] + v * (table[i][j + 1] - table[i][j])
    high = table[i + 1][j] + v * (table[i + 1][j + 1] - table[i + 1][j])
    return low + u * (high - low)


def along(slews, values, slew):
    # Linear reading of a row over the slews, straight past its ends
    i, u = segment(slews, slew)
    return values[i] + u * (values[i + 1] - values[i])


@lru_cache(maxsize=None)
def drawn(name):
    # Supplies that a slice draws from, as its own Liberty gives them groups
    cell, schematic = liberty.describe(name)
    ports, _ = liberty.supply_views(cell, schematic)
    return {cell.supplies[port] for port in ports}


def own_energy(energy, name):
    return {edge: {supply: values for supply, values in found.items() if supply in drawn(name)}
            for edge, found in energy.items()}


def slice_hidden(data, cell, pin):
    entries = [entry for entry in data["cells"][cell].get("hidden", []) if entry["pin"] == pin]
    if len(entries) != 1:
        raise BlockError(f"{cell} has {len(entries)} states in which {pin} moves no output at {data['corner']['name']}")
    return dict(entries[0], energy=own_energy(entries[0]["energy"], cell))


def slice_arc(data, cell, related, pin):
    arcs = [arc for arc in data["cells"][cell]["arcs"] if arc["related"] == related and arc["pin"] == pin]
    if len(arcs) != 1:
        raise BlockError(f"{cell} has {len(arcs)} arcs from {related} to {pin} at {data['corner']['name']}")
    return dict(arcs[0], energy=own_energy(arcs[0]["energy"], cell))


def flip(edge):
    return FALL if edge == RISE else RISE


def compose(stages, slews, loads, wire_out):
    # Raw energy from each supply and the output's transition for each output edge, over the block's table.
    # Each stage is read at its input's slew and its own load.
    energy, transitions = {}, {}
    for edge in (RISE, FALL):
        outs = [edge]
        for stage in reversed(stages[1:]):
            outs.insert(0, outs[0] if stage["arc"]["sense"] == "positive_unate" else flip(outs[0]))
        supplies = sorted({supply for stage, out in zip(stages, outs) for supply in stage["arc"]["energy"][out]})
        tables = {supply: [[0.0] * len(loads) for _ in slews] for supply in supplies}
        slopes = [[0.0] * len(loads) for _ in slews]
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                reached = slew
                for stage, out in zip(stages, outs):
                    seen = stage["load"][out] if stage["load"] else load + wire_out
                    for supply, table in stage["arc"]["energy"][out].items():
                        tables[supply][i][j] += at(slews, loads, table, reached, seen)
                    reached = at(slews, loads, stage["arc"]["tables"][f"{out}_transition"], reached, seen)
                slopes[i][j] = reached
        energy[edge], transitions[edge] = tables, slopes
    return energy, transitions


def bit_stages(data, wires, port, isolation):
    # A bit's shifter arc, and with isolation its isolation arc and the load between the two by edge
    source, held = port.source, port.held
    data_in, data_out = next(iter(source.inputs)), next(iter(source.outputs))
    first = slice_arc(data, source.name, data_in, data_out)
    if not held:
        return first, None, None
    second = slice_arc(data, held.name, isolation.data, next(iter(held.outputs)))
    middle = {edge: wires[f"{data_out}{port.bit}_raw"] + second["capacitance"][edge] for edge in (RISE, FALL)}
    return first, second, middle


def chains(bus, data, wires):
    # Each arc of the block as its slice stages, with the capacitance its input pin sees
    found = []
    isolated = [port for port in assemble.bit_ports(bus) if port.held]
    if isolated:
        enabled = [slice_arc(data, port.held.name, bus.isolation.enable_pin, next(iter(port.held.outputs)))
                   for port in isolated]
        enable_caps = {edge: wires[bus.isolation.enable] + sum(arc["capacitance"][edge] for arc in enabled)
                       for edge in (RISE, FALL)}
    for port in assemble.bit_ports(bus):
        first, second, middle = bit_stages(data, wires, port, bus.isolation)
        pin_cap = {edge: first["capacitance"][edge] + wires[port.input] for edge in (RISE, FALL)}
        if second:
            found.append((port.output, port.input, [{"arc": first, "load": middle}, {"arc": second, "load": None}],
                          pin_cap))
            arc = enabled[isolated.index(port)]
            found.append((port.output, bus.isolation.enable, [{"arc": arc, "load": None}], enable_caps))
        else:
            found.append((port.output, port.input, [{"arc": first, "load": None}], pin_cap))
    return found


def hidden_energy(bus, data, wires, arcs):
    # Energy of the block's inputs where their bits' outputs hold. Each isolation slice's enable stage moves
    # on every edge of the enable, so the enable pin carries that energy and each enable arc the rest.
    if not bus.isolation:
        return []
    slews, loads = data["slews"], data["loads"]
    held, enable = bus.isolation.cell, bus.isolation.enable
    stage = slice_hidden(data, held, bus.isolation.enable_pin)
    if stage["when"] != f"!{bus.isolation.data}":
        raise BlockError(f"{held} moves no output from {bus.isolation.enable_pin} when {stage['when']}, "
                         "not when its data is low")
    isolated = [port for port in assemble.bit_ports(bus) if port.held]
    pin_energy = {edge: {supply: [len(isolated) * value for value in values] for supply, values in found.items()}
                  for edge, found in stage["energy"].items()}
    for arc in arcs:
        if arc["related"] != enable:
            continue
        for out_edge in (RISE, FALL):
            in_edge = out_edge if arc["sense"] == "positive_unate" else flip(out_edge)
            for supply, table in arc["energy"][out_edge].items():
                share = stage["energy"][in_edge].get(supply, [0.0] * len(slews))
                arc["energy"][out_edge][supply] = [[value - share[i] for value in row] for i, row in enumerate(table)]
    found = [{"pin": enable, "when": "", "energy": pin_energy}]

    # Switch each data input's shifter while the enable holds its output
    data_stage = slice_hidden(data, held, bus.isolation.data)
    when = re.sub(rf"\b{bus.isolation.enable_pin}\b", enable, data_stage["when"])
    for port in isolated:
        first, _, middle = bit_stages(data, wires, port, bus.isolation)
        energy = {}
        for in_edge in (RISE, FALL):
            mid = in_edge if first["sense"] == "positive_unate" else flip(in_edge)
            supplies = sorted(set(first["energy"][mid]) | set(data_stage["energy"][mid]))
            energy[in_edge] = {supply: [] for supply in supplies}
            for slew in slews:
                reached = at(slews, loads, first["tables"][f"{mid}_transition"], slew, middle[mid])
                for supply in supplies:
                    value = 0.0
                    if supply in first["energy"][mid]:
                        value += at(slews, loads, first["energy"][mid][supply], slew, middle[mid])
                    if supply in data_stage["energy"][mid]:
                        value += along(slews, data_stage["energy"][mid][supply], reached)
                    energy[in_edge][supply].append(value)
        found.append({"pin": port.input, "when": when, "energy": energy})
    return found


def leakage_states(cell, enables):
    # Every data input low and every data input high, with each enable both ways
    data = [pin for pin in cell.inputs if pin not in enables]
    states = []
    for levels in [dict.fromkeys(enables, 0), dict.fromkeys(enables, 1)] if enables else [{}]:
        for level in (0, 1):
            states.append({pin: levels.get(pin, level) for pin in cell.inputs})
    return states


def conditions(results, enables):
    # Mean leakage over the data inputs for each level of the enables: each bit leaks on its own,
    # so the mean of every input low and every input high is the mean over every state of the data inputs
    found = []
    for level in (0, 1) if enables else (None,):
        chosen = [entry for entry in results if level is None or all(entry["state"][pin] == level for pin in enables)]
        supplies = chosen[0]["power"]
        found.append({"state": dict.fromkeys(enables, level) if enables else {},
                      "power": {supply: sum(entry["power"][supply] for entry in chosen) / len(chosen)
                                for supply in supplies},
                      "from": [entry["state"] for entry in chosen]})
    return found


def characterise(task):
    # Tables from OpenSTA over the slices' Liberty and the wiring, energy from the slices' stages, leakage by ngspice
    bus, corner, data, folder, kinds, every = task
    began = time.monotonic()
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    slews, loads = data["slews"], data["loads"]
    cell = assemble.block_cell(bus, EXTRACTED / f"{bus.name}.spice")
    if subckt_ports(cell.netlist, bus.name) != cell.ports:
        raise BlockError(f"{cell.netlist} gives the ports of {bus.name} in another order than its schematic")
    wires = wire_caps(bus)

    # Time the block with OpenSTA
    names = sorted(set(bus.slices) | ({bus.isolation.cell} if bus.isolation else set()))
    slices_lib = liberty.write(corner, data, names, kinds, every, folder)
    netlist = BUS / f"{bus.name}_netlist.v"
    if not netlist.is_file():
        raise BlockError(f"no netlist {netlist}; run make bus")
    run_sta(folder, sta_script(bus, slices_lib, netlist, wires, slews, folder))
    models = [model_tables(folder / f"model_{k}.lib", bus.name, loads) for k in range(len(slews))]

    # Compose each arc
    arcs = []
    for pin, related, stages, pin_cap in chains(bus, data, wires):
        if (pin, related) not in models[0]:
            raise BlockError(f"OpenSTA's model of {bus.name} has no arc from {related} to {pin}")
        sense = models[0][(pin, related)][0]
        energy, transitions = compose(stages, slews, loads, wires[pin])
        tables = {key: [model[(pin, related)][1][key] for model in models] for key in KEYS}
        tables.update({f"{edge}_transition": transitions[edge] for edge in (RISE, FALL)})
        arcs.append({"kind": "table", "cell": bus.name, "corner": corner["name"], "pin": pin, "related": related,
                     "sense": sense, "when": "", "tables": tables, "energy": energy, "capacitance": pin_cap})
    hidden = hidden_energy(bus, data, wires, arcs)

    # Leakage in a short list of states
    enables = sorted(set(cell.clamps.values()))
    results = leakage_run(cell, corner, folder / "leakage", leakage_states(cell, enables))
    check_leakage(cell, corner, results)
    shutil.rmtree(folder)
    return {"corner": corner["name"], "arcs": sorted(arcs, key=lambda arc: (arc["pin"], arc["related"])),
            "hidden": hidden,
            "leakage": conditions(results, enables), "states": results, "wires": wires,
            "runs": 2, "seconds": time.monotonic() - began}


def run_task(task):
    try:
        return characterise(task)
    except (BlockError, CharError, CellError, spice.SpiceError, liberty.LibertyError, libread.LibertyReadError,
            OSError) as error:
        return {"error": f"{task[0].name} at {task[1]['name']}: {error}"}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Add a bus block's figures to build/char/CORNER.json")
    parser.add_argument("description", nargs="?", type=Path, default=DESCRIPTION)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    try:
        bus = assemble.description(args.description)
        every = corners()
        kinds = liberty.kinds_of(ROOT / "cells" / "domains.toml")
        tasks = []
        for corner in every:
            source = args.out / f"{corner['name']}.json"
            if not source.is_file():
                raise BlockError(f"no figures {source}; run the simulate step")
            tasks.append((bus, corner, json.loads(source.read_text()),
                          args.out / "runs" / corner["name"] / bus.name, kinds, every))
        jobs = max(1, min(args.jobs, len(tasks)))
        print(f"block: {bus.name} at {len(every)} corners on {jobs} workers", flush=True)
        began = time.monotonic()
        with multiprocessing.Pool(jobs) as pool:
            results = []
            # Take the corners in order, so that a fault shows at the same corner on every run
            for result in pool.imap(run_task, tasks):
                if "error" in result:
                    pool.terminate()
                    raise BlockError(result["error"])
                print(f"block: {bus.name} at {result['corner']} done in {result['seconds']:.1f} s", flush=True)
                results.append(result)
        seconds = time.monotonic() - began

        # Add the block to each corner's figures
        for _, corner, data, _, _, _ in tasks:
            found = next(result for result in results if result["corner"] == corner["name"])
            data["cells"][bus.name] = {key: found[key] for key in ("arcs", "hidden", "leakage", "states", "wires", "runs")}
            path = args.out / f"{corner['name']}.json"
            path.write_text(json.dumps(data, indent=1) + "\n")
        runs = sum(result["runs"] for result in results)
        print(f"block: {runs} runs ({len(results)} OpenSTA, {len(results)} ngspice), {seconds:.1f} s wall "
              f"on {jobs} workers")
    except (BlockError, assemble.AssemblyError, CellError, liberty.LibertyError, OSError, json.JSONDecodeError) as error:
        print(f"block: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

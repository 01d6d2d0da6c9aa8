# Write step: Liberty from the simulated figures

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

from iface_audit import assemble, powerdown
from iface_audit.cells import ROOT, CellError, from_schematic
from iface_audit.crossing import CrossingError, row_cells

from . import smooth
from .corners import corners, volts
from .measure import MeasureError, greatest

CONFIG = ROOT / "signoff" / "iface.toml"
LEF = ROOT / "lef"
BUS = ROOT / "build" / "bus"

# Units of the library
NS, PF, PJ, PW = 1e-9, 1e-12, 1e-12, 1e-12

# Each supply's well port in the library's slices, and the Liberty type of that well
WELLS = {"VDDL": ("VNWL", "nwell"), "VDDH": ("VNWH", "nwell"), "VSS": ("VSUB", "pwell")}
KINDS = {"fill": "is_filler_cell : true;"}


class LibertyError(Exception):
    pass


def library_cells(config=CONFIG):
    # Row cells of the library, in the sign-off configuration's order
    try:
        return row_cells(config)
    except CrossingError as error:
        raise LibertyError(str(error)) from None


def block_cells(config=CONFIG):
    # Blocks of the library (row = false), in the configuration's order
    try:
        settings = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LibertyError(f"cannot read {config}: {error}") from None
    blocks = {entry["name"] for entry in settings.get("cell", []) if entry.get("row", True) is False}
    return [name for name in settings.get("library", {}).get("cells", []) if name in blocks]


def describe(name, bus_folder=BUS):
    # A library cell from its schematic, or a block from its bus description; with the schematic its supplies come from
    description = ROOT / "cells" / name / f"{name}.toml"
    if description.is_file():
        try:
            bus = assemble.description(description)
        except assemble.AssemblyError as error:
            raise LibertyError(str(error)) from None
        schematic = Path(bus_folder) / f"{name}.spice"
        return assemble.block_cell(bus, schematic), schematic
    cell = from_schematic(name)
    return cell, cell.netlist


def supply_views(cell, schematic):
    # The supply ports that the cell draws from, and each output's power_down_function
    try:
        devices = powerdown.channels(schematic, cell.name)
        ports = set(cell.supplies)
        grounds = {port for port, supply in cell.supplies.items() if supply == "VSS"}
        order = sorted(ports, key=lambda port: ("VDDL", "VDDH", "VSS").index(cell.supplies[port]))
        down = {pin: powerdown.function_text(powerdown.supplies_of(devices, ports, cell.inputs, pin,
                                                                   cell.clamps.get(pin)), order, grounds)
                for pin in cell.outputs}
        return powerdown.drawn(devices, ports), down
    except (powerdown.PowerDownError, CellError) as error:
        raise LibertyError(f"{cell.name}: {error}") from None


def lef_area(path, name):
    # Area of one macro from a LEF file's SIZE; None where the file has no such macro
    found = re.search(rf"^MACRO {name}\s*$(.*?)^END {name}\s*$", Path(path).read_text(), re.MULTILINE | re.DOTALL)
    if not found:
        return None
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", found.group(1), re.MULTILINE)
    if not size:
        raise LibertyError(f"{path} gives no SIZE for {name}")
    return float(size.group(1)) * float(size.group(2))


def area(name, folder=LEF):
    # Area from the committed LEF abstract's SIZE
    path = Path(folder) / f"{name}.lef"
    if not path.is_file():
        raise LibertyError(f"no LEF abstract {path}")
    found = lef_area(path, name)
    if found is None:
        raise LibertyError(f"{path} has no MACRO {name}")
    return found


def number(value):
    # Write a negative zero, such as the power of a source that carries no current, as 0
    return f"{value + 0.0:.6g}"


def row(values, scale):
    return '"' + ", ".join(number(value / scale) for value in values) + '"'


def table(lines, name, template, values, scale, indent):
    # One table in the kit's layout, a row a line
    pad = " " * indent
    lines.append(f"{pad}{name} ({template}) {{")
    lines.append(f"{pad}  values ( \\")
    rows = [row(values_row, scale) for values_row in values]
    for k, text in enumerate(rows):
        lines.append(f"{pad}    {text}{', ' if k < len(rows) - 1 else ' '}\\")
    lines.append(f"{pad}  );")
    lines.append(f"{pad}}}")


def when_of(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


def ranges(supply, every):
    # Lowest and highest level of a supply over the specification's corners
    levels = [volts(supply, corner) for corner in every]
    return min(levels), max(levels)


def header(corner, slews, loads, every):
    name = f"iface_{corner['name']}"
    lines = [f"library ({name}) {{",
             "  delay_model : table_lookup;",
             "  capacitive_load_unit (1,pf);",
             '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";',
             '  pulling_resistance_unit : "1kohm";',
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";']
    for supply in ("VDDL", "VDDH", "VSS"):
        lines.append(f"  voltage_map ({supply}, {number(volts(supply, corner))});")
    for supply, (well, _) in WELLS.items():
        lines.append(f"  voltage_map ({well}, {number(volts(supply, corner))});")
    lines += ["  default_cell_leakage_power : 0;",
              "  default_fanout_load : 1;",
              "  default_inout_pin_cap : 0;",
              "  default_input_pin_cap : 0;",
              "  default_leakage_power_density : 0;",
              "  default_output_pin_cap : 0;",
              f"  default_max_transition : {number(slews[-1] / NS)};",
              f"  default_operating_conditions : {corner['name']};",
              "  input_threshold_pct_fall : 50;",
              "  input_threshold_pct_rise : 50;",
              "  nom_process : 1;",
              f"  nom_temperature : {number(corner['temp'])};",
              f"  nom_voltage : {number(corner['vdd'])};",
              "  output_threshold_pct_fall : 50;",
              "  output_threshold_pct_rise : 50;",
              "  slew_derate_from_library : 1;",
              "  slew_lower_threshold_pct_fall : 20;",
              "  slew_lower_threshold_pct_rise : 20;",
              "  slew_upper_threshold_pct_fall : 80;",
              "  slew_upper_threshold_pct_rise : 80;",
              f"  operating_conditions ({corner['name']}) {{",
              "    process : 1;",
              f"    temperature : {number(corner['temp'])};",
              f"    voltage : {number(corner['vdd'])};",
              "  }"]
    axes = [f'    index_1 ("{", ".join(number(s / NS) for s in slews)}");',
            f'    index_2 ("{", ".join(number(c / PF) for c in loads)}");']
    lines += ["  lu_table_template (delay_5x5) {", "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;", *axes, "  }"]
    lines += ["  power_lut_template (energy_5x5) {", "    variable_1 : input_transition_time;",
              "    variable_2 : total_output_net_capacitance;", *axes, "  }"]
    lines += ["  power_lut_template (passive_energy_5) {", "    variable_1 : input_transition_time;", axes[0], "  }"]
    return lines


def pg_pins(cell):
    # Supplies and wells of a cell, each supply naming its well
    lines = []
    own_wells = {domain: well for well, domain in cell.wells.items()}
    for port, supply in sorted(cell.supplies.items()):
        lines.append(f"    pg_pin ({port}) {{")
        lines.append(f"      pg_type : {'primary_ground' if supply == 'VSS' else 'primary_power'};")
        if supply in own_wells:
            lines.append(f"      related_bias_pin : {own_wells[supply]};")
        lines.append(f"      voltage_name : {supply};")
        lines.append("    }")
    for port, supply in sorted(cell.wells.items()):
        lines += [f"    pg_pin ({port}) {{", f"      pg_type : {WELLS[supply][1]};",
                  "      physical_connection : device_layer;", f"      voltage_name : {port};", "    }"]
    return lines


def port_of(cell, supply):
    # The cell's port on a supply
    for port, domain in cell.supplies.items():
        if domain == supply:
            return port
    raise LibertyError(f"{cell.name} has no port on {supply}")


def logic_cell(cell, figures, corner, slews, loads, every, cell_area, drawn, down):
    # Write groups only for the supplies that the cell draws from: OpenSTA adds cell_leakage_power
    # once more for a supply whose leakage groups are all zero
    used = {cell.supplies[port] for port in drawn}
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(cell_area)};"]
    states = figures["leakage"]
    totals = [sum(watts for supply, watts in entry["power"].items() if supply in used) for entry in states]
    lines.append(f"    cell_leakage_power : {number(sum(totals) / len(totals) / PW)};")
    if cell.shifter:
        input_range = ranges(next(iter(cell.inputs.values())), every)
        output_range = ranges(next(iter(cell.outputs.values())), every)
        lines += [f"    input_voltage_range ({number(input_range[0])}, {number(input_range[1])});",
                  f"    output_voltage_range ({number(output_range[0])}, {number(output_range[1])});",
                  "    is_level_shifter : true;", f"    level_shifter_type : {cell.shifter};"]

    # Keep isolation cells for power-aware insertion only
    if cell.isolation:
        lines += ["    dont_use : true;", "    is_isolation_cell : true;"]
    lines += pg_pins(cell)

    # Leakage in each input state, from each supply
    for entry in states:
        for supply, watts in entry["power"].items():
            if supply not in used:
                continue
            lines += ["    leakage_power () {", f"      value : {number(watts / PW)};"]
            if entry["state"]:
                lines.append(f'      when : "{when_of(entry["state"])}";')
            lines += [f"      related_pg_pin : {port_of(cell, supply)};", "    }"]

    # Inputs
    arcs = figures["arcs"]
    ground = port_of(cell, "VSS")
    for pin, domain in cell.inputs.items():
        measured = [arc["capacitance"] for arc in arcs if arc["related"] == pin and arc["capacitance"]]
        if not measured:
            raise LibertyError(f"{cell.name}: no capacitance of {pin} at {corner['name']}")
        rise = max(found["rise"] for found in measured)
        fall = max(found["fall"] for found in measured)
        lines += [f"    pin ({pin}) {{", "      direction : input;",
                  f"      capacitance : {number((rise + fall) / 2 / PF)};",
                  f"      fall_capacitance : {number(fall / PF)};",
                  f"      rise_capacitance : {number(rise / PF)};",
                  f"      max_transition : {number(slews[-1] / NS)};",
                  f"      related_ground_pin : {ground};",
                  f"      related_power_pin : {port_of(cell, domain)};",
                  f"      input_signal_level : {domain};"]
        if cell.shifter:
            lines.append("      level_shifter_data_pin : true;")
        if pin == cell.isolation.get("data"):
            lines.append("      isolation_cell_data_pin : true;")
        if pin == cell.isolation.get("enable"):
            lines.append("      isolation_cell_enable_pin : true;")

        # Energy of the input's edges in the states where no output moves
        for entry in figures.get("hidden", []):
            if entry["pin"] != pin:
                continue
            energy = {(supply, edge): [[value] for value in entry["energy"][edge][supply]]
                      for edge in ("rise", "fall") for supply in entry["energy"][edge] if supply in used}
            smooth_or_stop(cell, f"{pin} when {entry['when'] or 'any'}", energy, slews, corner)
            for supply in dict.fromkeys(supply for supply, _ in energy):
                lines += ["      internal_power () {"]
                if entry["when"]:
                    lines.append(f'        when : "{entry["when"]}";')
                lines.append(f"        related_pg_pin : {port_of(cell, supply)};")
                for edge in ("rise", "fall"):
                    values = entry["energy"][edge][supply]
                    lines += [f"        {edge}_power (passive_energy_5) {{", f"          values ({row(values, PJ)});",
                              "        }"]
                lines.append("      }")
        lines.append("    }")

    # Outputs, with the worst side state at every point
    for pin, domain in cell.outputs.items():
        mine = [arc for arc in arcs if arc["pin"] == pin]
        transitions = [((k, edge, i, j), value) for k, arc in enumerate(mine) for edge in ("rise", "fall")
                       for i, values in enumerate(arc["tables"][f"{edge}_transition"]) for j, value in enumerate(values)]
        lines += [f"    pin ({pin}) {{", "      direction : output;", f'      function : "{cell.function[pin]}";',
                  f"      max_capacitance : {number(loads[-1] / PF)};",
                  f"      max_transition : {number(greatest(transitions)[1] / NS)};",
                  f'      power_down_function : "{down[pin]}";',
                  f"      related_ground_pin : {ground};",
                  f"      related_power_pin : {port_of(cell, domain)};"]
        for related in cell.inputs:
            group = [arc for arc in mine if arc["related"] == related]
            if not group:
                continue
            senses = {arc["sense"] for arc in group}
            if len(senses) != 1:
                raise LibertyError(f"{cell.name}: {related} to {pin} is not unate")
            lines += ["      timing () {", f'        related_pin : "{related}";',
                      f"        timing_sense : {senses.pop()};", "        timing_type : combinational;"]
            for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                table(lines, key, "delay_5x5", worst(group, lambda arc: arc["tables"][key]), NS, 8)
            lines.append("      }")

            # Energy from each supply, less the load's on the output's rise
            swing = volts(domain, corner)
            energy = {}
            for supply in group[0]["energy"]["rise"]:
                if supply not in used:
                    continue
                for edge in ("rise", "fall"):
                    values = worst(group, lambda arc: arc["energy"][edge][supply])
                    if edge == "rise" and supply == domain:
                        values = [[joules - load * swing ** 2 for joules, load in zip(values_row, loads)]
                                  for values_row in values]
                    energy[supply, edge] = values
            smooth_or_stop(cell, f"{related} to {pin}", energy, slews, corner)
            for supply in dict.fromkeys(supply for supply, _ in energy):
                lines += ["      internal_power () {", f'        related_pin : "{related}";',
                          f"        related_pg_pin : {port_of(cell, supply)};"]
                for edge in ("rise", "fall"):
                    table(lines, f"{edge}_power", "energy_5x5", energy[supply, edge], PJ, 8)
                lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def smooth_or_stop(cell, arc, energy, slews, corner):
    # Stop on a power table that changes sign or jumps between neighbouring slews, judged against its arc's greatest
    floor = smooth.SHARE * max((abs(value) for values in energy.values() for row in values for value in row), default=0.0)
    for (supply, edge), values in energy.items():
        try:
            problem = smooth.rough(values, slews, floor)
        except smooth.SmoothError as error:
            problem = str(error)
        if problem:
            raise LibertyError(f"{cell.name}: {arc} {edge}_power from {supply} at {corner['name']}: {problem}")


def worst(group, tables):
    # The greatest value at every point over the side states of one arc
    first = tables(group[0])
    result = []
    for i in range(len(first)):
        result.append([greatest([(arc["when"], tables(arc)[i][j]) for arc in group])[1] for j in range(len(first[i]))])
    return result


def plain_cell(cell, cell_area, kind):
    # A cell without logic: area, supplies, and kept from ordinary mapping
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(cell_area)};", "    cell_leakage_power : 0;",
             "    dont_touch : true;", "    dont_use : true;"]
    if kind in KINDS:
        lines.append(f"    {KINDS[kind]}")
    lines += pg_pins(cell)
    lines.append("  }")
    return lines


def write(corner, data, names, kinds, every, out, lef=LEF, bus_folder=BUS):
    slews, loads = data["slews"], data["loads"]
    lines = header(corner, slews, loads, every)
    for name in names:
        cell, schematic = describe(name, bus_folder)
        if cell.logic:
            if name not in data["cells"]:
                raise LibertyError(f"no figures of {name} at {corner['name']}; run the simulate step, "
                                   "and the block step for a block")
            drawn, down = supply_views(cell, schematic)
            lines += logic_cell(cell, data["cells"][name], corner, slews, loads, every, area(name, lef), drawn, down)
        else:
            lines += plain_cell(cell, area(name, lef), kinds.get(name, ""))
    lines.append("}")
    path = Path(out) / f"iface_{corner['name']}.lib"
    path.write_text("\n".join(lines) + "\n")
    return path


def kinds_of(domains):
    return {name: entry.get("kind", "") for name, entry in tomllib.loads(Path(domains).read_text())["cells"].items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write Liberty for every corner from build/char/CORNER.json")
    parser.add_argument("--figures", type=Path, default=ROOT / "build" / "char")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "lib")
    args = parser.parse_args(argv)
    try:
        every = corners()
        names = library_cells() + block_cells()
        kinds = kinds_of(ROOT / "cells" / "domains.toml")
        args.out.mkdir(parents=True, exist_ok=True)
        for corner in every:
            source = args.figures / f"{corner['name']}.json"
            if not source.is_file():
                raise LibertyError(f"no figures {source}; run the simulate step")
            try:
                data = json.loads(source.read_text())
            except json.JSONDecodeError as error:
                raise LibertyError(f"{source} is no JSON: {error}") from None
            path = write(corner, data, names, kinds, every, args.out)
            print(f"liberty: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    except (LibertyError, CellError, MeasureError, KeyError, OSError) as error:
        print(f"liberty: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Bus block figures from its slices and wiring

import json

import pytest

from char import bench, block, libread, spice
from char.block import BlockError
from char.corners import corners, volts
from char.measure import charge
from char.simulate import GUARD
from iface_audit import assemble, powerdown
from iface_audit.cells import ROOT, Arc, from_schematic

FF, PS, FJ = 1e-15, 1e-12, 1e-15
SLEWS = [0.01e-9, 0.03e-9, 0.1e-9, 0.3e-9, 1.0e-9]
LOADS = [1 * FF, 5 * FF, 10 * FF, 30 * FF, 100 * FF]


# Table readings

def plane(a, b, c):
    # A table that is a plane in slew and load, which bilinear reading must give exactly, ends included
    return [[a + b * slew + c * load for load in LOADS] for slew in SLEWS]


@pytest.mark.parametrize("slew, load", [(0.02e-9, 7 * FF), (0.01e-9, 1 * FF), (2e-9, 150 * FF), (0.005e-9, 0.5 * FF)],
                         ids=["inside", "corner", "past-both-ends", "before-both-ends"])
def test_bilinear_reading_of_a_plane(slew, load):
    table = plane(5 * PS, 0.5, 2000.0)
    assert block.at(SLEWS, LOADS, table, slew, load) == pytest.approx(5 * PS + 0.5 * slew + 2000.0 * load)


def test_reading_between_points_by_hand():
    # Halfway between 10 and 30 fF at the 30 ps slew: the mean of the two points
    table = [[0.0] * 5 for _ in SLEWS]
    table[1][2], table[1][3] = 100 * PS, 300 * PS
    assert block.at(SLEWS, LOADS, table, 0.03e-9, 20 * FF) == pytest.approx(200 * PS)


def stage(delay_rise, delay_fall, slope, energy, sense="positive_unate", capacitance=4 * FF):
    # A slice arc whose transition is slope times its load and whose energy is flat
    tables = {"cell_rise": plane(delay_rise, 0, 0), "cell_fall": plane(delay_fall, 0, 0),
              "rise_transition": plane(0, 0, slope), "fall_transition": plane(0, 0, slope)}
    return {"sense": sense, "tables": tables, "capacitance": {"rise": capacitance, "fall": capacitance},
            "energy": {edge: {"VDDH": plane(energy[edge], 0, 0)} for edge in ("rise", "fall")}}


def test_composed_energy_and_transition_by_hand():
    # Two stages: the second reads the first's transition at its load, and its own at the block's load and wire
    first = stage(100 * PS, 120 * PS, 5.0, {"rise": 40 * FJ, "fall": 10 * FJ})
    second = stage(50 * PS, 60 * PS, 3.0, {"rise": 30 * FJ, "fall": 20 * FJ})
    second["tables"]["rise_transition"] = [[0.5 * slew + 3.0 * load for load in LOADS] for slew in SLEWS]
    energy, transitions = block.compose([{"arc": first, "load": {"rise": 6 * FF, "fall": 6 * FF}},
                                         {"arc": second, "load": None}], SLEWS, LOADS, 0.2 * FF)
    assert energy["rise"]["VDDH"][2][2] == pytest.approx(70 * FJ)
    assert energy["fall"]["VDDH"][0][0] == pytest.approx(30 * FJ)
    assert transitions["rise"][1][2] == pytest.approx(0.5 * (5.0 * 6 * FF) + 3.0 * 10.2 * FF)


def test_inverting_stage_swaps_the_first_stages_edge():
    first = stage(100 * PS, 120 * PS, 5.0, {"rise": 40 * FJ, "fall": 10 * FJ})
    second = stage(50 * PS, 60 * PS, 3.0, {"rise": 30 * FJ, "fall": 20 * FJ}, sense="negative_unate")
    energy, _ = block.compose([{"arc": first, "load": {"rise": 6 * FF, "fall": 6 * FF}},
                               {"arc": second, "load": None}], SLEWS, LOADS, 0.0)
    assert energy["rise"]["VDDH"][0][0] == pytest.approx(10 * FJ + 30 * FJ)
    assert energy["fall"]["VDDH"][0][0] == pytest.approx(40 * FJ + 20 * FJ)


# Wiring

def test_net_capacitance_sums_every_capacitor_of_the_subcircuit(tmp_path):
    path = tmp_path / "net.spice"
    path.write_text("* title\n.subckt other A B\nC9 A B 9f\n.ends\n.subckt top A B\nC1 A B 1e-15\nC2 A 0 2f\n"
                    "Cw3 b 0 0.5p\n.ends\n")
    caps = block.net_caps(path, "top")
    assert caps["a"] == pytest.approx(3 * FF) and caps["b"] == pytest.approx(501 * FF)


@pytest.mark.parametrize("text, message", [(".subckt top A\nC1 A\n.ends\n", "two nodes"),
                                           (".subckt top A\nC1 A 0 lots\n.ends\n", "cannot read"),
                                           (".subckt other A\n.ends\n", "no .subckt top"), (None, "no extracted")],
                         ids=["short-line", "garbled-value", "no-subckt", "missing"])
def test_unreadable_netlist_fails(tmp_path, text, message):
    path = tmp_path / "net.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BlockError, match=message):
        block.net_caps(path, "top")


def wired(tmp_path, extra):
    # The built extractions, with the block's X0 net given extra capacitance to VSS
    folder = tmp_path / "extracted"
    folder.mkdir(parents=True)
    for path in (ROOT / "build" / "extracted").glob("iface_*.spice"):
        text = path.read_text()
        if path.stem == "iface_bus8":
            text = text.replace("\n.ends", f"\nCextra X0 VSS {extra}\n.ends", 1)
        (folder / path.name).write_text(text)
    return block.wire_caps(assemble.description(), folder)


def test_wire_capacitance_follows_the_extraction(tmp_path):
    plain, heavier = wired(tmp_path / "plain", "0"), wired(tmp_path / "heavier", "2f")
    assert heavier["X0"] - plain["X0"] == pytest.approx(2 * FF)
    assert heavier["X1"] == plain["X1"]
    assert plain["ISO"] > 5 * FF


def test_block_net_below_its_slices_fails(tmp_path):
    with pytest.raises(BlockError, match="less than its slices'"):
        wired(tmp_path, "-1f")


# Leakage states

def test_leakage_states_and_their_means():
    cell = assemble.block_cell(assemble.description())
    states = block.leakage_states(cell, ["ISO"])
    assert [sorted({level for pin, level in state.items() if pin != "ISO"}) for state in states] == [[0], [1], [0], [1]]
    assert [state["ISO"] for state in states] == [0, 0, 1, 1]
    results = [{"state": state, "power": {"VDDL": 10.0 * (k + 1), "VDDH": 1.0}} for k, state in enumerate(states)]
    found = block.conditions(results, ["ISO"])
    assert [entry["state"] for entry in found] == [{"ISO": 0}, {"ISO": 1}]
    assert [entry["power"]["VDDL"] for entry in found] == [15.0, 35.0]


# Committed figures

@pytest.mark.parametrize("corner", corners(), ids=[corner["name"] for corner in corners()])
def test_block_delays_are_the_sum_of_its_slices(corner):
    # OpenSTA's delay of A0 to X0 against the shifter's and the isolation slice's tables read by hand
    data = json.loads((ROOT / "build" / "char" / f"{corner['name']}.json").read_text())
    slews, loads = data["slews"], data["loads"]
    wires = data["cells"]["iface_bus8"]["wires"]
    arc = next(arc for arc in data["cells"]["iface_bus8"]["arcs"] if arc["related"] == "A0" and arc["pin"] == "X0")
    first = block.slice_arc(data, "iface_lsup_1", "A", "X")
    second = block.slice_arc(data, "iface_isolo_1", "A", "X")
    for edge in ("rise", "fall"):
        middle = wires["X0_raw"] + second["capacitance"][edge]
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                reached = block.at(slews, loads, first["tables"][f"{edge}_transition"], slew, middle)
                wanted = block.at(slews, loads, first["tables"][f"cell_{edge}"], slew, middle) \
                    + block.at(slews, loads, second["tables"][f"cell_{edge}"], reached, load + wires["X0"])
                assert arc["tables"][f"cell_{edge}"][i][j] == pytest.approx(wanted, rel=0.005), (edge, i, j)


# Supplies of the outputs

@pytest.mark.parametrize("name, drawn, down", [
    ("iface_lsup_1", {"VDDL", "VDDH", "VSS"}, "!VDDL + !VDDH + VSS"),
    ("iface_lsdn_1", {"VDDL", "VSS"}, "!VDDL + VSS"),
    ("iface_isolo_1", {"VDDH", "VSS"}, "!VDDH + VSS"),
], ids=["up-shifter", "down-shifter", "isolation"])
def test_supplies_of_each_slice(name, drawn, down):
    cell = from_schematic(name)
    devices = powerdown.channels(cell.netlist, name)
    ports = set(cell.supplies)
    assert powerdown.drawn(devices, ports) == drawn
    found = powerdown.supplies_of(devices, ports, cell.inputs, "X", cell.clamps.get("X"))
    assert powerdown.function_text(found, ["VDDL", "VDDH", "VSS"], {"VSS"}) == down


def test_block_outputs_name_the_clamp_path_alone():
    # An isolated bit holds while VDDL is off, so only its isolation slice's supplies count
    bus = assemble.description()
    cell = assemble.block_cell(bus)
    devices = powerdown.channels(ROOT / "build" / "bus" / "iface_bus8.spice", "iface_bus8")
    ports = set(cell.supplies)
    clamped = powerdown.supplies_of(devices, ports, cell.inputs, "X0", cell.clamps["X0"])
    every = powerdown.supplies_of(devices, ports, cell.inputs, "X0")
    assert clamped == {"VDDH", "VSS"} and every == {"VDDL", "VDDH", "VSS"}
    assert powerdown.supplies_of(devices, ports, cell.inputs, "X6", cell.clamps.get("X6")) == {"VDDL", "VSS"}


def test_enable_that_does_not_reach_the_output_fails():
    cell = from_schematic("iface_lsup_1")
    devices = powerdown.channels(cell.netlist, "iface_lsup_1") + [("Y", "EN", "VSS")]
    with pytest.raises(powerdown.PowerDownError, match="does not reach X"):
        powerdown.supplies_of(devices, set(cell.supplies), {**cell.inputs, "EN": "VDDL"}, "X", "EN")


@pytest.mark.parametrize("text, message", [
    (".subckt top A X VDD VSS\nXa A X VDD VSS iface_lsdn_1\n.ends\n", "gives 4 nodes"),
    (".subckt other A\n.ends\n", "no .subckt top"),
    (".subckt top A X\n.ends\n", "has no devices"),
], ids=["short-instance", "no-subckt", "empty"])
def test_unreadable_schematic_fails(tmp_path, text, message):
    path = tmp_path / "top.spice"
    path.write_text(text)
    with pytest.raises(powerdown.PowerDownError, match=message):
        powerdown.channels(path, "top")


@pytest.mark.parametrize("corner", corners(), ids=[corner["name"] for corner in corners()])
def test_committed_liberty_gives_power_down_functions(corner):
    library = libread.read(ROOT / "lib" / f"iface_{corner['name']}.lib")
    wanted = {("iface_lsup_1", "X"): "!VDDL + !VDDH + VSS", ("iface_lsup_2", "X"): "!VDDL + !VDDH + VSS",
              ("iface_lsdn_1", "X"): "!VDDL + VSS", ("iface_isolo_1", "X"): "!VDDH + VSS"}
    wanted |= {("iface_bus8", f"X{bit}"): "!VDDH + VSS" for bit in range(6)}
    wanted |= {("iface_bus8", f"X{bit}"): "!VDDL + VSS" for bit in (6, 7)}
    found = {(cell.name, pin.name): pin.attributes.get("power_down_function")
             for cell in library.all("cell") for pin in cell.all("pin") if pin.attributes["direction"] == "output"}
    assert found == wanted


# Second reading of the enable's energy

def enable_energy(corner, ones, folder):
    # Energy of one ISO rise and fall in ngspice on the block's extraction, less the rising outputs' load
    cell = assemble.block_cell(assemble.description(), ROOT / "build" / "extracted" / "iface_bus8.spice")
    side = tuple(sorted((pin, int(pin in ones)) for pin in cell.inputs if pin != "ISO"))
    slew, load = SLEWS[0] / 1e-9, LOADS[0] / 1e-12
    deck, used = bench.table_deck(cell, corner, Arc("X0", "ISO", "negative_unate", side), spice.header(corner),
                                  cell.netlist, [("enable.txt", (slew, load))])
    spice.run(folder, deck)
    waves = spice.read_table(folder / "enable.txt")
    half = bench.settle_time(bench.ramp_of(SLEWS[0]), LOADS[0])
    total = 0.0
    for start in (bench.START, bench.START + half):
        for supply in used:
            if supply != "VSS":
                total -= volts(supply, corner) * charge(waves["time"], waves[f"i(v{supply.lower()})"], start,
                                                        start + half - GUARD)
    return total - len(ones) * LOADS[0] * volts("VDDH", corner) ** 2


def first_point(group, key):
    return libread.numbers([word for words in group.one(key).complex["values"] for word in words])[0] * 1e-12


@pytest.mark.parametrize("ones", [(), ("A3",), ("A0", "A1", "A2", "A3", "A4", "A5")], ids=["none", "one", "six"])
def test_enable_energy_is_its_pin_and_each_moving_output(tmp_path, ones):
    # The pin's own energy on every edge of ISO, and one enable arc for each output that moves
    corner = next(corner for corner in corners() if corner["name"] == "typ_1p20V_3p30V_25C")
    cell = libread.read(ROOT / "lib" / f"iface_{corner['name']}.lib").one("cell", "iface_bus8")
    pin = sum(first_point(group, "rise_power") + first_point(group, "fall_power")
              for group in cell.one("pin", "ISO").all("internal_power"))
    arcs = sum(first_point(group, "rise_power") + first_point(group, "fall_power")
               for bit in range(6) if f"A{bit}" in ones
               for group in cell.one("pin", f"X{bit}").all("internal_power") if group.attributes["related_pin"] == "ISO")
    found = enable_energy(corner, ones, tmp_path / "run")
    print(f"{len(ones)} outputs moving: ngspice {found / FJ:.1f} fJ, Liberty {pin / FJ:.1f} + {arcs / FJ:.1f} fJ")
    assert found == pytest.approx(pin + arcs, rel=0.03)


# OpenSTA's timing model

MODEL = """library (iface_bus8) {
  time_unit : "1ns";
  capacitive_load_unit (1,pF);
  cell ("iface_bus8") {
    pin("X0") {
      direction : output;
      timing() {
        related_pin : "A0";
        timing_sense : positive_unate;
        cell_rise(template_1) {
          index_1("0.001, 0.005, 0.01, 0.03, 0.1");
          values("0.3, 0.31, 0.32, 0.35, 0.45");
        }
        cell_fall(template_1) {
          index_1("0.001, 0.005, 0.01, 0.03, 0.1");
          values("0.5, 0.51, 0.52, 0.55, 0.65");
        }
      }
    }
  }
}
"""


def test_model_tables_read_in_seconds(tmp_path):
    path = tmp_path / "model.lib"
    path.write_text(MODEL)
    sense, tables = block.model_tables(path, "iface_bus8", LOADS)[("X0", "A0")]
    assert sense == "positive_unate"
    assert tables["cell_rise"][2] == pytest.approx(320 * PS) and tables["cell_fall"][0] == pytest.approx(500 * PS)


@pytest.mark.parametrize("change, message", [
    (('index_1("0.001, 0.005, 0.01, 0.03, 0.1");\n          values("0.3', 'index_1("0.001, 0.005, 0.02, 0.03, 0.1");\n          values("0.3'), "runs over loads"),
    (('values("0.5, 0.51, 0.52, 0.55, 0.65")', 'values("0.5, 0.51, 0.52, 0.55")'), "4 values for 5 loads"),
    (('time_unit : "1ns"', 'time_unit : "1ps"'), "not in ns and pF"),
    (("timing_sense : positive_unate;", ""), "no related pin or unate sense"),
], ids=["other-loads", "short-row", "other-unit", "no-sense"])
def test_garbled_model_fails(tmp_path, change, message):
    path = tmp_path / "model.lib"
    assert change[0] in MODEL
    path.write_text(MODEL.replace(*change))
    with pytest.raises(BlockError, match=message):
        block.model_tables(path, "iface_bus8", LOADS)


def test_opensta_error_stops_the_step(tmp_path):
    with pytest.raises(BlockError, match="OpenSTA reported"):
        block.run_sta(tmp_path, f"read_liberty {tmp_path / 'absent.lib'}\n")

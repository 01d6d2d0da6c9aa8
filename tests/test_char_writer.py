# Liberty and Verilog writer tests

import re

import pytest

from char import libread, liberty, verilog
from char.corners import corners
from char.liberty import LibertyError
from char.verilog import VerilogError
from iface_audit.cells import ROOT, CellError, load

NS, PS, FF, FJ, PJ, PW = 1e-9, 1e-12, 1e-15, 1e-15, 1e-12, 1e-12
SLEWS = [0.01 * NS, 0.03 * NS, 0.1 * NS, 0.3 * NS, 1.0 * NS]
LOADS = [1 * FF, 5 * FF, 10 * FF, 30 * FF, 100 * FF]

# The corner written, and others that set the shifter's ranges apart from it
CORNER = {"name": "typ", "process": "tt", "vdd": 1.2, "vddh": 3.3, "temp": 25.0}
EVERY = [CORNER, {"name": "cross", "process": "sf", "vdd": 1.08, "vddh": 3.6, "temp": -40.0},
         {"name": "low", "process": "ss", "vdd": 1.32, "vddh": 3.0, "temp": 125.0}]
NAMES = ["iface_lsup_1", "iface_tap", "iface_end", "iface_fill_1"]
KINDS = liberty.kinds_of(ROOT / "cells" / "domains.toml")
LIB = ROOT / verilog.SOURCE


def grid(base, step):
    # Make a 5x5 table whose value at (i, j) is base + step * (10 i + j)
    return [[base + step * (10 * i + j) for j in range(5)] for i in range(5)]


def arc(when="", rise=100 * PS, step=PS, capacitance=2.5 * FF):
    tables = {"cell_rise": grid(rise, step), "cell_fall": grid(200 * PS, PS),
              "rise_transition": grid(300 * PS, PS), "fall_transition": grid(400 * PS, PS)}
    energy = {"rise": {"VDDL": grid(20 * FJ, FJ), "VDDH": grid(500 * FJ, FJ)},
              "fall": {"VDDL": grid(40 * FJ, FJ), "VDDH": grid(90 * FJ, FJ)}}
    return {"pin": "X", "related": "A", "sense": "positive_unate", "when": when, "tables": tables,
            "energy": energy, "capacitance": {"rise": capacitance, "fall": 2.1 * FF}}


def figures(arcs=None):
    leakage = [{"state": {"A": 0}, "power": {"VDDL": 30 * PW, "VDDH": 2 * PW}, "inputs": {"A": 0.0},
                "outputs": {"X": 0.0}},
               {"state": {"A": 1}, "power": {"VDDL": 50 * PW, "VDDH": 1.5 * PW}, "inputs": {"A": 0.1 * PW},
                "outputs": {"X": 3.3}}]
    return {"corner": CORNER, "slews": SLEWS, "loads": LOADS,
            "cells": {"iface_lsup_1": {"arcs": arcs or [arc()], "leakage": leakage}}}


def written(folder, data=None, names=NAMES):
    # Write the figures and read the library back
    path = liberty.write(CORNER, data or figures(), names, KINDS, EVERY, folder)
    return libread.read(path)


def timing(library):
    return library.one("cell", "iface_lsup_1").one("pin", "X").one("timing")


def timing_table(library, key):
    return libread.table(timing(library).one(key), library)[2]


def power_tables(library):
    # Each internal_power group's rise and fall tables by supply
    found = {}
    for group in library.one("cell", "iface_lsup_1").one("pin", "X").all("internal_power"):
        supply = group.attributes["related_pg_pin"]
        for edge in ("rise", "fall"):
            found[edge, supply] = libread.table(group.one(f"{edge}_power"), library)[2]
    return found


def test_voltage_map_gives_supplies_and_wells_at_the_corner(tmp_path):
    library = written(tmp_path)
    levels = {name: float(value) for name, value in library.complex["voltage_map"]}
    assert levels == {"VDDL": 1.2, "VDDH": 3.3, "VSS": 0.0, "VNWL": 1.2, "VNWH": 3.3, "VSUB": 0.0}


def test_pg_pins_of_the_shifter(tmp_path):
    cell = written(tmp_path).one("cell", "iface_lsup_1")
    found = {group.name: group.attributes for group in cell.all("pg_pin")}
    well = {"physical_connection": "device_layer"}
    assert found == {
        "VDDL": {"pg_type": "primary_power", "related_bias_pin": "VNWL", "voltage_name": "VDDL"},
        "VDDH": {"pg_type": "primary_power", "related_bias_pin": "VNWH", "voltage_name": "VDDH"},
        "VSS": {"pg_type": "primary_ground", "related_bias_pin": "VSUB", "voltage_name": "VSS"},
        "VNWL": {"pg_type": "nwell", **well, "voltage_name": "VNWL"},
        "VNWH": {"pg_type": "nwell", **well, "voltage_name": "VNWH"},
        "VSUB": {"pg_type": "pwell", **well, "voltage_name": "VSUB"}}


@pytest.mark.parametrize("pin, power", [("A", "VDDL"), ("X", "VDDH")], ids=["input-on-vddl", "output-on-vddh"])
def test_signal_pins_name_their_supply_and_ground(tmp_path, pin, power):
    group = written(tmp_path).one("cell", "iface_lsup_1").one("pin", pin)
    assert group.attributes["related_power_pin"] == power
    assert group.attributes["related_ground_pin"] == "VSS"


def test_shifter_attributes_and_ranges_over_the_corners(tmp_path):
    cell = written(tmp_path).one("cell", "iface_lsup_1")
    assert cell.attributes["is_level_shifter"] == "true"
    assert cell.attributes["level_shifter_type"] == "LH"
    assert cell.one("pin", "A").attributes["input_signal_level"] == "VDDL"
    assert cell.one("pin", "A").attributes["level_shifter_data_pin"] == "true"
    assert [[float(value) for value in pair] for pair in cell.complex["input_voltage_range"]] == [[1.08, 1.32]]
    assert [[float(value) for value in pair] for pair in cell.complex["output_voltage_range"]] == [[3.0, 3.6]]


def test_values_are_in_library_units(tmp_path):
    library = written(tmp_path)
    cell = library.one("cell", "iface_lsup_1")

    # Hand-check 112 ps, 2.5 fF, the mean of 2.5 and 2.1 fF, and 102 fJ
    assert timing_table(library, "cell_rise")[1][2] == pytest.approx(0.112)
    assert float(cell.one("pin", "A").attributes["rise_capacitance"]) == pytest.approx(0.0025)
    assert float(cell.one("pin", "A").attributes["capacitance"]) == pytest.approx(0.0023)
    assert power_tables(library)["fall", "VDDH"][1][2] == pytest.approx(0.102)


def test_only_the_output_supply_rise_loses_the_load_energy(tmp_path):
    found = power_tables(written(tmp_path))
    source = arc()["energy"]
    assert sorted(found) == [("fall", "VDDH"), ("fall", "VDDL"), ("rise", "VDDH"), ("rise", "VDDL")]

    # Take the load's C times VDDH squared off the rise from VDDH alone
    for (edge, supply), table in found.items():
        for i in range(5):
            for j in range(5):
                wanted = source[edge][supply][i][j]
                if (edge, supply) == ("rise", "VDDH"):
                    wanted -= LOADS[j] * 3.3 ** 2
                assert table[i][j] == pytest.approx(wanted / PJ, rel=1e-5), (edge, supply, i, j)


def test_leakage_power_per_state_and_supply(tmp_path):
    cell = written(tmp_path).one("cell", "iface_lsup_1")
    found = {(group.attributes["when"], group.attributes["related_pg_pin"]): float(group.attributes["value"])
             for group in cell.all("leakage_power")}
    assert found == {("!A", "VDDL"): 30.0, ("!A", "VDDH"): 2.0, ("A", "VDDL"): 50.0, ("A", "VDDH"): 1.5}
    assert len(cell.all("leakage_power")) == 4


def test_cell_leakage_is_the_mean_of_the_state_totals(tmp_path):
    cell = written(tmp_path).one("cell", "iface_lsup_1")
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx((32.0 + 51.5) / 2)


@pytest.mark.parametrize("key", ["rise_transition", "fall_transition"], ids=["greatest-in-rise", "greatest-in-fall"])
def test_output_max_transition_is_the_greatest_of_its_tables(tmp_path, key):
    # Put the greatest transition inside one table, away from its corners
    side = arc()
    side["tables"][key][2][3] = 900 * PS
    pin = written(tmp_path, figures([side])).one("cell", "iface_lsup_1").one("pin", "X")
    assert float(pin.attributes["max_transition"]) == pytest.approx(0.9)


@pytest.mark.parametrize("name, width, filler", [("iface_tap", 1.44, False), ("iface_end", 2.88, False),
                                                 ("iface_fill_1", 0.48, True)], ids=["tap", "end", "fill"])
def test_slices_without_logic_get_area_flags_and_pg_pins_only(tmp_path, name, width, filler):
    cell = written(tmp_path).one("cell", name)
    flags = {"area", "dont_touch", "dont_use"} | ({"is_filler_cell"} if filler else set())

    # Allow a zero cell leakage, which only restates the library's default
    assert set(cell.attributes) - {"cell_leakage_power"} == flags
    assert float(cell.attributes.get("cell_leakage_power", 0)) == 0
    assert float(cell.attributes["area"]) == pytest.approx(width * 11.34)
    assert cell.attributes["dont_touch"] == cell.attributes["dont_use"] == "true"
    assert {group.kind for group in cell.groups} == {"pg_pin"}
    assert sorted(group.name for group in cell.groups) == ["VDDH", "VDDL", "VSS"]
    assert not cell.complex


def test_worst_takes_the_greater_at_every_point():
    first = {"when": "B", "table": [[1.0, 5.0], [3.0, 2.0]]}
    second = {"when": "!B", "table": [[4.0, 2.0], [3.0, 6.0]]}
    assert liberty.worst([first, second], lambda side: side["table"]) == [[4.0, 5.0], [3.0, 6.0]]
    assert liberty.worst([second, first], lambda side: side["table"]) == [[4.0, 5.0], [3.0, 6.0]]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["b-high-first", "b-low-first"])
def test_writer_keeps_the_worst_side_state(tmp_path, order):
    # Make B high slower at the first point and B low slower at the last, with the heavier input
    sides = [arc("B", rise=150 * PS, step=PS), arc("!B", rise=100 * PS, step=3 * PS, capacitance=3.5 * FF)]
    library = written(tmp_path, figures([sides[k] for k in order]))
    assert timing_table(library, "cell_rise")[0][0] == pytest.approx(0.15)
    assert timing_table(library, "cell_rise")[4][4] == pytest.approx(0.232)
    pin = library.one("cell", "iface_lsup_1").one("pin", "A")
    assert float(pin.attributes["rise_capacitance"]) == pytest.approx(0.0035)


def test_logic_cell_without_figures_fails(tmp_path):
    data = figures()
    data["cells"] = {}
    with pytest.raises(LibertyError, match="no figures of iface_lsup_1"):
        written(tmp_path, data)


def test_missing_lef_abstract_fails(tmp_path):
    with pytest.raises(LibertyError, match="no LEF abstract"):
        liberty.write(CORNER, figures(), NAMES, KINDS, EVERY, tmp_path, lef=tmp_path)


def test_lef_without_size_fails(tmp_path):
    # Copy the shifter's abstract without its SIZE line
    text = (ROOT / "lef" / "iface_lsup_1.lef").read_text()
    (tmp_path / "iface_lsup_1.lef").write_text(re.sub(r"^\s*SIZE .*\n", "", text, flags=re.MULTILINE))
    with pytest.raises(LibertyError, match="gives no SIZE"):
        liberty.write(CORNER, figures(), ["iface_lsup_1"], KINDS, EVERY, tmp_path, lef=tmp_path)


@pytest.mark.parametrize("text, message", [("{ not json", "is no JSON"), (None, "no figures")],
                         ids=["no-json", "no-file"])
def test_unreadable_figures_stop_the_write_step(tmp_path, capsys, text, message):
    figures_folder = tmp_path / "figures"
    figures_folder.mkdir()
    if text is not None:
        for corner in corners():
            (figures_folder / f"{corner['name']}.json").write_text(text)
    assert liberty.main(["--figures", str(figures_folder), "--out", str(tmp_path / "lib")]) == 1
    assert message in capsys.readouterr().err
    assert not list((tmp_path / "lib").glob("*.lib"))


def test_committed_verilog_follows_its_liberty():
    text = (ROOT / "cells" / "iface_lsup_1" / "iface_lsup_1.v").read_text()
    assert text == verilog.model("iface_lsup_1", libread.read(LIB), verilog.SOURCE)


def test_committed_specify_delays_are_the_liberty_at_the_reference_point():
    library = libread.read(LIB)
    text = (ROOT / "cells" / "iface_lsup_1" / "iface_lsup_1.v").read_text()
    rise, fall = map(float, re.search(r"\(A => X\) = \(([\d.]+), ([\d.]+)\);", text).groups())
    for key, delay in (("cell_rise", rise), ("cell_fall", fall)):
        slews, loads, rows = libread.table(timing(library).one(key), library)
        assert delay == pytest.approx(rows[slews.index(0.03)][loads.index(0.01)], abs=5e-4), key


@pytest.mark.parametrize("axis, changed", [('index_1 ("0.01, 0.03,', 'index_1 ("0.01, 0.04,'),
                                           ('index_2 ("0.001, 0.005, 0.01,', 'index_2 ("0.001, 0.005, 0.02,')],
                         ids=["no-reference-slew", "no-reference-load"])
def test_liberty_without_the_reference_point_has_no_model(axis, changed):
    text = LIB.read_text()
    assert axis in text
    library = libread.parse(text.replace(axis, changed))
    with pytest.raises(VerilogError):
        verilog.model("iface_lsup_1", library, verilog.SOURCE)


@pytest.mark.parametrize("corner", corners(), ids=[corner["name"] for corner in corners()])
def test_committed_liberty_names_every_library_cell(corner):
    library = libread.read(ROOT / "lib" / f"iface_{corner['name']}.lib")
    assert library.name == f"iface_{corner['name']}"
    assert sorted(group.name for group in library.all("cell")) == sorted(liberty.library_cells() + liberty.block_cells())
    assert float(library.attributes["nom_voltage"]) == corner["vdd"]


# Isolation attributes

ISOLATION_ATTRIBUTES = {"is_isolation_cell", "isolation_cell_data_pin", "isolation_cell_enable_pin"}


def isolation_figures():
    # Figures of the clamp-low isolation cell beside the shifter's
    data = figures()
    enable = arc("A")
    enable.update({"related": "ISO", "sense": "negative_unate"})
    states = [{"A": a, "ISO": iso} for a in (0, 1) for iso in (0, 1)]
    leakage = [{"state": state, "power": {"VDDL": 0.0, "VDDH": 2 * PW}, "inputs": {"A": 0.0, "ISO": 0.0},
                "outputs": {"X": 3.3 * (state["A"] and not state["ISO"])}} for state in states]
    data["cells"]["iface_isolo_1"] = {"arcs": [arc("!ISO"), enable], "leakage": leakage}
    return data


def isolation_attributes(cell):
    # Every isolation attribute of a cell and its pins, as (pin or cell, attribute, value)
    found = [("cell", key, value) for key, value in cell.attributes.items() if key in ISOLATION_ATTRIBUTES]
    for pin in cell.all("pin"):
        found += [(pin.name, key, value) for key, value in pin.attributes.items() if key in ISOLATION_ATTRIBUTES]
    return sorted(found)


WANTED = [("A", "isolation_cell_data_pin", "true"), ("ISO", "isolation_cell_enable_pin", "true"),
          ("cell", "is_isolation_cell", "true")]


def test_the_isolation_cell_alone_carries_the_isolation_attributes(tmp_path):
    library = written(tmp_path, isolation_figures(), ["iface_lsup_1", "iface_isolo_1", "iface_tap"])
    for cell in library.all("cell"):
        found = isolation_attributes(cell)
        print(f"{cell.name}: {found}")
        assert found == (WANTED if cell.name == "iface_isolo_1" else [])
    isolating = library.one("cell", "iface_isolo_1")
    assert isolating.attributes["dont_use"] == "true"
    assert "dont_use" not in library.one("cell", "iface_lsup_1").attributes
    assert "is_level_shifter" not in isolating.attributes


@pytest.mark.parametrize("corner", corners(), ids=[corner["name"] for corner in corners()])
def test_committed_liberty_marks_only_the_isolation_cell(corner):
    library = libread.read(ROOT / "lib" / f"iface_{corner['name']}.lib")
    for cell in library.all("cell"):
        assert isolation_attributes(cell) == (WANTED if cell.name == "iface_isolo_1" else []), cell.name
    assert library.one("cell", "iface_isolo_1").attributes["dont_use"] == "true"


@pytest.mark.parametrize("entry, message", [
    ('{data = "A"}', "not data and enable"),
    ('{data = "A", enable = "EN"}', "enable pin EN is no input"),
    ('{data = "X", enable = "ISO"}', "data pin X is no input"),
    ('{data = "A", enable = "A"}', "both A"),
], ids=["no-enable", "unknown-enable", "output-as-data", "one-pin"])
def test_a_wrong_isolation_entry_fails(tmp_path, entry, message):
    path = tmp_path / "cells.toml"
    path.write_text(f'[cells.iface_isolo_1]\nfunction = {{X = "A&!ISO"}}\nisolation = {entry}\n')
    with pytest.raises(CellError, match=message):
        load("iface_isolo_1", cells_file=path, netlist=ROOT / "cells" / "iface_isolo_1" / "iface_isolo_1.spice")


def test_library_cells_and_blocks_apart(tmp_path):
    config = tmp_path / "iface.toml"
    config.write_text('[library]\ncells = ["iface_lsup_1", "iface_bus8"]\n[[cell]]\nname = "iface_bus8"\nrow = false\n')
    assert liberty.library_cells(config) == ["iface_lsup_1"]
    assert liberty.block_cells(config) == ["iface_bus8"]

# Datasheet tables

import json
import re

import docutils.core
import docutils.nodes
import pytest

from char import datasheet, libread
from char.simulate import CharError

TYPICAL, CROSS = datasheet.LOWEST_CORNERS


def figures(tplh, tphl, area, energy, leakage, lowest=None):
    # One cell's entry of the sheet, as the datasheet run writes it
    return {"input": "A", "side": {}, "tplh": tplh, "tphl": tphl, "area": area, "area_from": "LEF SIZE",
            "energy": energy, "leakage": leakage,
            "lowest": {corner: {"volts": volts, "below": False, "trials": 8}
                       for corner, volts in (lowest or {}).items()}}


def state(level, power):
    return {"state": {"A": level}, "power": power, "inputs": {}, "outputs": {}}


SHIFTER = figures(294e-12, 406e-12, 54.432,
                  {"rise": {"VDDL": -0.6e-15, "VDDH": 236.9e-15}, "fall": {"VDDL": 14.1e-15, "VDDH": 94.3e-15}},
                  [state(0, {"VDDL": 30.8e-12, "VDDH": 1.7e-12}), state(1, {"VDDL": 49.4e-12, "VDDH": 1.5e-12})],
                  {TYPICAL: 0.88, CROSS: 0.95})
BUFFER = figures(78e-12, 77e-12, 7.2576, {"rise": {"VDDL": 18.4e-15}, "fall": {"VDDL": 7.7e-15}},
                 [state(0, {"VDDL": 104.9e-12}), state(1, {"VDDL": 80.4e-12})])
SHEET = {"cells": {"iface_lsup_1": SHIFTER, "sg13g2_buf_1": BUFFER}}


def test_delay_rows_give_a_row_a_cell_blank_where_none():
    rows = datasheet.delay_rows(SHEET)
    print(rows)
    assert rows == [["iface_lsup_1", "294", "406", "54.43", "0.88", "0.95"],
                    ["sg13g2_buf_1", "78", "77", "7.26", "", ""]]


def test_energy_rows_give_each_supply_blank_where_none():
    rows = datasheet.energy_rows(SHEET)
    print(rows)
    assert rows == [["iface_lsup_1", "-0.6", "236.9", "14.1", "94.3", "30.8", "1.7", "49.4", "1.5"],
                    ["sg13g2_buf_1", "18.4", "", "7.7", "", "104.9", "", "80.4", ""]]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["low-first", "high-first"])
def test_leakage_is_taken_from_the_state_of_its_level(order):
    # Give A low and A high unequal figures, listed in either order
    powers = {0: {"VDDL": 30.8e-12}, 1: {"VDDL": 49.4e-12}}
    cell = dict(BUFFER, leakage=[state(level, powers[level]) for level in order])
    assert datasheet.energy_rows({"cells": {"cell": cell}})[0][5:] == ["30.8", "", "49.4", ""]


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)], ids=["enable-low-first", "enable-high-first"])
def test_leakage_of_a_gated_cell_is_taken_with_its_side_input_passing(order):
    # Give every state of A and ISO its own figure, and expect the states with ISO low
    states = [{"A": a, "ISO": iso} for a in (0, 1) for iso in (0, 1)]
    powers = [10e-12, 20e-12, 30e-12, 40e-12]
    leakage = [{"state": states[k], "power": {"VDDH": powers[k]}, "inputs": {}, "outputs": {}} for k in order]
    cell = dict(SHIFTER, side={"ISO": 0}, leakage=leakage)
    assert datasheet.energy_rows({"cells": {"cell": cell}})[0][5:] == ["", "10.0", "", "30.0"]
    cell = dict(cell, side={"ISO": 1})
    assert datasheet.energy_rows({"cells": {"cell": cell}})[0][5:] == ["", "20.0", "", "40.0"]


@pytest.mark.parametrize("value, text", [(-0.04e-12, "0.0"), (-0.06e-12, "-0.1"), (0.04e-12, "0.0")],
                         ids=["negative-rounds-to-zero", "negative-stays", "positive-rounds-to-zero"])
def test_figure_rounding_to_zero_has_no_sign(value, text):
    assert datasheet.shown(value, 1e12, "{:.1f}") == text


def test_lowest_at_one_corner_only_leaves_the_other_blank():
    cell = dict(SHIFTER, lowest={CROSS: {"volts": 0.95, "below": False, "trials": 8}})
    assert datasheet.delay_rows({"cells": {"cell": cell}})[0][4:] == ["", "0.95"]


def test_headers_of_several_lines_read_as_one_heading():
    # Parse the tables and read back each column's heading
    for text in (datasheet.delay_table(SHEET), datasheet.energy_table(SHEET)):
        print(text)
        tree = docutils.core.publish_doctree(text, settings_overrides={"report_level": 2, "halt_level": 2})
        heads = [" ".join(entry.astext().split()) for entry in tree.findall(docutils.nodes.entry)
                 if isinstance(entry.parent.parent, docutils.nodes.thead)]
        body = [row.astext().split()[0] for row in tree.findall(docutils.nodes.row)
                if isinstance(row.parent, docutils.nodes.tbody)]
        assert heads[0] == "Cell" and body == ["iface_lsup_1", "sg13g2_buf_1"]
        assert heads[1:] in (["tplh (ps)", "tphl (ps)", "Area (um2)", "Lowest VDDL typ (V)", "Lowest VDDL cross (V)"],
                             [f"{edge} {supply} ({unit})" for edge, unit in (("X rise", "fJ"), ("X fall", "fJ"),
                                                                             ("A low", "pW"), ("A high", "pW"))
                              for supply in ("VDDL", "VDDH")])


def test_library_cells_are_the_logic_cells_of_the_domains_file(tmp_path):
    domains = tmp_path / "domains.toml"
    domains.write_text('[cells.b]\nkind = "function"\n[cells.a]\nkind = "function"\n[cells.tap]\nkind = "tie"\n')
    assert datasheet.library_cells(["a", "kit_cell", "tap", "b"], domains) == ["a", "b"]


def test_corner_table_gives_each_corner_of_each_cell():
    rows = datasheet.corner_rows(["iface_lsup_1"])
    print(datasheet.corner_table(["iface_lsup_1"]))
    assert [row[:2] for row in rows] == [["iface_lsup_1", corner["name"]] for corner in datasheet.corners()]


def test_corner_table_of_no_library_cell_fails():
    with pytest.raises(CharError, match="no logic cell"):
        datasheet.corner_table([])


def test_corner_table_of_a_cell_missing_from_liberty_fails():
    with pytest.raises(libread.LibertyReadError, match="0 cell groups named iface_none"):
        datasheet.corner_table(["iface_lsup_1", "iface_none"])


def test_tables_print_from_the_last_run(tmp_path, capsys):
    (tmp_path / "datasheet.json").write_text(json.dumps(SHEET))
    assert datasheet.main(["--tables", "--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    for table in datasheet.tables(SHEET):
        assert table in printed


@pytest.mark.parametrize("text, message", [(None, "no .*datasheet.json"), ("{", "datasheet: error"),
                                           (json.dumps({"cells": {"iface_lsup_1": {"tplh": 1e-10}}}), "no figure")],
                         ids=["missing", "garbled", "figure-missing"])
def test_tables_from_a_bad_sheet_fail(text, message, tmp_path, capsys):
    if text is not None:
        (tmp_path / "datasheet.json").write_text(text)
    assert datasheet.main(["--tables", "--out", str(tmp_path)]) == 1
    assert re.search(message, capsys.readouterr().err)

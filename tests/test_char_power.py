# Power groups as OpenSTA reads them

import re
import shutil
import subprocess

import pytest

from char import libread, liberty, simulate
from char.corners import corners
from char.simulate import CharError
from iface_audit.cells import ROOT, Arc, load

# A power report may differ from the Liberty's cell leakage by this share
SHARE = 0.01

TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", re.MULTILINE)


class ReportError(Exception):
    pass


def reported_leakage(lib, cell, pins, folder):
    # Run OpenSTA's report_power on one instance of the cell and read the leakage of its Total row
    if shutil.which("sta") is None:
        raise ReportError("OpenSTA (sta) is not on PATH")
    ports = ", ".join(pins)
    connections = ", ".join(f".{pin}({pin})" for pin in pins)
    declarations = "".join(f" {direction} {pin};" for pin, direction in pins.items())
    (folder / "top.v").write_text(f"module top ({ports});{declarations}\n {cell} u ({connections});\nendmodule\n")
    (folder / "power.tcl").write_text(f"read_liberty {lib}\nread_verilog top.v\nlink_design top\n"
                                      "report_power -digits 6\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", "power.tcl"], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    found = TOTAL.search(result.stdout)
    if result.returncode != 0 or not found or re.search(r"^(Error|Warning)", result.stdout, re.MULTILINE):
        raise ReportError(f"OpenSTA gave no power report for {cell}:\n{result.stdout}{result.stderr}")
    return float(found.group(3))


def agrees(reported, written):
    # Whether a report holds the Liberty's leakage within the share; a zero must be met exactly
    return abs(reported - written) <= SHARE * abs(written)


def signal_pins(cell):
    return {pin.name: pin.attributes["direction"] for pin in cell.all("pin")}


@pytest.mark.parametrize("corner", corners(), ids=[corner["name"] for corner in corners()])
def test_report_power_gives_each_cells_leakage(corner, tmp_path):
    path = ROOT / "lib" / f"iface_{corner['name']}.lib"
    library = libread.read(path)
    names = liberty.library_cells() + liberty.block_cells()
    assert sorted(cell.name for cell in library.all("cell")) == sorted(names)
    for cell in library.all("cell"):
        folder = tmp_path / cell.name
        folder.mkdir()
        written = float(cell.attributes["cell_leakage_power"]) * 1e-12
        reported = reported_leakage(path, cell.name, signal_pins(cell), folder)
        print(f"{corner['name']} {cell.name}: report_power {reported:.4e} W, Liberty {written:.4e} W")
        assert agrees(reported, written), f"{cell.name}: report_power gives {reported / written:.2f} times its Liberty leakage"


def toy_library(groups):
    # A two-supply cell whose leakage groups are given as (when, supply, pW)
    lines = ['library (toy) {', '  delay_model : table_lookup;', '  capacitive_load_unit (1,pf);',
             '  leakage_power_unit : "1pW";', '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1uA";',
             '  voltage_map (VDDL, 1.2);', '  voltage_map (VDDH, 3.3);', '  voltage_map (VSS, 0);', '  nom_voltage : 1.2;',
             '  cell (toy) {', '    area : 1;', '    cell_leakage_power : 10;',
             '    pg_pin (VDDL) { pg_type : primary_power; voltage_name : VDDL; }',
             '    pg_pin (VDDH) { pg_type : primary_power; voltage_name : VDDH; }',
             '    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }']
    for when, supply, value in groups:
        lines.append(f'    leakage_power () {{ value : {value}; when : "{when}"; related_pg_pin : {supply}; }}')
    lines += ['    pin (A) { direction : input; capacitance : 0.001; related_power_pin : VDDL; related_ground_pin : VSS; }',
              '    pin (X) { direction : output; function : "A"; related_power_pin : VDDH; related_ground_pin : VSS; }',
              '  }', '}']
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("groups, reported", [
    ([("A", "VDDH", 8), ("!A", "VDDH", 12)], 10e-12),
    ([("A", "VDDH", 8), ("!A", "VDDH", 12), ("A", "VDDL", 0), ("!A", "VDDL", 0)], 20e-12),
], ids=["drawn-supply-only", "zero-groups-of-another-supply"])
def test_report_power_counts_zero_groups_again(tmp_path, groups, reported):
    # Hold OpenSTA to the behaviour that the writer works round: a supply whose groups are all zero adds the cell's leakage
    (tmp_path / "toy.lib").write_text(toy_library(groups))
    found = reported_leakage(tmp_path / "toy.lib", "toy", {"A": "input", "X": "output"}, tmp_path)
    assert found == pytest.approx(reported)
    assert agrees(found, 10e-12) == (reported == 10e-12)


@pytest.mark.parametrize("reported, written, wanted", [
    (1.0099, 1.0, True), (1.0101, 1.0, False), (0.9901, 1.0, True), (0.9899, 1.0, False), (0.0, 0.0, True),
    (1e-15, 0.0, False),
], ids=["under-above", "past-above", "under-below", "past-below", "both-zero", "zero-written"])
def test_agreement_limit(reported, written, wanted):
    assert agrees(reported, written) == wanted


@pytest.mark.parametrize("text", ["library (broken) {\n  cell (toy) {\n", None], ids=["garbled", "missing"])
def test_unreadable_library_gives_no_report(tmp_path, text):
    path = tmp_path / "toy.lib"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ReportError):
        reported_leakage(path, "toy", {"A": "input", "X": "output"}, tmp_path)


# Power groups of the committed Liberty

DRAWN = {"iface_lsup_1": {"VDDL", "VDDH"}, "iface_lsup_2": {"VDDL", "VDDH"}, "iface_lsdn_1": {"VDDL"},
         "iface_isolo_1": {"VDDH"}, "iface_bus8": {"VDDL", "VDDH"}}


def groups_of(cell):
    # Supplies named by every leakage_power and internal_power group of a cell and its pins
    found = {group.attributes["related_pg_pin"] for group in cell.all("leakage_power")}
    for pin in cell.all("pin"):
        found |= {group.attributes["related_pg_pin"] for group in pin.all("internal_power")}
    return found


@pytest.mark.parametrize("corner", corners(), ids=[corner["name"] for corner in corners()])
def test_power_groups_name_only_drawn_supplies(corner):
    library = libread.read(ROOT / "lib" / f"iface_{corner['name']}.lib")
    for name, supplies in DRAWN.items():
        assert groups_of(library.one("cell", name)) == supplies, name


# Energy where no output moves

def test_hidden_states_of_each_cell():
    assert [(arc.related, arc.side) for arc in load("iface_isolo_1").hidden()] == [("A", (("ISO", 1),)),
                                                                                 ("ISO", (("A", 0),))]
    assert load("iface_lsup_1").hidden() == []


@pytest.mark.parametrize("side, moves", [((("ISO", 1),), False), ((("ISO", 0),), True)], ids=["held", "passed"])
def test_hidden_run_stops_when_the_output_moves(tmp_path, side, moves):
    # A held by ISO high moves nothing; with ISO low the same edges move X, which the run must refuse
    cell = load("iface_isolo_1")
    corner = next(corner for corner in corners() if corner["name"] == "typ_1p20V_3p30V_25C")
    task = (cell, corner, Arc("", "A", "", side), tmp_path / "run")
    if moves:
        with pytest.raises(CharError, match="X moves on the rise of A"):
            simulate.hidden_task(task)
    else:
        found = simulate.hidden_task(task)
        assert found["pin"] == "A" and found["when"] == "ISO"
        assert len(found["energy"]["rise"]["VDDH"]) == 5

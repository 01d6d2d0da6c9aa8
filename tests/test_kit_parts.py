# Domains deck on kit PCell cases

import subprocess
import sys
from pathlib import Path

import pytest

import kit_parts
from iface_audit import frame
from iface_audit.decks.domains import CLEAN, FOUND

ROOT = Path(__file__).resolve().parent.parent

RESISTORS = [(kit_parts.resistor_path, "rppd"), (kit_parts.rsil_path, "rsil"), (kit_parts.rhigh_path, "rhigh")]


def run_deck(make, work):
    # Write the case and the domains file, then run the deck in its own process
    layout = frame.new_layout()
    cell = make(layout)
    gds = work / f"{cell.name}.gds"
    layout.write(str(gds))
    domains = kit_parts.write_domains(work / "kit_parts.toml")
    out = work / "domains"
    command = [sys.executable, "-m", "iface_audit.decks.domains", str(gds), cell.name,
               "--domains", str(domains), "--out", str(out)]
    print(f"{cell.name}: running the domains deck")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    print(f"{cell.name}: exit {result.returncode}")

    # Read each printed finding as (check, message)
    findings = [tuple(line.strip().split(": ", 1)) for line in result.stdout.splitlines() if line.startswith("  ")]
    report = out / f"{cell.name}.txt"
    return result.returncode, findings, report.read_text() if report.is_file() else ""


def section(report, title):
    # Give the lines of one report section, up to the next blank line
    lines = report.splitlines()
    start = lines.index(f"{title}:") + 1
    end = lines.index("", start) if "" in lines[start:] else len(lines)
    return lines[start:end]


def devices(report):
    # Read the report's device counts, such as "devices: rppd 1, sg13_lv_nmos 1"
    line = next(line for line in section(report, "read") if line.strip().startswith("devices:"))
    listed = line.split(":", 1)[1].strip()
    if listed == "none":
        return {}
    return {model: int(count) for model, count in (item.split() for item in listed.split(", "))}


def test_small_shifter_passes(tmp_path):
    code, findings, report = run_deck(kit_parts.small_shifter, tmp_path)
    assert (code, findings) == (CLEAN, [])

    # Check that every kit MOS was extracted
    counts = devices(report)
    print(f"small_shifter: devices {counts}")
    assert counts == {"sg13_lv_nmos": 1, "sg13_lv_pmos": 1, "sg13_hv_nmos": 2, "sg13_hv_pmos": 2}

    # Check that the kit's tie annotations were read as ignored text
    ignored = set()
    for line in section(report, "ignored text"):
        ignored |= set(line.split("): ", 1)[-1].split(", "))
    print(f"small_shifter: ignored text {sorted(ignored)}")
    assert {"well", "sub!"} <= ignored


def test_diode_reverse_passes(tmp_path):
    code, findings, report = run_deck(kit_parts.diode_reverse, tmp_path)
    assert (code, findings) == (CLEAN, [])
    assert devices(report).get("dpantenna") == 1


def test_diode_forward_is_flagged_by_well_tie(tmp_path):
    code, findings, report = run_deck(kit_parts.diode_forward, tmp_path)
    assert code == FOUND
    assert [check for check, _ in findings] == ["well tie"]
    assert "dpantenna" in findings[0][1] and "above its well's tie" in findings[0][1]


@pytest.mark.parametrize("make, model", RESISTORS, ids=[model for _, model in RESISTORS])
def test_resistor_path_is_flagged_by_lv_exposure(make, model, tmp_path):
    # The resistor carries iovdd to the lv gate
    code, findings, report = run_deck(make, tmp_path)
    assert code == FOUND
    assert [check for check, _ in findings] == ["lv exposure"]
    assert "gate" in findings[0][1] and "iovdd" in findings[0][1]
    assert devices(report) == {model: 1, "sg13_lv_nmos": 1}


def test_resistor_path_low_passes(tmp_path):
    code, findings, report = run_deck(kit_parts.resistor_path_low, tmp_path)
    assert (code, findings) == (CLEAN, [])
    assert devices(report) == {"rppd": 1, "sg13_lv_nmos": 1}

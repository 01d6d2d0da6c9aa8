# Domains deck on kit PCell cases

import pytest

import deck_runs
import kit_parts
from deck_runs import devices, ignored
from iface_audit.decks.domains import CLEAN, FOUND

RESISTORS = [(kit_parts.resistor_path, "rppd"), (kit_parts.rsil_path, "rsil"), (kit_parts.rhigh_path, "rhigh")]


def run_deck(make, work):
    run = deck_runs.run_deck(make, work, kit_parts.write_domains(work / "kit_parts.toml"))
    return run.code, run.findings, run.report


def test_small_shifter_passes(tmp_path):
    code, findings, report = run_deck(kit_parts.small_shifter, tmp_path)
    assert (code, findings) == (CLEAN, [])

    # Check that every kit MOS was extracted
    counts = devices(report)
    print(f"small_shifter: devices {counts}")
    assert counts == {"sg13_lv_nmos": 1, "sg13_lv_pmos": 1, "sg13_hv_nmos": 2, "sg13_hv_pmos": 2}

    # Check that the kit's tie annotations were read as ignored text
    texts = ignored(report)
    print(f"small_shifter: ignored text {sorted(texts)}")
    assert {"well", "sub!"} <= texts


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

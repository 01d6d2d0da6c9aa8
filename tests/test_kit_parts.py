# Domains deck on kit PCell cases

import pytest

import deck_runs
import kit_parts
from deck_runs import assert_findings, devices, finding, ignored
from iface_audit import frame
from iface_audit.decks.domains import CLEAN, FOUND

RESISTORS = [(kit_parts.resistor_path, "rppd"), (kit_parts.rsil_path, "rsil"), (kit_parts.rhigh_path, "rhigh")]
HIGH = "iovdd (VDDH, 3.6 V)"


def run_deck(make, work):
    run = deck_runs.run_deck(make, work, kit_parts.write_domains(work / "kit_parts.toml"))
    return run.code, run.findings, run.report


def part(make, name):
    # Draw a case again and give the one kit PCell of that name that it places, with the layout that owns it
    layout = frame.new_layout()
    cell = make(layout)
    found = [kit_parts.Part(instance.cell, instance.trans) for instance in cell.each_inst()
             if instance.cell.basic_name() == name]
    assert len(found) == 1, f"{cell.name} places {len(found)} {name}"
    return layout, found[0]


def centre(box):
    return box.center().x, box.center().y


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

    # Place the finding at the diode's anode, its Activ
    layout, diode = part(kit_parts.diode_forward, "dpantenna")
    assert_findings(findings, [finding("well tie", centre(diode.bound("Activ")), "P+ of dpantenna at",
                                       f"on pad reaches {HIGH}, above its well's tie vdd (VDDL, 1.32 V)")])


@pytest.mark.parametrize("make, model", RESISTORS, ids=[model for _, model in RESISTORS])
def test_resistor_path_is_flagged_by_lv_exposure(make, model, tmp_path):
    # The resistor carries iovdd to the lv gate
    code, findings, report = run_deck(make, tmp_path)
    assert code == FOUND

    # Place the finding at the nmos's gate over its Activ, where extraction places the device
    layout, nmos = part(make, "nmos")
    gate = centre(nmos.gate() & nmos.bound("Activ"))
    assert_findings(findings, [finding("lv exposure", gate, "sg13_lv_nmos at", "gate on", f"reaches {HIGH}")])
    assert devices(report) == {model: 1, "sg13_lv_nmos": 1}


def test_resistor_path_low_passes(tmp_path):
    code, findings, report = run_deck(kit_parts.resistor_path_low, tmp_path)
    assert (code, findings) == (CLEAN, [])
    assert devices(report) == {"rppd": 1, "sg13_lv_nmos": 1}

# Domains deck on foreign-style cases

import re

import pytest

import deck_runs
import foreign
from deck_runs import devices, ignored, section
from iface_audit import frame
from iface_audit.decks import domainfile
from iface_audit.decks.domains import CANNOT_RUN, CLEAN, FOUND, Deck

LOCATION = re.compile(r"at \((-?[\d.e+-]+), (-?[\d.e+-]+)\) um")
STRAYS = [foreign.esd_stray, foreign.diode_stray]


def run_deck(make, work, text=foreign.DOMAINS):
    return deck_runs.run_deck(make, work, foreign.write_domains(work / "foreign.toml", text))


def location(message):
    found = LOCATION.search(message)
    return (float(found.group(1)), float(found.group(2))) if found else None


def test_floating_rings_are_flagged_by_well_tie(tmp_path):
    run = run_deck(foreign.floating_rings, tmp_path)
    assert run.code == FOUND
    assert run.checks == ["well tie", "well tie"]

    # Check that each ring has its own finding
    places = [location(message) for _, message in run.findings]
    print(f"floating_rings: findings at {places}")
    assert None not in places and len(set(places)) == 2


def test_pad_labels_named_passes(tmp_path):
    run = run_deck(foreign.pad_labels, tmp_path)
    assert (run.code, run.findings) == (CLEAN, [])

    # Check that clamp's iovdd, which the entry does not name, was read as ignored text
    lines = section(run.report, "ignored text")
    print("pad_labels: ignored text\n" + "\n".join(lines))
    assert any("clamp" in line and line.endswith(": iovdd") for line in lines)


def test_pad_labels_plain_cannot_run(tmp_path):
    # The plain entry looks for iovdd in the top cell, which has none
    run = run_deck(foreign.pad_labels, tmp_path, foreign.PLAIN_DOMAINS)
    assert run.code == CANNOT_RUN
    assert "supply" in run.stderr and "iovdd" in run.stderr


def test_pad_labels_clamp_is_flagged_by_supply_short(tmp_path):
    # clamp's iovdd lies on the vdd rail, and the iovdd rail is left unlabelled
    run = run_deck(foreign.pad_labels, tmp_path, foreign.CLAMP_DOMAINS)
    assert run.code == FOUND
    assert "supply short" in run.checks


def test_std_block_ignored_is_flagged_by_lv_exposure(tmp_path):
    run = run_deck(foreign.std_block, tmp_path)
    assert run.code == FOUND
    assert set(run.checks) == {"lv exposure"}
    assert any("sg13_lv_pmos" in message for _, message in run.findings)


def test_std_block_bare_cannot_run(tmp_path):
    # Without the ignore list the leaves' own labels are neither supplies nor pins
    run = run_deck(foreign.std_block, tmp_path, foreign.BARE_DOMAINS)
    assert run.code == CANNOT_RUN
    assert re.search(r"label (A|B|Y|VDD|VSS) on Metal1.text is not a supply or pin of std_block", run.stderr)


def test_flat_shifter_passes(tmp_path):
    run = run_deck(foreign.flat_shifter, tmp_path)
    assert (run.code, run.findings) == (CLEAN, [])

    # Check that the kit's tie annotations, now in the top cell, were read as ignored text
    texts = ignored(run.report)
    print(f"flat_shifter: ignored text {sorted(texts)}")
    assert {"well", "sub!"} <= texts


def test_esd_pad_ok_passes(tmp_path):
    run = run_deck(foreign.esd_pad_ok, tmp_path)
    assert (run.code, run.findings) == (CLEAN, [])
    counts = devices(run.report)
    print(f"esd_pad_ok: devices {counts}")
    assert "diodevdd" in counts


def test_esd_pad_vddl_is_flagged_by_well_tie(tmp_path):
    # The pad on iovdd drives the anode above the cathode's vdd
    run = run_deck(foreign.esd_pad_vddl, tmp_path)
    assert run.code == FOUND
    assert any(check == "well tie" and "diodevdd" in message and "above its well's tie" in message
               for check, message in run.findings)


@pytest.mark.parametrize("make", STRAYS, ids=[make.__name__ for make in STRAYS])
def test_stray_recognition_cannot_run(make, tmp_path):
    run = run_deck(make, tmp_path)
    assert run.code == CANNOT_RUN
    assert "yields no device" in run.stderr


def test_macro_nwell_text_is_flagged_by_well_tie(tmp_path):
    # The NWell's iovdd text is no well port, so the well has no tie
    run = run_deck(foreign.macro_nwell_text, tmp_path)
    assert run.code == FOUND
    assert run.checks == ["well tie"]
    assert "NWell" in run.findings[0][1]

    # Check that the NWell text was read as ignored text
    lines = section(run.report, "ignored text")
    print("macro_nwell_text: ignored text\n" + "\n".join(lines))
    assert any("NWell" in line and "iovdd" in line for line in lines)


def test_antenna_cell_passes(tmp_path):
    run = run_deck(foreign.antenna_cell, tmp_path)
    assert (run.code, run.findings) == (CLEAN, [])
    counts = devices(run.report)
    print(f"antenna_cell: devices {counts}")
    assert counts == {"dantenna": 1, "dpantenna": 1}


def test_nbulay_joined_passes(tmp_path):
    # The drawn nBuLay ties the right well through the left well's ntap1
    run = run_deck(foreign.nbulay_joined, tmp_path)
    assert (run.code, run.findings) == (CLEAN, [])


def test_nbulay_apart_is_flagged_by_well_tie(tmp_path):
    run = run_deck(foreign.nbulay_apart, tmp_path)
    assert run.code == FOUND
    assert run.checks == ["well tie"]


def test_iso_box_is_flagged_by_well_tie(tmp_path):
    # The box's NWell ring has no ntap1
    run = run_deck(foreign.iso_box, tmp_path)
    assert run.code == FOUND
    assert run.checks == ["well tie"]


# Wells and substrate as nets

def deck_in_process(make, tmp_path):
    layout = frame.new_layout()
    cell = make(layout)
    checked = Deck(layout, cell, domainfile.read(foreign.write_domains(tmp_path / "foreign.toml")))
    checked.run()
    return checked


@pytest.mark.parametrize("make, wells", [(foreign.nbulay_joined, 1), (foreign.nbulay_apart, 2)],
                         ids=["joined", "apart"])
def test_nbulay_joins_two_wells_into_one_net(make, wells, tmp_path):
    checked = deck_in_process(make, tmp_path)
    print(f"{make.__name__}: {len(checked.wells)} NWell nets")
    assert len(checked.wells) == wells


@pytest.mark.parametrize("make, substrates", [(foreign.floating_rings, 1), (foreign.iso_box, 2)],
                         ids=["rings", "box"])
def test_substrate_is_one_net_outside_isolation_boxes(make, substrates, tmp_path):
    # A plain NWell ring leaves the substrate one net; nBuLay under a ring isolates the PWell inside
    checked = deck_in_process(make, tmp_path)
    nets = checked.extraction.substrate_nets()
    print(f"{make.__name__}: {len(nets)} substrate nets")
    assert len(nets) == substrates


# Fill, slits and device-free child cells

def test_filler_bridge_is_flagged_by_supply_short(tmp_path):
    # A Metal1 filler shape joins the vdd and iovdd rails, as the kit's LVS joins filler to its metal
    run = run_deck(foreign.filler_bridge, tmp_path)
    assert run.code == FOUND
    assert "supply short" in run.checks


def test_slit_cut_passes(tmp_path):
    # The same bridge drawn in Metal1 is cut by a slit, so the rails stay apart
    run = run_deck(foreign.slit_cut, tmp_path)
    assert (run.code, run.findings) == (CLEAN, [])


def test_named_label_on_an_island_of_a_device_free_cell_is_read(tmp_path):
    # The island's net floats inside its cell, which extraction keeps because the entry names the cell
    run = run_deck(foreign.tagged_island, tmp_path)
    assert (run.code, run.findings) == (CLEAN, [])


def test_top_label_over_an_island_of_a_device_free_cell_is_read(tmp_path):
    run = run_deck(foreign.top_label_on_island, tmp_path)
    assert (run.code, run.findings) == (CLEAN, [])


def test_child_text_is_counted_once_for_every_placement(tmp_path):
    checked = deck_in_process(foreign.text_array, tmp_path)
    columns, rows = foreign.TEXT_ARRAY
    placements = columns * rows * foreign.TEXT_ARRAY_COPIES
    counted = dict(checked.ignored[("Metal1.text", "in text_leaf, not named by the entry")])
    print(f"text_array: {counted} for {placements} placements")
    assert counted == {"first": placements, "second": placements}

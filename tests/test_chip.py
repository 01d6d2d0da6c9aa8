# Chip-sized case

import sys
from collections import Counter

import klayout.db as db
import pytest

import chip
import deck_runs
from iface_audit import frame
from iface_audit.decks import domainfile
from iface_audit.decks.domains import FOUND, Deck
from iface_audit.decks.extract import Extraction, key


@pytest.fixture(scope="module")
def quarter(tmp_path_factory):
    # Write the quarter chip from the routed block, the slices and the kit's standard cells
    assert chip.ROUTED_GDS.is_file(), f"run make routed first: no {chip.ROUTED_GDS}"
    work = tmp_path_factory.mktemp("chip")
    layout = frame.new_layout()
    cell = chip.iface_chip_quarter(layout)
    gds = work / f"{cell.name}.gds"
    layout.write(str(gds))
    return gds, cell.name, chip.write_domains(work / "domains.toml")


def test_quarter_chip_gives_its_planted_findings(quarter, tmp_path):
    gds, top, domains = quarter
    run = deck_runs.run_deck(lambda layout: load(layout, gds, top), tmp_path, domains)
    assert run.code == FOUND
    assert Counter(run.checks) == chip.EXPECTED
    messages = [message for _, message in run.findings]
    assert any(message.startswith("sg13_lv_nmos at (90.715, 60.96) um") for message in messages)
    assert "NWell at (90.5, 11) um is tied to no supply: its ntap1 carries no supply" in messages


def load(layout, gds, top):
    layout.read(str(gds))
    return layout.cell(top)


def test_quarter_chip_extracts_as_its_flattened_copy(quarter):
    # Extract a flattened copy as a second extraction, and hold the hierarchical one to it
    gds, top, domains = quarter
    layout = db.Layout()
    layout.read(str(gds))
    checked = Deck(layout, layout.cell(top), domainfile.read(domains))
    checked.run()
    flat_layout = db.Layout()
    flat_layout.read(str(gds))
    flat_top = flat_layout.cell(top)
    flat_top.flatten(True)
    print(f"{top}: extracting a flattened copy", file=sys.stderr)
    flat = Extraction(flat_layout, flat_top)

    # Compare devices, links included, and the nets that devices use
    kinds = [Counter(device.device_class().name for device in extraction.circuit.each_device())
             for extraction in (checked.extraction, flat)]
    used = [sum(1 for net in extraction.circuit.each_net() if net.terminal_count())
            for extraction in (checked.extraction, flat)]
    print(f"{top}: devices {kinds[0]}; nets with terminals {used[0]} and {used[1]} flat")
    assert kinds[0] == kinds[1]
    assert used[0] == used[1]

    # Group the labels by their net in both, the substrate's text apart since it has no shape
    hierarchical, flattened = {}, {}
    for found in checked.labels:
        place = (found.text, found.x, found.y)
        hierarchical.setdefault(found.net, set()).add(place)
        net = "substrate" if found.conductor == "Substrate" else key(flat.probe(found.conductor, found.x, found.y))
        flattened.setdefault(net, set()).add(place)
    assert sorted(map(sorted, hierarchical.values())) == sorted(map(sorted, flattened.values()))

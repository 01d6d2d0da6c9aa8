# Chip-sized case

import re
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
from iface_audit.kit import layer

MOS = ["sg13_lv_nmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_hv_pmos"]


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


@pytest.fixture(scope="module")
def run(quarter, tmp_path_factory):
    # Run the deck on the quarter chip once, in its own process, for the tests of its findings and report
    gds, top, domains = quarter
    return deck_runs.run_deck(lambda layout: load(layout, gds, top), tmp_path_factory.mktemp("deck"), domains)


@pytest.fixture(scope="module")
def checked(quarter):
    # Run the deck on the quarter chip in this process, for the tests that read its extraction
    gds, top, domains = quarter
    layout = db.Layout()
    layout.read(str(gds))
    deck = Deck(layout, layout.cell(top), domainfile.read(domains))
    deck.run()
    return deck


@pytest.fixture(scope="module")
def drawn(quarter):
    # Read the quarter chip's layers flat, as the tests of its contents count them
    gds, top, _ = quarter
    layout = db.Layout()
    layout.read(str(gds))
    return Drawn(layout, layout.cell(top))


class Drawn:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self._regions = {}

    def __getitem__(self, name):
        # Give one kit layer's merged shapes, flat
        if name not in self._regions:
            index = self.layout.find_layer(*layer(name))
            region = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self._regions[name] = region.merged()
        return self._regions[name]

    def texts(self, name, text):
        index = self.layout.find_layer(*layer(name))
        return db.Texts(self.top.begin_shapes_rec(index)).with_text(text, False)

    def fill_gates(self):
        # A fill gate is a GatPoly filler strip across an Activ filler square
        return self["GatPoly.filler"] & self["Activ.filler"]

    def boxes(self):
        # An isolation box is a Recog.diode ring over nBuLay carrying the kit's isolbox text
        return self["Recog.diode"].interacting(self["nBuLay"]).interacting(self.texts("TEXT", "isolbox"))

    def gates(self):
        # Give the drawn gates of each MOS kind, as the deck extracts them
        gate = (self["GatPoly"] & self["Activ"]) - self["PolyRes"] - self["RES"]
        thick = self["ThickGateOx"]
        nmos = gate - self["pSD"] - self["nSD.block"]
        pmos = gate & self["pSD"]
        return {"sg13_lv_nmos": nmos - thick, "sg13_hv_nmos": nmos & thick,
                "sg13_lv_pmos": pmos - thick, "sg13_hv_pmos": pmos & thick}


def load(layout, gds, top):
    layout.read(str(gds))
    return layout.cell(top)


def test_quarter_chip_gives_its_planted_findings(run):
    assert run.code == FOUND, run.stderr
    assert Counter(run.checks) == chip.EXPECTED
    messages = [message for _, message in run.findings]
    assert any(message.startswith("sg13_lv_nmos at (90.715, 60.96) um") for message in messages)
    assert "NWell at (90.5, 11) um is tied to no supply: its ntap1 carries no supply" in messages


def test_quarter_chip_holds_fill_gates(drawn):
    gates = drawn.fill_gates()
    squares = drawn["Activ.filler"]
    crossed = squares.interacting(drawn["GatPoly.filler"])
    print(f"quarter chip: {gates.count()} fill gates on {crossed.count()} of {squares.count()} Activ filler squares")
    assert gates.count() >= chip.GATES_PER_TILE
    assert gates.count() == crossed.count()


def test_quarter_chip_fills_every_layer(drawn):
    found = {name: drawn[f"{name}.filler"].count() for name in chip.FILLED_LAYERS}
    print(f"quarter chip: filler shapes {found}")
    assert all(found.values())


def test_quarter_chip_holds_isolation_boxes_of_many_finger_nmos(drawn):
    # Count the hv nmos fingers inside each box
    boxes = drawn.boxes()
    fingers = drawn.gates()["sg13_hv_nmos"]
    inside = [fingers.inside(db.Region(polygon).hulls()).count() for polygon in boxes.each()]
    print(f"quarter chip: {boxes.count()} isolation boxes with {inside} hv nmos fingers")
    assert boxes.count() >= 1
    assert all(count == chip.CLAMP_FINGERS for count in inside)


def test_quarter_chip_has_fill_gates_in_an_iovdd_well(drawn, checked):
    # Find the supplies of the NWell under each fill gate that an NWell holds
    in_wells = drawn.fill_gates().inside(drawn["NWell"])
    supplies = set()
    for polygon in in_wells.each():
        net = checked.extraction.probe_region("nwell", polygon.bbox().center())
        supplies |= set(checked.net_supplies.get(key(net), {})) if net is not None else set()
    print(f"quarter chip: {in_wells.count()} fill gates in NWell, on {sorted(supplies) or 'no supply'}")
    assert in_wells.count() >= 1
    assert "iovdd" in supplies


def test_quarter_chip_counts_fill_gates_as_fill(run, drawn):
    # Read the fill gates from the report's read section
    assert run.code == FOUND, run.stderr
    lines = [line.strip() for line in deck_runs.section(run.report, "read")]
    counted = [re.match(r"fill gates: ([\d,]+)", line) for line in lines if line.startswith("fill gates:")]
    assert counted and counted[0], "the report's read section has no line of fill gates"
    fill_gates = int(counted[0].group(1).replace(",", ""))
    print(f"quarter chip: the deck counts {fill_gates} fill gates, the layout holds {drawn.fill_gates().count()}")
    assert fill_gates == drawn.fill_gates().count()

    # Count the MOS of drawn gates only, and an isolbox device for each box
    devices = deck_runs.devices(run.report)
    gates = {model: region.count() for model, region in drawn.gates().items()}
    print(f"quarter chip: the deck counts {devices}; drawn gates give {gates}")
    assert {model: devices.get(model, 0) for model in MOS} == gates
    assert devices.get("isolbox") == drawn.boxes().count()


def test_quarter_chip_extracts_as_its_flattened_copy(quarter, checked):
    # Extract a flattened copy as a second extraction, and hold the hierarchical one to it
    gds, top, _ = quarter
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

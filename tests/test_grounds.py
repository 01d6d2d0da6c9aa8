# Domains deck on substrate grounds

import re

import pytest

import deck_runs
import grounds
from deck_runs import devices, section
from iface_audit.decks.domainfile import Supply
from iface_audit.decks.domains import CLEAN, FOUND, Deck, Label

PLACE = r"\((-?[\d.e+-]+), (-?[\d.e+-]+)\) um"
PAIR = re.compile(rf"  (\S+) and net at {PLACE} meet only through the substrate$")
ISOLATED = re.compile(rf"  the isolated PWell at {PLACE} is held at vss \(VSS, 0 V\)$")
SHORT = re.compile(rf"the substrate is tied to (.+) at {PLACE} and to (.+) at {PLACE}$")
EXPOSED = re.compile(rf"sg13_lv_nmos at {PLACE}: (.+)$")
UNTIED = re.compile(rf"NWell at {PLACE} is tied to no supply: its ntap1 carries no supply$")
SUPPLY_NAMES = {"vss": "vss (VSS, 0 V)", "vdd": "vdd (VDDL, 1.32 V)"}


def run_deck(make, work):
    return deck_runs.run_deck(make, work, grounds.write_domains(work / "grounds.toml"))


def place(first, second):
    return float(first), float(second)


def near(expected):
    return pytest.approx(expected, abs=1e-3)


def test_analog_ground_passes(tmp_path):
    run = run_deck(grounds.analog_ground, tmp_path)
    assert (run.code, run.findings) == (CLEAN, [])
    counts = devices(run.report)
    print(f"analog_ground: devices {counts}")
    assert counts == {"rppd": 2, "sg13_hv_nmos": 1, "sg13_lv_nmos": 1, "sg13_lv_pmos": 1}

    # Check that the section lies between what the deck read and the ignored text
    titles = [line for line in run.report.splitlines() if line.endswith(":") and not line.startswith(" ")]
    print(f"analog_ground: report sections {titles}")
    assert titles.index("read:") < titles.index("substrate ties:") < titles.index("ignored text:")

    # The ground is named by the lower end of the divider, its lowest GatPoly
    lines = section(run.report, "substrate ties")
    print("analog_ground: substrate ties\n" + "\n".join(lines))
    lower = grounds.resistor_ends(grounds.DIVIDER_X, grounds.LOWER_RESISTOR_Y)[0].center()
    assert lines[0] == "  the substrate is held at vss (VSS, 0 V)"
    assert len(lines) == 2
    pair = PAIR.match(lines[1])
    assert pair is not None and pair.group(1) == "vss"
    assert place(*pair.group(2, 3)) == near((lower.x, lower.y))


def test_substrate_short_names_both_ties_in_ascending_volts(tmp_path):
    orders = {grounds.substrate_short: ("vss", "vdd"), grounds.substrate_short_swapped: ("vdd", "vss")}
    listed = []
    for make, order in orders.items():
        work = tmp_path / make.__name__
        work.mkdir()
        run = run_deck(make, work)
        assert run.code == FOUND
        assert run.checks == ["supply short"]
        found = SHORT.match(run.findings[0][1])
        assert found is not None, run.findings[0][1]

        # Check each supply's place against its own tie
        ties = grounds.short_tie_places(order)
        supplies = [found.group(1), found.group(4)]
        places = [place(*found.group(2, 3)), place(*found.group(5, 6))]
        print(f"{make.__name__}: {supplies} at {places}, ties at {ties}")
        assert supplies == [SUPPLY_NAMES["vss"], SUPPLY_NAMES["vdd"]]
        assert places == [near(ties["vss"]), near(ties["vdd"])]
        listed.append(supplies)
    assert listed[0] == listed[1]


def test_untied_substrate_takes_iovdd_to_an_lv_bulk(tmp_path):
    run = run_deck(grounds.untied_substrate_ties, tmp_path)
    assert run.code == FOUND
    assert run.checks == ["lv exposure"]
    found = EXPOSED.match(run.findings[0][1])
    assert found is not None, run.findings[0][1]

    # The lv dummy is placed at its gate, and only its bulk reaches iovdd
    expected = grounds.untied_gate_place()
    print(f"untied_substrate_ties: finding at {place(*found.group(1, 2))}, gate at {expected}")
    assert place(*found.group(1, 2)) == near(expected)
    terminals = found.group(3).split("; ")
    assert len(terminals) == 1
    assert terminals[0].startswith("bulk on ") and terminals[0].endswith("reaches iovdd (VDDH, 3.6 V)")


def test_isolbox_ground_passes(tmp_path):
    run = run_deck(grounds.isolbox_ground, tmp_path)
    assert (run.code, run.findings) == (CLEAN, [])
    counts = devices(run.report)
    print(f"isolbox_ground: devices {counts}")
    assert counts.get("isolbox") == 1

    # The resistor mark leaves the ground and vss one net, which holds the box's PWell
    lines = section(run.report, "substrate ties")
    print("isolbox_ground: substrate ties\n" + "\n".join(lines))
    assert not any("meet only through" in line for line in lines)
    held = [ISOLATED.match(line) for line in lines]
    held = [found for found in held if found is not None]
    assert len(held) == 1
    assert place(*held[0].group(1, 2)) == near(grounds.hole_centre())


def test_ring_cell_is_flagged_by_well_tie(tmp_path):
    # The ring's cell holds no device, yet its NWell stays a net and is judged
    run = run_deck(grounds.ring_cell, tmp_path)
    assert run.code == FOUND
    assert run.checks == ["well tie"]
    found = UNTIED.match(run.findings[0][1])
    assert found is not None, run.findings[0][1]
    print(f"ring_cell: finding at {place(*found.group(1, 2))}, ring side at {grounds.ring_place()}")
    assert place(*found.group(1, 2)) == near(grounds.ring_place())


# Pairs of grounds, named against the first supply net by name

def substrate_lines(labels):
    # Run the substrate report alone on one substrate that ties two nets carrying the labels given
    checked = Deck.__new__(Deck)
    checked.dbu, checked.substrate_lines = 0.001, []
    checked.extraction = type("Extraction", (), {"substrate_key": staticmethod(lambda: "substrate"),
                                                 "net_shapes": staticmethod(lambda name, nets: {})})()
    ground = Supply("vss", "VSS", 0.0)
    checked.net_supplies = {net: {label: Supply(label, "VSS", 0.0)} for net, label in labels.items()}
    checked.labels_by_net = {net: [Label(label, "Metal1", "Metal1.text", 0, 0, net)] for net, label in labels.items()}
    checked.soft = {"substrate": set(labels)}
    checked.held = {"substrate": {"vss": ground}}
    checked._substrate_report()
    return checked.substrate_lines


@pytest.mark.parametrize("order", [0, 1])
def test_ground_pairs_name_the_first_supply_by_label_in_either_order(order):
    labels = [{"first": "vss", "second": "iovss"}, {"first": "iovss", "second": "vss"}][order]
    lines = substrate_lines(labels)
    print(f"order {order}: {lines}")
    assert lines == ["the substrate is held at vss (VSS, 0 V)", "iovss and vss meet only through the substrate"]

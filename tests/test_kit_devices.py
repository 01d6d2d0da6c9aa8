# Domains deck on the kit's diodes, bipolar transistors and fill gates

import os
import re
import subprocess
import sys
from collections import Counter

import pytest

import deck_runs
import kit_devices
from deck_runs import devices, section
from iface_audit.decks.domains import CANNOT_RUN, CLEAN, FOUND
from iface_audit.decks.extract import MOS
from iface_audit.decks.kit_devices import MODELS
from iface_audit.kit import kit_root

LOCATION = re.compile(r"at \((-?[\d.e+-]+), (-?[\d.e+-]+)\) um")
COMPARED = set(MOS) | set(MODELS)

# Places of the isolation box, from the PCell's ring width and the box's size
BOX_LEFT, BOX_RIGHT = -kit_devices.BOX_WELL, kit_devices.BOX[0] - kit_devices.BOX_WELL
HOLE_CENTRE = ((kit_devices.BOX[0] - 2 * kit_devices.BOX_WELL) / 2, (kit_devices.BOX[1] - 2 * kit_devices.BOX_WELL) / 2)


def run_deck(make, work):
    return deck_runs.run_deck(make, work, kit_devices.write_domains(work / "kit_devices.toml"))


def places(message):
    return [(float(x), float(y)) for x, y in LOCATION.findall(message)]


def near(found, expected):
    return len(found) == len(expected) and all(abs(a - b) < 0.001 for point, want in zip(found, expected)
                                               for a, b in zip(point, want))


# Isolation boxes

def test_isolbox_with_its_ring_on_iovdd_is_clean(tmp_path):
    run = run_deck(kit_devices.isolbox_on_iovdd, tmp_path)
    assert (run.code, run.findings) == (CLEAN, [])
    assert devices(run.report) == {"isolbox": 1, "sg13_hv_nmos": 1}

    # Check that the box's PWell is held at its tie's supply
    lines = section(run.report, "substrate ties")
    print("isolbox_on_iovdd: substrate ties\n" + "\n".join(lines))
    assert lines == [f"  the isolated PWell at ({HOLE_CENTRE[0]:g}, {HOLE_CENTRE[1]:g}) um is held at vss (VSS, 0 V)"]


def test_isolbox_with_a_floating_ring_is_one_well_tie_finding(tmp_path):
    run = run_deck(kit_devices.isolbox_floating, tmp_path)
    assert run.code == FOUND
    assert run.checks == ["well tie"]
    message = run.findings[0][1]
    assert message.endswith("is tied to no supply: its ntap1 carries no supply")

    # The ring's lowest trapezoid is its bottom side
    assert near(places(message), [((BOX_LEFT + BOX_RIGHT) / 2, -kit_devices.BOX_WELL / 2)])


def test_isolbox_pwell_above_its_ring_is_flagged(tmp_path):
    run = run_deck(kit_devices.isolbox_on_vdd, tmp_path)
    assert run.code == FOUND
    assert run.checks == ["well tie"]
    message = run.findings[0][1]
    assert message.startswith("P+ of isolbox at ")
    assert message.endswith("reaches iovdd (VDDH, 3.6 V), above its well's tie vdd (VDDL, 1.32 V)")
    assert near(places(message), [HOLE_CENTRE, HOLE_CENTRE])


# Bipolar transistors and the Schottky diode

def test_pnp_emitter_above_its_base_is_no_forward_bias(tmp_path):
    # The emitter is forward-biased by design, so it is no P+ region for the well tie check
    run = run_deck(kit_devices.pnp_bandgap, tmp_path)
    assert (run.code, run.findings) == (CLEAN, [])
    assert devices(run.report) == {"pnpMPA": 1}
    assert "p_junction 0" in run.report


def test_schottky_cathode_on_a_signal_needs_no_supply_tie(tmp_path):
    run = run_deck(kit_devices.schottky_signal, tmp_path)
    assert (run.code, run.findings) == (CLEAN, [])
    assert devices(run.report) == {"schottky_nbl1": 1}
    assert "is the cathode of schottky_nbl1, which needs no supply tie" in run.report


def test_npn_is_extracted(tmp_path):
    run = run_deck(kit_devices.npn_signal, tmp_path)
    assert (run.code, run.findings) == (CLEAN, [])
    assert devices(run.report) == {"npn13G2": 1}


# Device counts against the kit's own LVS extraction

def kit_lvs_counts(gds, top, work):
    # Extract the layout with the kit's LVS alone and count the devices of the kinds that the deck extracts
    script = kit_root() / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    run_dir = work / "kit_lvs"
    command = [sys.executable, str(script), f"--layout={gds}", f"--topcell={top}", "--net_only",
               f"--run_dir={run_dir}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=600,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    netlists = list(run_dir.glob("*_extracted.cir"))
    assert result.returncode == 0 and len(netlists) == 1, result.stdout[-2000:] + result.stderr[-2000:]
    counts = Counter()
    for line in netlists[0].read_text().splitlines():
        if line[:1] in ("*", ".", "+", ""):
            continue
        models = [token for token in line.split() if token in COMPARED]
        counts.update(models[:1])
    return dict(counts)


CASES = [kit_devices.isolbox_on_iovdd, kit_devices.pnp_bandgap, kit_devices.schottky_signal, kit_devices.npn_signal]


@pytest.mark.parametrize("make", CASES, ids=[make.__name__ for make in CASES])
def test_device_counts_match_the_kit_lvs(make, tmp_path):
    run = run_deck(make, tmp_path)
    ours = {model: count for model, count in devices(run.report).items() if model in COMPARED}
    theirs = kit_lvs_counts(tmp_path / f"{make.__name__}.gds", make.__name__, tmp_path)
    print(f"{make.__name__}: deck {ours}, kit LVS {theirs}")
    assert ours == theirs and ours


# Fill gates

def test_fill_gate_in_a_vddh_well_is_fill(tmp_path):
    run = run_deck(kit_devices.fill_gate_in_vddh_well, tmp_path)
    assert (run.code, run.findings) == (CLEAN, [])
    assert devices(run.report) == {}
    assert "fill gates: 1, drawn only of filler" in run.report


def test_filler_over_drawn_activ_stops_at_its_place(tmp_path):
    run = run_deck(kit_devices.filler_on_drawn_activ, tmp_path)
    assert run.code == CANNOT_RUN
    assert "filler meets a drawn gate layer at" in run.stderr
    poly, activ_top = kit_devices.FILL_POLY, kit_devices.FILL_ACTIV[3]
    assert near(places(run.stderr), [((poly[0] + poly[2]) / 2, activ_top + 0.75)])


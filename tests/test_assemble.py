# Bus block assembler

import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

import bus_cases
import kit_drc
from iface_audit import assemble, build, frame, lef
from iface_audit.assemble import AssemblyError

SLICES = ["iface_lsup_1", "iface_lsup_2", "iface_lsdn_1", "iface_isolo_1", "iface_tap", "iface_end",
          "iface_fill_1", "iface_fill_2", "iface_fill_4"]
WIDTHS = {"iface_lsup_1": 4.8, "iface_lsup_2": 4.8, "iface_lsdn_1": 4.8, "iface_isolo_1": 4.8, "iface_tap": 1.44,
          "iface_end": 2.88, "iface_fill_1": 0.48, "iface_fill_2": 0.96, "iface_fill_4": 1.92}
BIT, END, TAP = 4.8, 2.88, 1.44


@pytest.fixture(scope="module")
def slices(tmp_path_factory):
    # Build every slice once, into a folder of its own
    folder = tmp_path_factory.mktemp("slices")
    print("building the slices")
    for name in SLICES:
        build.build(name, folder)
    return folder


def _copy(slices, tmp_path):
    folder = tmp_path / "gds"
    shutil.copytree(slices, folder)
    return folder


def _write(tmp_path, text, name="iface_bus_case"):
    path = tmp_path / f"{name}.toml"
    path.write_text(text)
    return path


def _deck(gds, top, domains, out):
    print(f"{top}: running the domains deck")
    result = subprocess.run([sys.executable, "-m", "iface_audit.decks.domains", str(gds), top,
                             "--domains", str(domains), "--out", str(out)],
                            cwd=build.ROOT, capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    return result


# Tap rule

def test_row_just_inside_the_pitch_needs_no_tap():
    # Five bits put the end slices' centres 2.88 + 5 x 4.80 = 26.88 um apart
    assert assemble.tap_slots(5, 26.88, BIT, END, TAP) == []


def test_row_just_past_the_pitch_gets_one_tap():
    slots = assemble.tap_slots(5, 26.87, BIT, END, TAP)
    assert len(slots) == 1
    centres = assemble.tie_centres(5, slots, BIT, END, TAP)
    assert max(b - a for a, b in zip(centres, centres[1:])) <= 26.87


@pytest.mark.parametrize("pitch, taps", [(26.88, 0), (26.87, 1)])
def test_description_places_the_taps_of_its_pitch(tmp_path, pitch, taps):
    path = _write(tmp_path, bus_cases.text(slices=["iface_lsup_1"] * 5, rows=1, tap_pitch=pitch))
    plan = assemble.plan(assemble.description(path), WIDTHS)
    assert sum(1 for slot in plan.slots if slot.role == "tap") == taps


@pytest.mark.parametrize("count", range(1, 41))
def test_ties_stay_within_the_pitch(count):
    slots = assemble.tap_slots(count, 28.0, BIT, END, TAP)
    centres = assemble.tie_centres(count, slots, BIT, END, TAP)
    assert max(b - a for a, b in zip(centres, centres[1:])) <= 28.0 + 1e-9


def test_pitch_too_short_for_one_bit_fails():
    with pytest.raises(AssemblyError, match="holds no 4.8 um bit"):
        assemble.tap_slots(3, 5.0, BIT, END, TAP)


# Bit pitch

@pytest.mark.parametrize("order", [["iface_lsup_1", "iface_lsup_2"], ["iface_lsup_2", "iface_lsup_1"]])
def test_unequal_slice_widths_fail_in_both_orders(tmp_path, order):
    path = _write(tmp_path, bus_cases.text(slices=order, rows=1))
    widths = {**WIDTHS, "iface_lsup_2": 5.28}
    with pytest.raises(AssemblyError, match="bit pitch: .* 4.8 um|bit pitch: .* 5.28 um") as caught:
        assemble.plan(assemble.description(path), widths)
    assert "iface_lsup_1" in str(caught.value) and "iface_lsup_2" in str(caught.value)


def test_wider_isolation_slice_fails(tmp_path):
    path = _write(tmp_path, bus_cases.text(isolation=bus_cases.held(range(6))))
    with pytest.raises(AssemblyError, match="bit pitch: iface_lsup_1 is 4.8 um wide and iface_isolo_1 5.28 um"):
        assemble.plan(assemble.description(path), {**WIDTHS, "iface_isolo_1": 5.28})


def test_wider_slice_layout_fails_and_writes_nothing(slices, tmp_path):
    # Put a fill-like cell of 11 sites in iface_lsup_2's place
    gds = _copy(slices, tmp_path)
    layout = frame.new_layout()
    frame.fill(layout, "iface_lsup_2", 11)
    layout.write(str(gds / "iface_lsup_2.gds"))
    out = tmp_path / "out"
    with pytest.raises(AssemblyError, match="bit pitch"):
        assemble.assemble(assemble.DESCRIPTION, gds, out)
    assert not out.exists() and not (gds / "iface_bus8.gds").exists()


# Descriptions that can't be built

BAD = [
    ("unknown slice", bus_cases.text(slices=bus_cases.UP + ["iface_lsup_9", "iface_lsdn_1"]),
     "unknown slice 'iface_lsup_9'"),
    ("tie as a bit", bus_cases.text(slices=bus_cases.UP + ["iface_tap", "iface_lsdn_1"]), "unknown slice 'iface_tap'"),
    ("isolation as a bit", bus_cases.text(slices=["iface_isolo_1"]), "a bit slice has one of each"),
    ("too few rows", bus_cases.text(rows=1, isolation=bus_cases.held(range(6))), "too few rows"),
    ("no enable", bus_cases.text(isolation=bus_cases.held(range(6), enable=None)),
     "isolation of bits 0, 1, 2, 3, 4, 5 has no enable"),
    ("empty enable", bus_cases.text(isolation=bus_cases.held([0], enable="")), "isolation of bits 0 has no enable"),
    ("isolation behind a down-shifter", bus_cases.text(isolation=bus_cases.held([6])),
     "bit 6 of iface_lsdn_1 drives X on VDDL, but iface_isolo_1 takes A on VDDH"),
    ("isolation bit out of range", bus_cases.text(isolation=bus_cases.held([8])), "distinct bits from 0 to 7"),
    ("slices short of the bits", bus_cases.text(bits=9), "one slice for each of the 9 bits"),
    ("odd rows", bus_cases.text(rows=3, isolation=bus_cases.held([0])), "3 rows are no whole number of bands"),
    ("uneven bands", bus_cases.text(slices=["iface_lsup_1"] * 7, rows=2), "7 bits do not split evenly over 2 bands"),
    ("zero rows", bus_cases.text(rows=0), "rows must be a whole number of at least 1"),
    ("no tap pitch", bus_cases.text(tap_pitch=0), "tap_pitch must be a length"),
    ("unknown key", bus_cases.text(extra="colour = 1"), "unknown key colour"),
    ("port used twice", bus_cases.text(isolation=bus_cases.held([0], enable="A1")), "port names A1 are used twice"),
    ("garbled", "bits = [\n", "is not TOML"),
]


@pytest.mark.parametrize("case, text, message", BAD, ids=[case for case, _, _ in BAD])
def test_bad_description_fails_and_writes_nothing(slices, tmp_path, case, text, message):
    print(f"description with {case}")
    path = _write(tmp_path, text)
    out = tmp_path / "out"
    before = sorted(path.name for path in slices.iterdir())
    with pytest.raises(AssemblyError, match=message):
        assemble.assemble(path, slices, out)
    assert not out.exists()
    assert sorted(path.name for path in slices.iterdir()) == before


def test_missing_description_fails(tmp_path, capsys):
    assert assemble.main([str(tmp_path / "absent.toml"), "--out", str(tmp_path / "out")]) == 1
    assert "no bus description" in capsys.readouterr().err


def test_missing_slice_layout_fails(tmp_path):
    with pytest.raises(AssemblyError, match="no layout of iface_end"):
        assemble.assemble(assemble.DESCRIPTION, tmp_path, tmp_path / "out")


# The 8-bit block

@pytest.fixture(scope="module")
def bus8(slices, tmp_path_factory):
    work = tmp_path_factory.mktemp("bus8")
    gds = work / "gds"
    shutil.copytree(slices, gds)
    print("assembling iface_bus8")
    bus, plan, path = assemble.assemble(assemble.DESCRIPTION, gds, work / "out")
    return bus, plan, path, work


def test_bus8_rows(bus8):
    bus, plan, _, _ = bus8
    assert (bus.bits, bus.rows, bus.stages) == (8, 2, 2)
    # Two ends, one tap and eight bits a row: 2 x 2.88 + 1.44 + 8 x 4.80 um
    assert plan.width == pytest.approx(45.6)
    assert plan.height == pytest.approx(22.68)
    roles = [[slot.role for slot in plan.slots if slot.row == row] for row in range(2)]
    assert roles[0] == ["end", "bit", "bit", "bit", "bit", "tap", "bit", "bit", "bit", "bit", "end"]
    assert roles[1].count("isolation") == 6 and roles[1].count("tap") == 1
    assert max(b - a for a, b in zip(plan.ties, plan.ties[1:])) <= 28.0


def test_bus8_abstract_matches_the_committed_lef(bus8):
    _, _, _, work = bus8
    path = assemble.abstract(assemble.DESCRIPTION, work / "gds", work / "lef")
    assert path.read_text() == (build.ROOT / "lef" / "iface_bus8.lef").read_text()
    assert "  CLASS BLOCK ;\n" in path.read_text()


def test_bus8_views_follow_the_description(bus8):
    bus, _, _, work = bus8
    spice = (work / "out" / "iface_bus8.spice").read_text()
    assert "Xbit0 A0 X0_raw VDDL VDDH VSS VDDL VDDH VSS iface_lsup_1" in spice
    assert "Xiso0 X0_raw ISO X0 VDDL VDDH VSS VDDL VDDH VSS iface_isolo_1" in spice
    assert "Xbit7 A7 X7 VDDL VDDH VSS VDDL VDDH VSS iface_lsdn_1" in spice
    assert spice.count("\nX") == 14
    netlist = (work / "out" / "iface_bus8_netlist.v").read_text()
    assert "iface_lsup_1 bit0 (.A(A0), .X(X0_raw));" in netlist
    assert "iface_isolo_1 iso0 (.A(X0_raw), .ISO(ISO), .X(X0));" in netlist
    assert "iface_lsdn_1 bit7 (.A(A7), .X(X7));" in netlist
    assert len(re.findall(r"^\tiface_\w+ (?:bit|iso)\d+ ", netlist, re.MULTILINE)) == 14
    assert assemble.functions(bus)["X0"] == "(A0)&!ISO" and assemble.functions(bus)["X6"] == "A6"
    domains = (work / "out" / "domains.toml").read_text()
    assert 'pins."X0" = {direction = "output", domain = "VDDH"}' in domains
    assert 'pins."X6" = {direction = "output", domain = "VDDL"}' in domains


def test_bus8_passes_the_deck(bus8, tmp_path):
    _, _, path, work = bus8
    result = _deck(path, "iface_bus8", work / "out" / "domains.toml", tmp_path)
    assert result.returncode == 0
    assert "input domain   clean (9 input nets, 9 feeding slice pins)" in (tmp_path / "iface_bus8.txt").read_text()


def test_wire_near_slice_metal_fails(slices):
    # Run a Metal1 wire across the isolation row's enable line, once clear of the slices and once on a rail
    layout, widths = assemble.read_slices(slices, SLICES)
    bus = assemble.description(assemble.DESCRIPTION)
    block = assemble.Block(assemble.plan(bus, widths), layout, widths)
    block.wire("a clear wire", lambda cell: assemble.hline(cell, 10.0, 12.0, 22.68 - assemble.ENABLE_Y))
    with pytest.raises(AssemblyError, match=r"a wire on the rail: its Metal1 comes within 0.22 um of slice metal"):
        block.wire("a wire on the rail", lambda cell: assemble.hline(cell, 10.0, 12.0, 11.34 + 0.3))


# A wide block of four bands

def test_64_bits_in_four_bands(slices, tmp_path):
    gds = _copy(slices, tmp_path)
    path = _write(tmp_path, bus_cases.wide(64, rows=8), "iface_bus64")
    bus, plan, block = assemble.assemble(path, gds, tmp_path / "out")
    assert (bus.bands, plan.width, plan.height) == (4, pytest.approx(86.88), pytest.approx(90.72))
    assert _deck(block, "iface_bus64", tmp_path / "out" / "domains.toml", tmp_path / "deck").returncode == 0

    # Find 48 enable stubs and the riser on the one ISO net
    layout = db.Layout()
    layout.read(str(block))
    nets = lef._nets(layout, layout.cell("iface_bus64"))
    assert len(list(nets["ISO"]["Metal2"].merged().each())) == 49

    print("iface_bus64: running the kit's DRC")
    counts = kit_drc.run(block, "iface_bus64", tmp_path, front_end=False)
    assert counts == {}

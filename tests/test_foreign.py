# Domains deck on foreign-style cases

import re

import klayout.db as db
import pytest

import deck_runs
import foreign
import kit_parts
from deck_runs import assert_findings, devices, finding, ignored, inner_points, near, place, region, section
from iface_audit import frame
from iface_audit.decks import domainfile
from iface_audit.decks.domains import CANNOT_RUN, CLEAN, FOUND, Deck
from iface_audit.kit import layer

STOPPED = ": domains deck cannot run: "
STRAYS = [(foreign.esd_stray, "Recog.esd"), (foreign.diode_stray, "Recog.diode")]

HIGH = "iovdd (VDDH, 3.6 V)"
LOW = "vdd (VDDL, 1.32 V)"
NO_SUPPLY = "NWell at", "is tied to no supply: its ntap1 carries no supply"
NO_TIE = "NWell at", "is tied to no supply: it has no ntap1 and no well port"


def run_deck(make, work, text=foreign.DOMAINS):
    return deck_runs.run_deck(make, work, foreign.write_domains(work / "foreign.toml", text))


def stop_reason(run):
    # Give the reason that a run which cannot go on prints
    assert run.code == CANNOT_RUN
    reasons = [line.split(STOPPED, 1)[1] for line in run.stderr.splitlines() if STOPPED in line]
    assert len(reasons) == 1, run.stderr
    return reasons[0]


# Places of a case's shapes

def case(make):
    # Draw a case again for the places of its shapes; keep the layout, which owns the cell
    layout = frame.new_layout()
    return layout, make(layout)


def parts(cell, name):
    # Give the kit PCells of one name that the case places in its top cell, left to right
    found = [kit_parts.Part(instance.cell, instance.trans) for instance in cell.each_inst()
             if instance.cell.basic_name() == name]
    return sorted(found, key=lambda part: part.trans.disp.x)


def centre(box):
    return box.center().x, box.center().y


def channel(part):
    # Give the centre of a kit MOS's gate over its Activ, where extraction places the device
    return centre(part.gate() & part.bound("Activ"))


def shifter_wells(cell):
    # Give the lv and hv NWell of the small shifter, each drawn over its PMOS and its ntap1
    lv_tap, hv_tap = parts(cell, "ntap1")
    lv = foreign.union(*[part.bound("NWell") for part in parts(cell, "pmos") + [lv_tap]])
    hv = foreign.union(*[part.bound("NWell") for part in parts(cell, "pmosHV") + [hv_tap]])
    return lv, hv


def channels(cell, model):
    # Give the channel centres of one lv MOS kind, cut from gate poly over Activ as extraction cuts them
    gate = (region(cell, "GatPoly") & region(cell, "Activ")) - region(cell, "ThickGateOx")
    implant = region(cell, "pSD")
    return inner_points(cell, gate & implant if model.endswith("pmos") else gate - implant)


def p_plus(cell):
    # Give the P+ regions in NWell outside every gate
    plus = region(cell, "Activ") & region(cell, "pSD") & region(cell, "NWell")
    return inner_points(cell, plus - region(cell, "GatPoly"))


def texts(cell, name):
    # Give (text, x, y) of each text on one layer of the cell's own shapes, in um
    layout = cell.layout()
    shapes = cell.shapes(layout.find_layer(*layer(name))).each(db.Shapes.STexts)
    return [(shape.text.string, shape.text.x * layout.dbu, shape.text.y * layout.dbu) for shape in shapes]


def test_floating_rings_are_flagged_by_well_tie(tmp_path):
    run = run_deck(foreign.floating_rings, tmp_path)
    assert run.code == FOUND

    # Place each ring at its lower side, the first trapezoid of the ring
    lower = (foreign.RING_OUTER + foreign.RING_HOLE) / 2
    assert_findings(run.findings, [finding("well tie", (x, y - lower), *NO_SUPPLY) for x, y in foreign.RING_CENTRES])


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
    reason = stop_reason(run)
    assert f"supply iovdd that {tmp_path / 'foreign.toml'} gives pad_labels is not labelled in the layout" in reason


def test_pad_labels_clamp_is_flagged_by_supply_short(tmp_path):
    # clamp's iovdd lies on the vdd rail, and the iovdd rail is left unlabelled
    run = run_deck(foreign.pad_labels, tmp_path, foreign.CLAMP_DOMAINS)
    assert run.code == FOUND
    layout, cell = case(foreign.pad_labels)
    (nmos,), (pmos,) = parts(cell, "nmos"), parts(cell, "pmos")
    lv_well, hv_well = shifter_wells(cell)

    # Place the short at clamp's label, the first by name on the vdd rail
    assert_findings(run.findings, [
        finding("lv exposure", channel(nmos), "sg13_lv_nmos at", f"reaches {HIGH}"),
        finding("lv exposure", channel(pmos), "sg13_lv_pmos at", f"source on clamp/iovdd/vdd reaches {HIGH}"),
        finding("supply short", (foreign.CLAMP_X, kit_parts.SHIFTER_TOP_Y), "one net at",
                f"carries clamp/iovdd as {HIGH}, vdd as {LOW}"),
        finding("well tie", centre(hv_well), *NO_SUPPLY),
        finding("well tie", centre(lv_well), "NWell at", f"is tied to {LOW}, {HIGH}"),
    ])


def test_std_block_ignored_is_flagged_by_lv_exposure(tmp_path):
    run = run_deck(foreign.std_block, tmp_path)
    assert run.code == FOUND

    # Take the lone inverter's devices from the flattened block, the rightmost lv devices of each kind
    layout, cell = case(foreign.std_block)
    assert_findings(run.findings, [finding("lv exposure", max(channels(cell, model)), f"{model} at", f"reaches {HIGH}")
                                   for model in ("sg13_lv_nmos", "sg13_lv_pmos")])


def test_std_block_bare_cannot_run(tmp_path):
    # Without the ignore list the leaves' own labels are neither supplies nor pins
    run = run_deck(foreign.std_block, tmp_path, foreign.BARE_DOMAINS)
    reason = stop_reason(run)
    stop = re.fullmatch(r"label (\w+) on Metal1\.text is not a supply or pin of std_block in "
                        rf"{re.escape(str(tmp_path / 'foreign.toml'))}, nor in its ignore list \(at .*\); "
                        r"(\d+) more labels are unknown too", reason)
    assert stop, reason

    # Check that the reason names a leaf label at its own place, and counts the other leaf labels
    layout, cell = case(foreign.std_block)
    leaves = [(text, x, y) for text, x, y in texts(cell, "Metal1.text") if text in foreign.STD_LABELS]
    assert any(text == stop.group(1) and near(place(reason), (x, y)) for text, x, y in leaves)
    assert int(stop.group(2)) == len(leaves) - 1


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

    # Take the anode from the layout, since the kit PCell draws it inside two rings of Activ
    layout, cell = case(foreign.esd_pad_vddl)
    (anode,) = p_plus(cell)
    assert_findings(run.findings, [finding("well tie", anode, "P+ of diodevdd at",
                                           f"on pad reaches {HIGH}, above its well's tie {LOW}")])


@pytest.mark.parametrize("make, mark", STRAYS, ids=[make.__name__ for make, _ in STRAYS])
def test_stray_recognition_cannot_run(make, mark, tmp_path):
    run = run_deck(make, tmp_path)
    reason = stop_reason(run)
    assert reason.startswith(f"{mark} region at ") and reason.endswith(" yields no device")
    x1, y1, x2, y2 = foreign.STRAY
    assert near(place(reason), ((x1 + x2) / 2, (y1 + y2) / 2))


def test_macro_nwell_text_is_flagged_by_well_tie(tmp_path):
    # The NWell's iovdd text is no well port, so the well has no tie
    run = run_deck(foreign.macro_nwell_text, tmp_path)
    assert run.code == FOUND

    # The macro's well is the PMOS's own, widened to the right for its text
    layout, cell = case(foreign.macro_nwell_text)
    (pmos,) = parts(cell, "pmosHV")
    well = pmos.bound("NWell")
    assert_findings(run.findings, [finding("well tie", ((well.left + well.right + foreign.MACRO_WELL_EXTRA) / 2,
                                                        well.center().y), *NO_TIE)])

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

    # The right well spans its PMOS's well across and the left well, PMOS and ntap1, in height
    layout, cell = case(foreign.nbulay_apart)
    left, right = (part.bound("NWell") for part in parts(cell, "pmosHV"))
    (ntap,) = parts(cell, "ntap1")
    left_well = foreign.union(left, ntap.bound("NWell"))
    assert_findings(run.findings, [finding("well tie", (right.center().x, left_well.center().y), *NO_TIE)])


def test_iso_box_is_flagged_by_well_tie(tmp_path):
    # The box's NWell ring has no ntap1
    run = run_deck(foreign.iso_box, tmp_path)
    assert run.code == FOUND

    # Place the ring at its lower side, the first trapezoid of the ring
    x1, y1, x2, _ = foreign.BOX_OUTER
    assert_findings(run.findings, [finding("well tie", ((x1 + x2) / 2, y1 + foreign.BOX_RING / 2), *NO_TIE)])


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
    layout, cell = case(foreign.filler_bridge)
    (nmos,), (pmos,) = parts(cell, "nmos"), parts(cell, "pmos")
    lv_well, hv_well = shifter_wells(cell)

    # Place the short at the iovdd label, the first by name, in the middle of the iovdd rail
    hv_right = max(part.bound("Activ").right for part in parts(cell, "nmosHV") + parts(cell, "pmosHV"))
    iovdd = ((kit_parts.SHIFTER_HV_X[0] + hv_right) / 2, kit_parts.SHIFTER_TOP_Y)

    # Place the wells, one net through the joined rails, at the lower of the two
    well = min((lv_well, hv_well), key=lambda box: (box.bottom, box.left))
    assert_findings(run.findings, [
        finding("lv exposure", channel(nmos), "sg13_lv_nmos at", f"reaches {HIGH}"),
        finding("lv exposure", channel(pmos), "sg13_lv_pmos at", f"source on iovdd/vdd reaches {HIGH}"),
        finding("supply short", iovdd, "one net at", f"carries iovdd as {HIGH}, vdd as {LOW}"),
        finding("well tie", centre(well), "NWell at", f"is tied to {LOW}, {HIGH}"),
    ])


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

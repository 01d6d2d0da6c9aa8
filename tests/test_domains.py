# Domains deck

import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

import domain_cases
import well_gap
from iface_audit import build, frame
from iface_audit.decks import domainfile
from deck_runs import PLACE, TOLERANCE, assert_findings, finding, inner_points, near, place, region
from iface_audit.decks.domainfile import DomainsError, Supply
from iface_audit.decks.domains import CANNOT_RUN, CHECKS, CLEAN, FOUND, Deck, Label, first_polygon
from iface_audit.kit import layer, rule
from iface_audit.library import CELLS
from iface_audit.pcells.shapes import label

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "cells" / "domains.toml"
STOPPED = ": domains deck cannot run: "


def deck(gds, top, domains, work, env=None):
    # Run the deck as a user would
    command = [sys.executable, "-m", "iface_audit.decks.domains", str(gds), top,
               "--domains", str(domains), "--out", str(Path(work) / "out")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300,
                            env={**os.environ, **(env or {})})
    print(f"{top}: exit {result.returncode}\n{result.stdout}{result.stderr}")
    return result


def write(layout, cell, work):
    path = Path(work) / f"{cell.name}.gds"
    layout.write(str(path))
    return path


def write_case(make, work):
    layout = frame.new_layout()
    cell = make(layout)
    return write(layout, cell, work), cell.name


def built(name):
    layout = frame.new_layout()
    return layout, build.generator(name).build(layout)


@pytest.fixture
def cases_file(tmp_path):
    return domain_cases.write_domains(tmp_path / "domains.toml")


# Findings by check and place

def findings(result):
    # Read each printed finding as (check, message)
    return [tuple(line.strip().split(": ", 1)) for line in result.stdout.splitlines() if line.startswith("  ")]


# Places drawn by the generators

# The top rail crosses the outline's top edge across the whole slice
TOP_RAIL = (domain_cases.WIDTH / 2, frame.HEIGHT)


def drawn(draw_devices):
    # Draw a generator's devices in a cell of their own and give what it returns
    layout = frame.new_layout()
    return draw_devices(layout.create_cell("devices"))


def channel(device):
    # Give the centre of a one-gate device's channel, where extraction places the device
    gate = device.gates[0]
    return gate.x, (gate.y1 + gate.y2) / 2


def diffusions(device):
    # Give the centres of a one-gate device's source and drain, its Activ either side of the gate
    gate = device.gates[0]
    y = (gate.y1 + gate.y2) / 2
    return [((device.x1 + gate.x - gate.length / 2) / 2, y), ((gate.x + gate.length / 2 + device.x2) / 2, y)]


def band(well, width=domain_cases.WIDTH):
    # Give the centre of a well drawn across the slice over one band
    return width / 2, sum(well) / 2


# Places read from a case's layout by the deck's own rules

def channels(cell, model):
    # Give the channel centres of one MOS kind, cut from gate poly over Activ as extraction cuts them
    gate = region(cell, "GatPoly") & region(cell, "Activ")
    thick, implant = region(cell, "ThickGateOx"), region(cell, "pSD")
    gate = gate - thick if model.startswith("sg13_lv") else gate & thick
    gate = gate & implant if model.endswith("pmos") else gate - implant
    return inner_points(cell, gate)


def p_plus(cell):
    # Give the P+ regions in NWell outside every gate
    plus = region(cell, "Activ") & region(cell, "pSD") & region(cell, "NWell")
    return inner_points(cell, plus - region(cell, "GatPoly"))


def text_place(cell, name, text):
    # Give the place of the one text of that name on a layer of the cell's own shapes, in um
    layout = cell.layout()
    shapes = cell.shapes(layout.find_layer(*layer(name)))
    found = [shape.text for shape in shapes.each(db.Shapes.STexts) if shape.text.string == text]
    assert len(found) == 1, f"{cell.name} has {len(found)} texts {text} on {name}"
    return found[0].x * layout.dbu, found[0].y * layout.dbu


def gap_centre(cell):
    # Give the middle of the gap between the two NWell bands, and the gap, from the case's layout; the
    # generator keeps the gap to itself
    wells = sorted(region(cell, "NWell").each(), key=lambda polygon: polygon.bbox().bottom)
    assert len(wells) == 2, f"{cell.name} has {len(wells)} NWell polygons"
    lower, upper = (polygon.bbox().to_dtype(cell.layout().dbu) for polygon in wells)
    return (lower.center().x, (lower.top + upper.bottom) / 2), upper.bottom - lower.top


# Built cells

@pytest.mark.parametrize("name", sorted(CELLS))
def test_built_cell_is_clean(name, tmp_path):
    layout, cell = built(name)
    result = deck(write(layout, cell, tmp_path), name, LIBRARY, tmp_path)
    assert result.returncode == CLEAN
    report = (tmp_path / "out" / f"{name}.txt").read_text()
    assert all(f"{check:<14} clean" in report for check in CHECKS)


def test_deck_ignores_the_environment_kit(tmp_path):
    layout, cell = built("iface_lsup_1")
    result = deck(write(layout, cell, tmp_path), cell.name, LIBRARY, tmp_path, env={"PDK": "nokit"})
    assert result.returncode == CLEAN


# One passing and one flagged layout per check, each flagged one with its findings

HIGH = "VDDH (VDDH, 3.6 V)"
LOW = "VDDL (VDDL, 1.32 V)"
HIGH_ON_RAIL = "VDDH on the top boundary rail at", f"where the entry gives {LOW}"
UNTIED = "NWell at", "is tied to no supply: it has no ntap1 and no well port"
BELOW_BAND = "P+ of sg13_hv_pmos at", f"reaches at most {LOW}, below {HIGH} of the interior VDDH band"
NW_B1 = f"under NW.b1 ({rule('NW_b1'):g} um)"


def lv_input_vddh_findings(cell):
    # Draw the inverter's devices again for their gates
    nmos, pmos = drawn(domain_cases.lv_inverter_devices)
    return [finding("lv exposure", channel(device), f"{device.name} at", f"gate on A reaches {HIGH}")
            for device in (nmos, pmos)]


def vddl_vddh_joined_findings(cell):
    # Place the short at its first label by name, VDDH on its track
    return [finding("supply short", (domain_cases.WIDTH / 2, frame.VDDH_TRACK_Y),
                    "one net at", f"carries VDDH as {HIGH}, VDDL as {LOW}"),
            finding("rail use", TOP_RAIL, *HIGH_ON_RAIL)]


def rail_vddh_findings(cell):
    return [finding("rail use", TOP_RAIL, *HIGH_ON_RAIL)]


def rail_unlabelled_findings(cell):
    return [finding("rail use", TOP_RAIL, "the top boundary rail at",
                    f"carries no supply, where the entry gives {LOW}")]


def well_untied_findings(cell):
    return [finding("well tie", band(frame.VDDH_WELL), *UNTIED), finding("well tie", band(frame.VDDL_WELL), *UNTIED)]


def pplus_above_tie_findings(cell):
    # Take the PMOS's source and drain from the layout, since the generator keeps the PMOS's place to itself
    return [finding("well tie", point, "P+ of sg13_hv_pmos at", f"reaches {HIGH}, above its well's tie {LOW}")
            for point in p_plus(cell)]


def hv_pmos_from_vddl_findings(cell):
    # Take the source and drain of the right PMOS, the one from VDDL, from the layout as above
    regions = sorted(p_plus(cell))
    assert len(regions) == 4, f"{cell.name} has {len(regions)} P+ regions, not two PMOS"
    return [finding("well tie", point, *BELOW_BAND) for point in regions[2:]]


def empty_band_on_vddl_findings(cell):
    return [finding("well tie", band(frame.VDDH_WELL), "NWell VDDL in the interior VDDH band at",
                    f"has no P+ and is tied to {LOW}, not to {HIGH}")]


def gap_under_findings(cell):
    centre, gap = gap_centre(cell)
    return [finding("well spacing", centre, f"NWells on VDDH and VDDL are {gap:.6g} um apart at", NW_B1)]


def gap_joined_findings(cell):
    # Take the lv PMOS's channel and its drain, the P+ right of it, from the layout; the generator keeps
    # the PMOS's place to itself
    (gate,) = channels(cell, "sg13_lv_pmos")
    (drain,) = [point for point in p_plus(cell) if abs(point[1] - gate[1]) <= TOLERANCE and point[0] > gate[0]]
    gap = (well_gap.WIDTH / 2, frame.VDDH_WELL[1] + well_gap.GAP / 2)
    return [finding("lv exposure", gate, "sg13_lv_pmos at", "drain on net at", f"reaches {HIGH}"),
            finding("well tie", drain, "P+ of sg13_lv_pmos at", f"reaches {HIGH}, above its well's tie {LOW}"),
            finding("well spacing", gap, f"NWells on VDDH and VDDL are {well_gap.GAP:g} um apart at", NW_B1)]


def block_conflict_findings(cell):
    # Take IN's label and the lv devices, those of iface_lsup_1, from the block, which places the slices
    domains = f"has more than one domain: iface_lsup_1 A {LOW}, case_hv_inverter A {HIGH}"
    expected = [finding("input domain", text_place(cell, "Metal3.text", "IN"), "input IN at", domains)]
    for model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        expected += [finding("lv exposure", point, f"{model} at", f"gate on IN reaches {HIGH}")
                     for point in channels(cell, model)]
    return expected


def ntap_no_supply_findings(cell):
    return [finding("well tie", band(frame.VDDH_WELL), "NWell at", "is tied to no supply: its ntap1 carries no supply")]


CASES = [
    ("lv_inverter", CLEAN, None),
    ("lv_input_vddh", FOUND, lv_input_vddh_findings),
    ("vddl_vddh_joined", FOUND, vddl_vddh_joined_findings),
    ("two_grounds", CLEAN, None),
    ("rail_vddh", FOUND, rail_vddh_findings),
    ("rail_unlabelled", FOUND, rail_unlabelled_findings),
    ("hv_inverter", CLEAN, None),
    ("hv_slice", CLEAN, None),
    ("hv_row", CLEAN, None),
    ("hv_row_on_vddl_rails", FOUND, rail_vddh_findings),
    ("well_untied", FOUND, well_untied_findings),
    ("pplus_above_tie", FOUND, pplus_above_tie_findings),
    ("hv_pmos_from_vddl", FOUND, hv_pmos_from_vddl_findings),
    ("empty_band_right", CLEAN, None),
    ("empty_band_on_vddl", FOUND, empty_band_on_vddl_findings),
    ("gap_at", CLEAN, None),
    ("gap_under", FOUND, gap_under_findings),
    ("gap_joined", FOUND, gap_joined_findings),
    ("core_inverter", CLEAN, None),
    ("block_clean", CLEAN, None),
    ("block_conflict", FOUND, block_conflict_findings),
]


@pytest.mark.parametrize("maker, code, expected", CASES, ids=[case[0] for case in CASES])
def test_case(maker, code, expected, cases_file, tmp_path):
    layout = frame.new_layout()
    cell = getattr(domain_cases, maker)(layout)
    result = deck(write(layout, cell, tmp_path), cell.name, cases_file, tmp_path)
    assert result.returncode == code
    assert_findings(findings(result), expected(cell) if expected else [])


def test_every_finding_gives_its_place(cases_file, tmp_path):
    # Run every flagged case and hold each printed finding and each marker to a place in um
    checks = set()
    flagged = [maker for maker, code, _ in CASES if code == FOUND] + ["ntap_no_supply"]
    for maker in flagged:
        gds, top = write_case(getattr(domain_cases, maker), tmp_path)
        result = deck(gds, top, cases_file, tmp_path / maker)
        found = findings(result)
        assert found, f"{maker} gave no finding"
        for check, message in found:
            assert PLACE.search(message), message
            checks.add(check)
        markers = rdb.ReportDatabase("")
        markers.load(str(tmp_path / maker / "out" / f"{top}.lyrdb"))
        for item in markers.each_item():
            values = list(item.each_value())
            assert PLACE.search(values[0].string()), values[0].string()
            assert len(values) > 1, f"{maker}: a marker without a shape"
    assert checks == set(CHECKS + ["input domain"])


def test_distances_hold_at_a_finer_database_unit(cases_file, tmp_path):
    # Redraw the case at 0.5 nm, so that a distance read in database units is off by two
    layout = frame.new_layout()
    cell = domain_cases.gap_under(layout)
    layout.dbu = 0.0005
    layout.transform(db.ICplxTrans(2.0))
    result = deck(write(layout, cell, tmp_path), cell.name, cases_file, tmp_path)
    assert result.returncode == FOUND
    assert_findings(findings(result), gap_under_findings(cell))


def test_vddl_pmos_in_vddh_band_is_not_taken_for_forward_bias(cases_file, tmp_path):
    # Its P+ sits below the well's tie, so only the band rule may fire
    layout = frame.new_layout()
    cell = domain_cases.hv_pmos_from_vddl(layout)
    result = deck(write(layout, cell, tmp_path), cell.name, cases_file, tmp_path)
    assert result.returncode == FOUND
    assert_findings(findings(result), hv_pmos_from_vddl_findings(cell))


def test_two_grounds_stay_two_nets(tmp_path):
    # The substrate joins both ties softly, so vss and iovss keep their own nets
    layout = frame.new_layout()
    cell = domain_cases.two_grounds(layout)
    domains = domainfile.read(domain_cases.write_domains(tmp_path / "domains.toml"))
    checked = Deck(layout, cell, domains)
    assert checked.run() == []
    nets = {found.text: found.net for found in checked.labels}
    assert nets["vss"] != nets["iovss"]
    assert list(checked.soft.values()) == [{nets["vss"], nets["iovss"]}]


def test_library_file_with_a_cell_lacking_vddh(tmp_path):
    # Both cells pass on one file, though only one of them uses VDDH
    library = domain_cases.write_domains(tmp_path / "pair.toml", domain_cases.LIBRARY_PAIR)
    gds, top = write_case(domain_cases.core_inverter, tmp_path)
    assert deck(gds, top, library, tmp_path).returncode == CLEAN
    layout, cell = built("iface_lsup_1")
    assert deck(write(layout, cell, tmp_path), cell.name, library, tmp_path).returncode == CLEAN


def test_markers_and_report(cases_file, tmp_path):
    layout = frame.new_layout()
    cell = domain_cases.block_conflict(layout)
    deck(write(layout, cell, tmp_path), cell.name, cases_file, tmp_path)
    markers = rdb.ReportDatabase("")
    markers.load(str(tmp_path / "out" / f"{cell.name}.lyrdb"))
    names = sorted(category.name() for category in markers.each_category())
    assert names == sorted(CHECKS + ["input domain"])

    # Hold each marker's category and message to the case's findings
    marked = [(markers.category_by_id(item.category_id()).name(), next(item.each_value()).string())
              for item in markers.each_item()]
    assert_findings(marked, block_conflict_findings(cell))
    report = (tmp_path / "out" / f"{cell.name}.txt").read_text()
    assert "input domain   1 found" in report and "lv exposure    2 found" in report
    assert "rail use       not applicable (not a row cell)" in report


# Seeds the deck must have, each a failed run

def lsup_with(tmp_path, change):
    layout, cell = built("iface_lsup_1")
    change(layout, cell)
    return write(layout, cell, tmp_path), cell.name


def lsup_text(name, text):
    # Give the place of a text of the built iface_lsup_1, in um
    layout, cell = built("iface_lsup_1")
    return text_place(cell, name, text)


def rename_label(old, new):
    def change(layout, cell):
        for index in layout.layer_indexes():
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                if shape.text.string == old:
                    text = shape.text
                    text.string = new
                    shape.text = text
    return change


def library_without(tmp_path, old, new=""):
    text = LIBRARY.read_text()
    assert old in text
    return domain_cases.write_domains(tmp_path / "changed.toml", text.replace(old, new))


def stop_reason(result):
    # Give the reason that a run which cannot go on prints
    assert result.returncode == CANNOT_RUN
    reasons = [line.split(STOPPED, 1)[1] for line in result.stderr.splitlines() if STOPPED in line]
    assert len(reasons) == 1, result.stderr
    return reasons[0]


def cannot_run(result, says):
    reason = stop_reason(result)
    assert says in reason
    return reason


def move_label(name, target):
    def change(layout, cell):
        moved = 0
        for index in layout.layer_indexes():
            for shape in list(cell.shapes(index).each(db.Shapes.STexts)):
                if shape.text.string == name:
                    cell.shapes(layout.layer(*layer(target))).insert(shape.text)
                    shape.delete()
                    moved += 1
        assert moved == 1
    return change


def test_label_purpose_is_read_like_text(tmp_path):
    gds, top = lsup_with(tmp_path, move_label("A", "Metal2.label"))
    result = deck(gds, top, LIBRARY, tmp_path)
    assert result.returncode == CLEAN
    report = (tmp_path / "out" / f"{top}.txt").read_text()
    assert "labels on conductor layers: A, VDDH" in report


def test_misspelt_supply_label_fails(tmp_path):
    gds, top = lsup_with(tmp_path, rename_label("VDDH", "VDD_H"))
    reason = cannot_run(deck(gds, top, LIBRARY, tmp_path),
                        f"label VDD_H on Metal1.text is not a supply or pin of iface_lsup_1 in {LIBRARY}, "
                        "nor in its ignore list (at ")
    assert near(place(reason), lsup_text("Metal1.text", "VDDH"))


STRAY_LABEL = (0.1, 10.0)


def test_label_on_no_metal_fails(tmp_path):
    def stray(layout, cell):
        label(cell, "Metal2.text", "A", *STRAY_LABEL)
    gds, top = lsup_with(tmp_path, stray)
    reason = cannot_run(deck(gds, top, LIBRARY, tmp_path), "label A on Metal2.text at ")
    assert reason.endswith(" lies on no Metal2")
    assert near(place(reason), STRAY_LABEL)


def test_pin_label_not_in_file_fails(tmp_path):
    library = library_without(tmp_path, 'X = {direction = "output", domain = "VDDH"}\n')
    gds, top = lsup_with(tmp_path, lambda layout, cell: None)
    reason = cannot_run(deck(gds, top, library, tmp_path),
                        f"label X on Metal2.text is not a supply or pin of iface_lsup_1 in {library}, "
                        "nor in its ignore list (at ")
    assert near(place(reason), lsup_text("Metal2.text", "X"))


def test_pin_missing_from_layout_fails(tmp_path):
    gds, top = lsup_with(tmp_path, rename_label("X", "VSS"))
    cannot_run(deck(gds, top, LIBRARY, tmp_path),
               f"pin X that {LIBRARY} gives iface_lsup_1 is not labelled in the layout")


def test_input_without_domain_fails(tmp_path):
    library = library_without(tmp_path, 'A = {direction = "input", domain = "VDDL"}',
                              'A = {direction = "input"}')
    gds, top = lsup_with(tmp_path, lambda layout, cell: None)
    cannot_run(deck(gds, top, library, tmp_path), "cell iface_lsup_1 pin A has no domain")


def test_block_input_feeding_no_known_slice_fails(cases_file, tmp_path):
    text = cases_file.read_text()
    start = text.index("[cells.iface_lsup_1]")
    end = text.index("[cells.case_block_clean]")
    library = domain_cases.write_domains(tmp_path / "changed.toml", text[:start] + text[end:])
    gds, top = write_case(domain_cases.block_clean, tmp_path)
    reason = cannot_run(deck(gds, top, library, tmp_path), "input IN ")
    assert "case_block_clean" in reason and "has no domain" in reason


def test_function_cell_without_mos_fails(tmp_path):
    library = library_without(tmp_path, '[cells.iface_fill_4]\nkind = "fill"', '[cells.iface_fill_4]\nkind = "function"')
    layout, cell = built("iface_fill_4")
    cannot_run(deck(write(layout, cell, tmp_path), cell.name, library, tmp_path),
               "iface_fill_4 is a function cell and yields no MOS")


def test_ntap_net_without_supply_is_a_well_tie_finding(cases_file, tmp_path):
    layout = frame.new_layout()
    cell = domain_cases.ntap_no_supply(layout)
    result = deck(write(layout, cell, tmp_path), cell.name, cases_file, tmp_path)
    assert result.returncode == FOUND
    assert_findings(findings(result), ntap_no_supply_findings(cell))


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "iface_lsup_1.gds"
    gds.write_bytes(bytes(range(256)) * 4)
    reason = stop_reason(deck(gds, "iface_lsup_1", LIBRARY, tmp_path))
    assert reason.startswith(f"cannot read {gds}: ")


def test_stopped_run_leaves_only_its_reason(tmp_path):
    # A clean run's markers must not outlive a later run on a garbled copy of the same cell
    layout, cell = built("iface_tap")
    gds = write(layout, cell, tmp_path)
    assert deck(gds, cell.name, LIBRARY, tmp_path).returncode == CLEAN
    gds.write_bytes(b"garbled")
    reason = stop_reason(deck(gds, cell.name, LIBRARY, tmp_path))
    assert reason.startswith(f"cannot read {gds}: ")
    assert not (tmp_path / "out" / "iface_tap.lyrdb").exists()
    assert f"cannot run: {reason}" in (tmp_path / "out" / "iface_tap.txt").read_text()


def test_missing_top_cell_fails(tmp_path):
    layout, cell = built("iface_tap")
    gds = write(layout, cell, tmp_path)
    cannot_run(deck(gds, "iface_end", LIBRARY, tmp_path), f"{gds} has no cell iface_end")


def test_other_kit_fails(tmp_path):
    library = library_without(tmp_path, 'kit = "ihp-sg13g2"', 'kit = "nokit"')
    layout, cell = built("iface_tap")
    cannot_run(deck(write(layout, cell, tmp_path), cell.name, library, tmp_path), f"{library} names kit 'nokit'")


def test_missing_kit_file_fails(tmp_path):
    layout, cell = built("iface_tap")
    gds = write(layout, cell, tmp_path)
    kit = tmp_path / "pdk" / "ihp-sg13g2"
    kit.mkdir(parents=True)
    reason = stop_reason(deck(gds, cell.name, LIBRARY, tmp_path, env={"PDK_ROOT": str(tmp_path / "pdk")}))
    assert re.fullmatch(rf"kit (layer|rule-value) file missing: {re.escape(str(kit))}/\S+", reason), reason


@pytest.mark.parametrize("text, says", [
    ("kit = ", "cannot read domains file {path}: "),
    ('kit = "ihp-sg13g2"\n[supplies]\nVDDH = {supply = "VDDH", volts = "3.6"}',
     "supply VDDH: volts '3.6' is not a number"),
    ('kit = "ihp-sg13g2"\n[supplies]\nVSS = {supply = "VSS", volts = 0.1}', "supply VSS: a VSS supply at 0.1 V"),
    ('kit = "ihp-sg13g2"\n[supplies]\nVDD = {supply = "VCC", volts = 1.2}',
     "supply VDD: supply 'VCC' is not one of VSS, VDDL, VDDH"),
    ('kit = "ihp-sg13g2"\n[supplies]\nVDD = {supply = "VDDL", volts = 1.2, drive = 1}',
     "supply VDD has unknown keys drive"),
    ('kit = "ihp-sg13g2"\n[supplies]\nVDD = {supply = "VDDL", volts = 1.2}\n[cells.a]\nkind = "function"\n'
     'row = false\nsupplies = ["VDD"]\npins.A = {direction = "input", domain = "VDDH"}',
     "cell a pin A: domain 'VDDH' is not a supply of the cell"),
    ('kit = "ihp-sg13g2"\n[supplies]\nVDD = {supply = "VDDL", volts = 1.2}\n[cells.a]\nkind = "function"\n'
     'supplies = ["VDD"]', "cell a is a row cell and gives no rails"),
    ('kit = "ihp-sg13g2"\n[supplies]\nVDD = {supply = "VDDL", volts = 1.2}\n[cells.a]\nkind = "function"\n'
     'row = false\nsupplies = ["VDD"]\nrails = {bottom = "VDD", top = "VDD"}',
     "cell a: rails given, but it is not a row cell"),
    ('kit = "ihp-sg13g2"\n[supplies]\nVDD = {supply = "VDDL", volts = 1.2}\n[cells.a]\nkind = "tie"\n'
     'supplies = ["VDD"]\nrails = {bottom = "VSS", top = "VDD"}', "cell a: bottom rail 'VSS' is not in [supplies]"),
    ('kit = "ihp-sg13g2"\n[supplies]\nVDD = {supply = "VDDL", volts = 1.2}\n[cells.a]\nkind = "fill"\n'
     'supplies = ["VDD"]\nrails = {bottom = "VDD", top = "VDD", left = "VDD"}', "cell a rails has unknown keys left"),
    ('kit = "ihp-sg13g2"\n[supplies]\nVDD = {supply = "VDDL", volts = 1.2}\n[cells.a]\nkind = "block"\n'
     'supplies = ["VDD"]\nignore = "A"', "cell a: ignore 'A' is not a list of label names or patterns"),
    ('kit = "ihp-sg13g2"\n[supplies]\nVDD = {supply = "VDDL", volts = 1.2}\n[cells.a]\nkind = "block"\n'
     'supplies = ["VDD"]\nignore = ["A", ""]', "cell a: ignore ['A', ''] is not a list of label names or patterns"),
    ('kit = "ihp-sg13g2"\n[supplies]\nVDD = {supply = "VDDL", volts = 1.2}\n[cells.a]\nkind = "block"\n'
     'supplies = ["pad/VDX"]', "cell a: supply 'VDX' is not in [supplies]"),
    ('kit = "ihp-sg13g2"\n[supplies]\nVDD = {supply = "VDDL", volts = 1.2}\n[cells.a]\nkind = "block"\nrow = true\n'
     'supplies = ["VDD"]', "cell a: row True does not suit a block cell"),
])
def test_garbled_domains_file_fails(text, says, tmp_path):
    path = tmp_path / "domains.toml"
    path.write_text(text)
    with pytest.raises(DomainsError, match=None) as error:
        domainfile.read(path)
    print(error.value)
    assert says.format(path=path) in str(error.value)


def test_missing_domains_file_fails(tmp_path):
    layout, cell = built("iface_tap")
    path = tmp_path / "none.toml"
    cannot_run(deck(write(layout, cell, tmp_path), cell.name, path, tmp_path), f"cannot read domains file {path}: ")


# Highest level of a net

@pytest.mark.parametrize("order", [0, 1])
def test_highest_level_in_either_order(order):
    low, high = Supply("VDDL", "VDDL", 1.32), Supply("VDDH", "VDDH", 3.6)
    stub = type("Stub", (), {"reach": {7: set()}})()
    for supply in ([low, high], [high, low])[order]:
        stub.reach[7].add(supply)
    assert Deck._highest(stub, 7) == high
    assert Deck._highest(stub, 8) is None


# Places picked whatever order the shapes or labels come in

LOWER = db.Polygon(db.Box(3000, 1000, 4000, 2000))
HIGHER = db.Polygon(db.Box(0, 5000, 1000, 6000))
RIGHT = db.Polygon(db.Box(6000, 1000, 7000, 2500))


@pytest.mark.parametrize("order", [0, 1])
def test_first_polygon_is_the_lowest_in_either_order(order):
    polygons = [[LOWER, HIGHER], [HIGHER, LOWER]][order]
    assert first_polygon(polygons) == LOWER


@pytest.mark.parametrize("order", [0, 1])
def test_first_polygon_breaks_a_tie_by_the_leftmost_in_either_order(order):
    polygons = [[LOWER, RIGHT], [RIGHT, LOWER]][order]
    assert first_polygon(polygons) == LOWER


def supply_short_message(labels):
    # Run the supply short check alone on one net that carries the labels given
    low, high = Supply("VDDL", "VDDL", 1.32), Supply("VDDH", "VDDH", 3.6)
    checked = Deck.__new__(Deck)
    checked.dbu, checked.ran, checked.findings = 0.001, [], []
    checked.notes = {"supply short": []}
    checked.net_supplies = {"net": {"VDDL": low, "VDDH": high}}
    checked.labels_by_net = {"net": labels}
    checked.check_supply_short()
    return checked.findings[0].message


@pytest.mark.parametrize("order", [0, 1])
def test_supply_short_places_at_the_first_label_by_name_in_either_order(order):
    labels = [Label("VDDL", "Metal1", "Metal1.text", 500, 100, "net"),
              Label("VDDH", "Metal1", "Metal1.text", 2500, 900, "net")]
    message = supply_short_message(labels if order else labels[::-1])
    assert "one net at (2.5, 0.9) um carries" in message


# Device counts against the sign-off extraction

def signoff_counts(name):
    subprocess.run(["signoff", "extract", "signoff/iface.toml", name], cwd=ROOT, check=True, timeout=600,
                   capture_output=True, text=True)
    counts = Counter()
    for line in (ROOT / "build" / "extracted" / f"{name}.spice").read_text().splitlines():
        if line[:1] in ("X", "M"):
            counts[[token for token in line.split() if "=" not in token][-1]] += 1
    return counts


@pytest.mark.parametrize("name", sorted(CELLS))
def test_device_counts_match_signoff_extract(name):
    gds = ROOT / "build" / "gds" / f"{name}.gds"
    assert gds.is_file(), f"run make audit first: no {gds}"
    layout = db.Layout()
    layout.read(str(gds))
    checked = Deck(layout, layout.cell(name), domainfile.read(LIBRARY))
    checked.run()
    print(f"{name}: deck {checked.device_counts}")
    assert Counter(checked.device_counts) == signoff_counts(name)


# Planted fault on a slice that uses no VDDL (design review R1)

def test_shared_rail_fault_is_caught_on_a_slice_without_vddl(cases_file, tmp_path):
    # Apply the planted fault to a copy of the sources and draw the slice from the copy
    copy = tmp_path / "copy"
    for folder in ("iface_audit", "cells", "tests/cases"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "vddh_on_shared_rail.patch"
    print(f"applying {patch.name} to a copy")
    subprocess.run(["git", "apply", str(patch)], cwd=copy, check=True, timeout=60)
    subprocess.run([sys.executable, "tests/cases/domain_cases.py", str(tmp_path / "gds"), "--only", "hv_slice"],
                   cwd=copy, check=True, timeout=300, env={**os.environ, "PYTHONPATH": str(copy)})

    result = deck(tmp_path / "gds" / "case_hv_slice.gds", "case_hv_slice", cases_file, tmp_path)
    assert result.returncode == FOUND

    # Place the findings by the sources here, since the fault swaps only the labels of the top rail and the track
    _, pmos = drawn(domain_cases.hv_inverter_devices)
    expected = [finding("rail use", TOP_RAIL, *HIGH_ON_RAIL)]
    expected += [finding("well tie", point, *BELOW_BAND) for point in diffusions(pmos)]
    expected.append(finding("well tie", band(frame.VDDL_WELL), "NWell VDDH in the top rail band at",
                            f"has no P+ and is tied to {HIGH}, not to {LOW}"))
    assert_findings(findings(result), expected)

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
from iface_audit import build, frame
from iface_audit.decks import domainfile
from iface_audit.decks.domainfile import DomainsError, Supply
from iface_audit.decks.domains import CANNOT_RUN, CHECKS, CLEAN, FOUND, Deck, Label, first_polygon
from iface_audit.kit import layer
from iface_audit.library import CELLS
from iface_audit.pcells.shapes import label

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "cells" / "domains.toml"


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


# One passing and one flagged layout per check

CASES = [
    ("lv_inverter", CLEAN, None),
    ("lv_input_vddh", FOUND, "lv exposure: sg13_lv_nmos"),
    ("vddl_vddh_joined", FOUND, "supply short: one net at (2.4, 6.72) um carries VDDH as VDDH (VDDH, 3.6 V), VDDL as VDDL"),
    ("two_grounds", CLEAN, None),
    ("rail_vddh", FOUND, "rail use: VDDH on the top boundary rail at (2.4, 11.34) um, where the entry gives VDDL"),
    ("rail_unlabelled", FOUND, "rail use: the top boundary rail at (2.4, 11.34) um carries no supply, where the entry gives VDDL"),
    ("hv_inverter", CLEAN, None),
    ("hv_slice", CLEAN, None),
    ("hv_row", CLEAN, None),
    ("hv_row_on_vddl_rails", FOUND, "rail use: VDDH on the top boundary rail at (2.4, 11.34) um, where the entry "
                                    "gives VDDL (VDDL, 1.32 V)"),
    ("well_untied", FOUND, "well tie: NWell at (2.4, 10.465) um is tied to no supply: it has no ntap1 and no well port"),
    ("pplus_above_tie", FOUND, "above its well's tie VDDL (VDDL, 1.32 V)"),
    ("hv_pmos_from_vddl", FOUND, "well tie: P+ of sg13_hv_pmos at (2.77, 4.92) um on VDDL reaches at most VDDL "
                                 "(VDDL, 1.32 V), below VDDH (VDDH, 3.6 V) of the interior VDDH band"),
    ("empty_band_right", CLEAN, None),
    ("empty_band_on_vddl", FOUND, "well tie: NWell VDDL in the interior VDDH band at (2.4, 5.6) um has no P+"),
    ("gap_at", CLEAN, None),
    ("gap_under", FOUND, "well spacing: NWells on VDDH and VDDL are 1.795 um apart at (2.4, 8.297) um, "
                        "under NW.b1 (1.8 um)"),
    ("gap_joined", FOUND, "well spacing: NWells on VDDH and VDDL are 1 um apart"),
    ("core_inverter", CLEAN, None),
    ("block_clean", CLEAN, None),
    ("block_conflict", FOUND, "input domain: input IN at (3.36, 1.3) um has more than one domain: iface_lsup_1 A VDDL"),
]


@pytest.mark.parametrize("maker, code, says", CASES, ids=[case[0] for case in CASES])
def test_case(maker, code, says, cases_file, tmp_path):
    gds, top = write_case(getattr(domain_cases, maker), tmp_path)
    result = deck(gds, top, cases_file, tmp_path)
    assert result.returncode == code
    if says:
        assert says in result.stdout


PLACE = re.compile(r"at \(-?[0-9.]+, -?[0-9.]+\) um")


def test_every_finding_gives_its_place(cases_file, tmp_path):
    # Run every flagged case and hold each printed finding and each marker to a place in um
    checks = set()
    flagged = [maker for maker, code, _ in CASES if code == FOUND] + ["ntap_no_supply"]
    for maker in flagged:
        gds, top = write_case(getattr(domain_cases, maker), tmp_path)
        result = deck(gds, top, cases_file, tmp_path / maker)
        findings = [line.strip() for line in result.stdout.splitlines() if line.startswith("  ")]
        assert findings, f"{maker} gave no finding"
        for line in findings:
            assert PLACE.search(line), line
            checks.add(line.split(":", 1)[0])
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
    assert "well spacing: NWells on VDDH and VDDL are 1.795 um apart at (2.4, 8.2975) um, under NW.b1 (1.8 um)" \
        in result.stdout


def test_vddl_pmos_in_vddh_band_is_not_taken_for_forward_bias(cases_file, tmp_path):
    # Its P+ sits below the well's tie, so only the band rule may fire
    gds, top = write_case(domain_cases.hv_pmos_from_vddl, tmp_path)
    result = deck(gds, top, cases_file, tmp_path)
    findings = [line for line in result.stdout.splitlines() if line.startswith("  ")]
    assert findings and all("below VDDH (VDDH, 3.6 V) of the interior VDDH band" in line for line in findings)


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
    gds, top = write_case(domain_cases.block_conflict, tmp_path)
    deck(gds, top, cases_file, tmp_path)
    markers = rdb.ReportDatabase("")
    markers.load(str(tmp_path / "out" / f"{top}.lyrdb"))
    names = sorted(category.name() for category in markers.each_category())
    assert names == sorted(CHECKS + ["input domain"])
    counts = Counter(markers.category_by_id(item.category_id()).name() for item in markers.each_item())
    assert counts == {"input domain": 1, "lv exposure": 2}
    report = (tmp_path / "out" / f"{top}.txt").read_text()
    assert "input domain   1 found" in report and "lv exposure    2 found" in report
    assert "rail use       not applicable (not a row cell)" in report


# Seeds the deck must have, each a failed run

def lsup_with(tmp_path, change):
    layout, cell = built("iface_lsup_1")
    change(layout, cell)
    return write(layout, cell, tmp_path), cell.name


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


def cannot_run(result, says):
    assert result.returncode == CANNOT_RUN
    assert says in result.stderr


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
    cannot_run(deck(gds, top, LIBRARY, tmp_path), "label VDD_H on Metal1.text is not a supply or pin of iface_lsup_1")


def test_label_on_no_metal_fails(tmp_path):
    def stray(layout, cell):
        label(cell, "Metal2.text", "A", 0.1, 10.0)
    gds, top = lsup_with(tmp_path, stray)
    cannot_run(deck(gds, top, LIBRARY, tmp_path), "label A on Metal2.text at (0.1, 10) um lies on no Metal2")


def test_pin_label_not_in_file_fails(tmp_path):
    library = library_without(tmp_path, 'X = {direction = "output", domain = "VDDH"}\n')
    gds, top = lsup_with(tmp_path, lambda layout, cell: None)
    cannot_run(deck(gds, top, library, tmp_path), "label X on Metal2.text is not a supply or pin")


def test_pin_missing_from_layout_fails(tmp_path):
    gds, top = lsup_with(tmp_path, rename_label("X", "VSS"))
    cannot_run(deck(gds, top, LIBRARY, tmp_path), "pin X that")


def test_input_without_domain_fails(tmp_path):
    library = library_without(tmp_path, 'A = {direction = "input", domain = "VDDL"}',
                              'A = {direction = "input"}')
    gds, top = lsup_with(tmp_path, lambda layout, cell: None)
    cannot_run(deck(gds, top, library, tmp_path), "pin A has no domain")


def test_block_input_feeding_no_known_slice_fails(cases_file, tmp_path):
    text = cases_file.read_text()
    start = text.index("[cells.iface_lsup_1]")
    end = text.index("[cells.case_block_clean]")
    library = domain_cases.write_domains(tmp_path / "changed.toml", text[:start] + text[end:])
    gds, top = write_case(domain_cases.block_clean, tmp_path)
    cannot_run(deck(gds, top, library, tmp_path), "input IN has no domain")


def test_function_cell_without_mos_fails(tmp_path):
    library = library_without(tmp_path, '[cells.iface_fill_4]\nkind = "fill"', '[cells.iface_fill_4]\nkind = "function"')
    layout, cell = built("iface_fill_4")
    cannot_run(deck(write(layout, cell, tmp_path), cell.name, library, tmp_path), "yields no MOS and no diode")


def test_ntap_net_without_supply_is_a_well_tie_finding(cases_file, tmp_path):
    gds, top = write_case(domain_cases.ntap_no_supply, tmp_path)
    result = deck(gds, top, cases_file, tmp_path)
    assert result.returncode == FOUND
    assert "well tie: NWell at (2.4, 5.6) um is tied to no supply: its ntap1 carries no supply" in result.stdout


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "iface_lsup_1.gds"
    gds.write_bytes(bytes(range(256)) * 4)
    cannot_run(deck(gds, "iface_lsup_1", LIBRARY, tmp_path), "cannot read")


def test_stopped_run_leaves_only_its_reason(tmp_path):
    # A clean run's markers must not outlive a later run on a garbled copy of the same cell
    layout, cell = built("iface_tap")
    gds = write(layout, cell, tmp_path)
    assert deck(gds, cell.name, LIBRARY, tmp_path).returncode == CLEAN
    gds.write_bytes(b"garbled")
    cannot_run(deck(gds, cell.name, LIBRARY, tmp_path), "cannot read")
    assert not (tmp_path / "out" / "iface_tap.lyrdb").exists()
    assert "cannot run: cannot read" in (tmp_path / "out" / "iface_tap.txt").read_text()


def test_missing_top_cell_fails(tmp_path):
    layout, cell = built("iface_tap")
    cannot_run(deck(write(layout, cell, tmp_path), "iface_end", LIBRARY, tmp_path), "has no cell iface_end")


def test_other_kit_fails(tmp_path):
    library = library_without(tmp_path, 'kit = "ihp-sg13g2"', 'kit = "nokit"')
    layout, cell = built("iface_tap")
    cannot_run(deck(write(layout, cell, tmp_path), cell.name, library, tmp_path), "names kit 'nokit'")


def test_missing_kit_file_fails(tmp_path):
    layout, cell = built("iface_tap")
    gds = write(layout, cell, tmp_path)
    (tmp_path / "pdk" / "ihp-sg13g2").mkdir(parents=True)
    cannot_run(deck(gds, cell.name, LIBRARY, tmp_path, env={"PDK_ROOT": str(tmp_path / "pdk")}), "missing")


@pytest.mark.parametrize("text, says", [
    ("kit = ", "cannot read domains file"),
    ('kit = "ihp-sg13g2"\n[supplies]\nVDDH = {supply = "VDDH", volts = "3.6"}', "volts '3.6' is not a number"),
    ('kit = "ihp-sg13g2"\n[supplies]\nVSS = {supply = "VSS", volts = 0.1}', "a VSS supply at 0.1 V"),
    ('kit = "ihp-sg13g2"\n[supplies]\nVDD = {supply = "VCC", volts = 1.2}', "supply 'VCC' is not one of"),
    ('kit = "ihp-sg13g2"\n[supplies]\nVDD = {supply = "VDDL", volts = 1.2, drive = 1}', "unknown keys drive"),
    ('kit = "ihp-sg13g2"\n[supplies]\nVDD = {supply = "VDDL", volts = 1.2}\n[cells.a]\nkind = "function"\n'
     'row = false\nsupplies = ["VDD"]\npins.A = {direction = "input", domain = "VDDH"}',
     "domain 'VDDH' is not a supply of the cell"),
    ('kit = "ihp-sg13g2"\n[supplies]\nVDD = {supply = "VDDL", volts = 1.2}\n[cells.a]\nkind = "function"\n'
     'supplies = ["VDD"]', "cell a is a row cell and gives no rails"),
    ('kit = "ihp-sg13g2"\n[supplies]\nVDD = {supply = "VDDL", volts = 1.2}\n[cells.a]\nkind = "function"\n'
     'row = false\nsupplies = ["VDD"]\nrails = {bottom = "VDD", top = "VDD"}', "rails given, but it is not a row cell"),
    ('kit = "ihp-sg13g2"\n[supplies]\nVDD = {supply = "VDDL", volts = 1.2}\n[cells.a]\nkind = "tie"\n'
     'supplies = ["VDD"]\nrails = {bottom = "VSS", top = "VDD"}', "bottom rail 'VSS' is not in [supplies]"),
    ('kit = "ihp-sg13g2"\n[supplies]\nVDD = {supply = "VDDL", volts = 1.2}\n[cells.a]\nkind = "fill"\n'
     'supplies = ["VDD"]\nrails = {bottom = "VDD", top = "VDD", left = "VDD"}', "rails has unknown keys left"),
    ('kit = "ihp-sg13g2"\n[supplies]\nVDD = {supply = "VDDL", volts = 1.2}\n[cells.a]\nkind = "block"\n'
     'supplies = ["VDD"]\nignore = "A"', "ignore 'A' is not a list of label names or patterns"),
    ('kit = "ihp-sg13g2"\n[supplies]\nVDD = {supply = "VDDL", volts = 1.2}\n[cells.a]\nkind = "block"\n'
     'supplies = ["VDD"]\nignore = ["A", ""]', "is not a list of label names or patterns"),
    ('kit = "ihp-sg13g2"\n[supplies]\nVDD = {supply = "VDDL", volts = 1.2}\n[cells.a]\nkind = "block"\n'
     'supplies = ["pad/VDX"]', "supply 'VDX' is not in [supplies]"),
    ('kit = "ihp-sg13g2"\n[supplies]\nVDD = {supply = "VDDL", volts = 1.2}\n[cells.a]\nkind = "block"\nrow = true\n'
     'supplies = ["VDD"]', "row True does not suit a block cell"),
])
def test_garbled_domains_file_fails(text, says, tmp_path):
    path = tmp_path / "domains.toml"
    path.write_text(text)
    with pytest.raises(DomainsError, match=None) as error:
        domainfile.read(path)
    print(error.value)
    assert says in str(error.value)


def test_missing_domains_file_fails(tmp_path):
    layout, cell = built("iface_tap")
    cannot_run(deck(write(layout, cell, tmp_path), cell.name, tmp_path / "none.toml", tmp_path),
               "cannot read domains file")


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
    assert "rail use: VDDH on the top boundary rail at (2.4, 11.34) um, where the entry gives VDDL" in result.stdout

# Kit level shifter parts

import klayout.db as db
import pytest

from char import kit_gds
from char.kit_gds import CORE, LEVEL_DOWN, PROTECTION, KitGdsError
from iface_audit.kit import layer

SOURCE = "synthetic"
LEVEL_DOWN_SPICE = f"""* kit cells
.subckt {PROTECTION} iovdd iovss pad core
XR pad core sub! rppd l=2.0um w=1.0um
.ends {PROTECTION}
.subckt {LEVEL_DOWN} vdd vss iovdd iovss pad core
Xn_hvinv vss padres padres_n vss sg13_hv_nmos l=0.45um w=2.65um
Xp_hvinv vdd padres padres_n vdd sg13_hv_pmos l=0.45um w=4.65um
Xn_lvinv core padres_n vss vss sg13_lv_nmos l=0.13um w=2.75um
Xp_lvinv core padres_n vdd vdd sg13_lv_pmos
+ l=0.13um w=4.75um
Xsecondprot iovdd iovss pad padres {PROTECTION}
.ends {LEVEL_DOWN}
"""


def spice_file(folder, text):
    path = folder / "io.spi"
    path.write_text(text)
    return path


def put(layout, cell, name, box, label=None):
    # Draw a box in nm on a kit layer, with a label at its centre
    metal = name.split(".")[0]
    cell.shapes(layout.layer(*layer(name))).insert(db.Box(*box))
    if label:
        centre = db.Box(*box).center()
        cell.shapes(layout.layer(*layer(f"{metal}.text"))).insert(db.Text(label, db.Trans(centre)))


def library(core_label=True, wire=True, instances=1, stray=None):
    # A protection whose core terminal meets a Metal2 wire up to two inverters' rails and output
    layout = db.Layout()
    layout.dbu = 0.001
    protection = layout.create_cell(PROTECTION)
    put(layout, protection, "Metal2", (0, 0, 5000, 3000), "core" if core_label else None)
    put(layout, protection, "Metal2", (0, -2000, 800, -1000), "pad")
    shifter = layout.create_cell(LEVEL_DOWN)
    for k in range(instances):
        shifter.insert(db.CellInstArray(protection.cell_index(), db.Trans(db.Vector(0, k * 100))))
    put(layout, shifter, "Metal2", (0, -2000, 800, -1000), "pad")
    put(layout, shifter, "Metal1", (0, -100, 5000, 100), "iovdd")
    if wire:
        put(layout, shifter, "Metal2", (2000, 3000, 2200, 12000))
    put(layout, shifter, "Metal1", (0, 8000, 5000, 8200), "vss")
    put(layout, shifter, "Metal1", (0, 18000, 5000, 18200), "vdd")
    put(layout, shifter, "Metal1", (200, 9000, 400, 17000), "core")
    if stray:
        put(layout, shifter, "Metal1", (4000, 9000, 4200, 17000), stray)
    return layout


def labels(layout, cell):
    found = {}
    for metal in kit_gds.METALS:
        index = layout.find_layer(*layer(f"{metal}.text"))
        if index is not None:
            for shape in cell.shapes(index).each():
                found[shape.text_string] = (metal, shape.text.trans.disp.x, shape.text.trans.disp.y)
    return found


def test_schematic_drops_the_protection(tmp_path):
    path, net = kit_gds.core_schematic(spice_file(tmp_path, LEVEL_DOWN_SPICE), tmp_path / "out")
    text = path.read_text()
    print(text)
    assert net == "padres"
    assert f".subckt {CORE} vdd vss padres core" in text
    assert PROTECTION not in text.split("\n", 1)[1]
    assert "Xp_lvinv core padres_n vdd vdd sg13_lv_pmos l=0.13um w=4.75um" in text
    assert text.count("\nX") == 4


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(f"Xsecondprot iovdd iovss pad padres {PROTECTION}\n", ""), "0 instances"),
    (lambda text: text.replace("Xsecondprot iovdd iovss pad padres", "Xsecondprot iovdd pad padres"), "does not fit"),
    (lambda text: text.replace(f".subckt {PROTECTION}", ".subckt other"), f"no .subckt {PROTECTION}"),
    (lambda text: text.replace(f".subckt {LEVEL_DOWN}", ".subckt other"), f"no .subckt {LEVEL_DOWN}"),
    (lambda text: text.replace("Xsecondprot iovdd iovss pad padres", "Xsecondprot iovdd iovss pad elsewhere"),
     "reaches nothing"),
    (lambda text: text.replace("vdd vss iovdd iovss pad core", "vdd vss iovdd iovss pad core vdd2").replace(
        "Xp_lvinv core padres_n vdd vdd", "Xp_lvinv core padres_n vdd2 vdd2"), "were expected"),
], ids=["no-protection", "protection-short-of-ports", "no-protection-subckt", "no-level-down", "input-unused",
        "extra-port"])
def test_schematic_of_a_changed_kit_fails(change, message, tmp_path):
    with pytest.raises(KitGdsError, match=message):
        kit_gds.core_schematic(spice_file(tmp_path, change(LEVEL_DOWN_SPICE)), tmp_path / "out")


def test_schematic_of_a_missing_file_fails(tmp_path):
    with pytest.raises(KitGdsError, match="missing"):
        kit_gds.core_schematic(tmp_path / "none.spi", tmp_path / "out")


def test_layout_labels_the_wire_where_the_protection_met_it(tmp_path):
    path, box = kit_gds.core_cell(library(), SOURCE, "padres", tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    found = labels(layout, cell)
    print(f"{cell.name}: labels {found}, box {box}")
    assert [top.name for top in layout.top_cells()] == [CORE] and layout.cells() == 1
    assert found == {"vdd": ("Metal1", 2500, 18100), "vss": ("Metal1", 2500, 8100), "core": ("Metal1", 300, 13000),
                     "padres": ("Metal2", 2100, 3025)}

    # Expect the protection's footprint empty, the wire kept from where it met the terminal
    assert box.bottom == pytest.approx(3.0)


@pytest.mark.parametrize("make, message", [
    (lambda: library(core_label=False), "no Metal2 label core"),
    (lambda: library(wire=False), "no Metal2 of the top cell leaves"),
    (lambda: library(instances=2), "2 instances"),
    (lambda: library(stray="iovss"), "labels iovss are left"),
], ids=["no-terminal-label", "no-wire", "two-protections", "stray-label"])
def test_layout_of_a_changed_kit_fails(make, message, tmp_path):
    with pytest.raises(KitGdsError, match=message):
        kit_gds.core_cell(make(), SOURCE, "padres", tmp_path)


def test_layout_without_the_level_down_fails(tmp_path):
    layout = library()
    layout.rename_cell(layout.cell(LEVEL_DOWN).cell_index(), "other")
    with pytest.raises(KitGdsError, match=f"no cell {LEVEL_DOWN}"):
        kit_gds.core_cell(layout, SOURCE, "padres", tmp_path)


@pytest.mark.parametrize("content, message", [(None, "missing"), (b"not a layout", "cannot read")],
                         ids=["missing", "garbled"])
def test_unreadable_kit_library_fails(content, message, tmp_path):
    path = tmp_path / "io.gds"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(KitGdsError, match=message):
        kit_gds.read_library(path)


def test_kit_parts_are_written(tmp_path):
    # Cut the core-side part from the kit's own library
    assert kit_gds.main([str(tmp_path)]) == 0
    layout = db.Layout()
    layout.read(str(tmp_path / f"{CORE}.gds"))
    found = labels(layout, layout.top_cell())
    print(f"{CORE}: labels {found}")
    assert set(found) == set(kit_gds.CORE_PORTS)
    assert not layout.has_cell(PROTECTION)
    assert (tmp_path / "sg13g2_LevelUp.gds").is_file()
    assert f".subckt {CORE} vdd vss padres core" in (tmp_path / f"{CORE}.spice").read_text()

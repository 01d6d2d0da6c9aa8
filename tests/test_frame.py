# Frame of every cell

import pytest
import klayout.db as db

from iface_audit import build, frame, kit
from iface_audit.framecheck import FrameCheckError, check, check_file
from iface_audit.library import CELLS, UnknownCell
from iface_audit.pcells.shapes import draw, label


def built(name):
    layout = frame.new_layout()
    cell = build.generator(name).build(layout)
    return layout, cell


@pytest.mark.parametrize("name", sorted(CELLS))
def test_cell_keeps_frame(name):
    print(f"frame of {name}")
    layout, cell = built(name)
    assert check(layout, cell) == []


def test_thick_oxide_just_inside_margin_passes():
    layout = frame.new_layout()
    cell = frame.new_cell(layout, "iface_tap", 4 * frame.SITE)
    frame.wells(cell, 4 * frame.SITE)
    frame.supplies(cell, 4 * frame.SITE)
    draw(cell, "ThickGateOx", frame.TGO_MARGIN, 1.0, 4 * frame.SITE - frame.TGO_MARGIN, 3.0)
    assert check(layout, cell) == []


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_thick_oxide_short_of_margin_fails(side):
    width = 4 * frame.SITE
    short = frame.TGO_MARGIN - 0.005
    box = {"left": (short, 1.0, 1.5, 3.0), "right": (0.5, 1.0, width - short, 3.0),
           "bottom": (0.5, short, 1.5, 3.0), "top": (0.5, 9.0, 1.5, frame.HEIGHT - short)}[side]
    layout = frame.new_layout()
    cell = frame.new_cell(layout, "iface_tap", width)
    frame.wells(cell, width)
    frame.supplies(cell, width)
    draw(cell, "ThickGateOx", *box)
    findings = check(layout, cell)
    assert len(findings) == 1 and "ThickGateOx" in findings[0]
    with pytest.raises(frame.FrameError):
        frame.thick_oxide(cell, width, box[1], box[3], box[0], box[2])


def _moved_pin(offset):
    # Rebuild the up-shifter with its A pin shifted in x
    layout, cell = built("iface_lsup_1")
    number, datatype = kit.layer("Metal2.pin")
    shapes = cell.shapes(layout.layer(number, datatype))
    for shape in list(shapes.each()):
        shape.transform(db.Trans(kit.um(offset), 0))
    number, datatype = kit.layer("Metal2.text")
    for shape in list(cell.shapes(layout.layer(number, datatype)).each()):
        shape.transform(db.Trans(kit.um(offset), 0))
    return check(layout, cell)


def test_pin_on_track_passes():
    assert _moved_pin(0.0) == []


def test_pin_off_track_fails():
    findings = _moved_pin(0.005)
    assert any("off the inner Metal2 tracks" in finding for finding in findings)


def test_input_in_top_half_fails():
    layout, cell = built("iface_lsup_1")
    number, datatype = kit.layer("Metal2.text")
    texts = cell.shapes(layout.layer(number, datatype))
    for shape in list(texts.each()):
        if shape.text.string == "A":
            shape.text = db.Text("A", db.Trans(shape.text.x, kit.um(frame.HEIGHT - 0.5)))
    assert any("top half" in finding or "no Metal2 pin shape" in finding for finding in check(layout, cell))


def test_missing_well_port_fails():
    layout = frame.new_layout()
    cell = build.generator("iface_tap").build(layout)
    cell.name = "iface_lsup_1"
    findings = check(layout, cell)
    assert any("well port VNWH" in finding for finding in findings)
    assert any("pin A" in finding for finding in findings)


def test_tied_slice_with_well_label_fails():
    layout, cell = built("iface_tap")
    label(cell, "NWell.pin", "VNWH", 0.7, 5.0)
    assert any("tied slice" in finding for finding in check(layout, cell))


def test_width_off_site_grid_fails():
    layout = frame.new_layout()
    with pytest.raises(frame.FrameError):
        frame.new_cell(layout, "iface_tap", 1.445)


def test_unknown_cell_is_an_error(tmp_path):
    with pytest.raises(build.BuildError, match="unknown cell nocell"):
        build.build("nocell", tmp_path)
    layout = frame.new_layout()
    cell = frame.new_cell(layout, "nocell", frame.SITE)
    with pytest.raises(UnknownCell):
        check(layout, cell)


def test_missing_layout_is_an_error(tmp_path):
    with pytest.raises(FrameCheckError, match="no layout"):
        check_file(tmp_path / "absent.gds", "iface_tap")


def test_missing_kit_layer_file_is_an_error(tmp_path, monkeypatch):
    kit._layers.cache_clear()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / kit.KIT).mkdir()
    with pytest.raises(kit.KitError, match="layer file missing"):
        kit.layer("Metal1")
    kit._layers.cache_clear()


def test_wrong_kit_name_is_an_error():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.layer("Metal1", kit="nokit")


def test_rule_has_no_default():
    with pytest.raises(kit.KitError, match="NW_zz"):
        kit.rule("NW_zz")
    assert kit.rule("NW_b1") == 1.8


def _tap_with(extra):
    width = 3 * frame.SITE
    layout = frame.new_layout()
    cell = frame.new_cell(layout, "iface_tap", width)
    extra(cell, width)
    return check(layout, cell)


def test_rail_just_short_fails():
    def short_rail(cell, width):
        frame.wells(cell, width)
        frame.supplies(cell, width - 0.005)
    findings = _tap_with(short_rail)
    assert any("VSS Metal1 does not cover" in finding for finding in findings)
    assert any("VDDH Metal1 does not cover" in finding for finding in findings)


def test_well_edge_just_moved_fails():
    def low_well(cell, width):
        frame.supplies(cell, width)
        draw(cell, "NWell", 0, frame.VDDH_WELL[0] + 0.005, width, frame.VDDH_WELL[1])
        draw(cell, "NWell", 0, frame.VDDL_WELL[0], width, frame.VDDL_WELL[1])
    assert any("fill both bands" in finding for finding in _tap_with(low_well))

    def wide_well(cell, width):
        frame.supplies(cell, width)
        draw(cell, "NWell", 0, frame.VDDH_WELL[0] - 0.005, width, frame.VDDH_WELL[1])
        draw(cell, "NWell", 0, frame.VDDL_WELL[0], width, frame.VDDL_WELL[1])
    assert any("outside the bands" in finding for finding in _tap_with(wide_well))

# Frame of every cell

import pytest
import klayout.db as db

from iface_audit import build, frame, kit
from iface_audit.framecheck import FrameCheckError, check, check_file
from iface_audit.library import CELLS, UnknownCell
from iface_audit.pcells import sg13_hv_pmos, sg13_lv_pmos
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


def _slice(name, width, band=True):
    # Draw a bare slice with its rails and wells, and the ThickGateOx band unless told not to
    layout = frame.new_layout()
    cell = frame.new_cell(layout, name, width)
    frame.wells(cell, width)
    frame.supplies(cell, width)
    if band:
        frame.thick_oxide(cell, width)
    return layout, cell


@pytest.mark.parametrize("edge, shift", [(0, -0.005), (0, 0.005), (1, -0.005), (1, 0.005)])
def test_thick_oxide_band_edge_off_fails(edge, shift):
    width = 4 * frame.SITE
    layout, cell = _slice("iface_fill_4", width, band=False)
    bottom, top = frame.THICK_OXIDE_BAND
    bottom, top = (bottom + shift, top) if edge == 0 else (bottom, top + shift)
    draw(cell, "ThickGateOx", 0, bottom, width, top)
    findings = check(layout, cell)
    print(f"band edge {edge} moved by {shift}: {findings}")
    assert len(findings) == 1 and "ThickGateOx" in findings[0]


def test_thick_oxide_band_on_its_edges_passes():
    layout, cell = _slice("iface_fill_4", 4 * frame.SITE)
    assert check(layout, cell) == []


def test_end_slice_band_start_is_held():
    layout, cell = built("iface_end")
    assert check(layout, cell) == []
    draw(cell, "ThickGateOx", frame.TGO_MARGIN - 0.005, 1.0, frame.TGO_MARGIN, 3.0)
    assert any("off its band" in finding for finding in check(layout, cell))


@pytest.mark.parametrize("margin, passes", [(frame.TGO_MARGIN, True), (frame.TGO_MARGIN - 0.005, False)])
@pytest.mark.parametrize("side", ["left", "right", "top"])
def test_thick_oxide_island_margin(side, margin, passes):
    width = 4 * frame.SITE
    box = {"left": (margin, 8.0, 1.4, 10.0), "right": (0.5, 8.0, width - margin, 10.0),
           "top": (0.5, 8.0, 1.4, frame.HEIGHT - margin)}[side]
    layout, cell = _slice("iface_fill_4", width)
    draw(cell, "ThickGateOx", *box)
    findings = check(layout, cell)
    print(f"island at {box}: {findings}")
    assert (findings == []) == passes
    assert passes or "off its band" in findings[0]


def _lv_pmos_at(top):
    # Build a bare slice with one lv PMOS whose Activ ends at top
    layout, cell = _slice("iface_fill_4", 8 * frame.SITE)
    sg13_lv_pmos(cell, 0.6, top - 0.5, 0.5, kit.rule("Gat_a2"))
    return check(layout, cell)


def test_lv_pmos_on_its_band_edge_passes():
    assert _lv_pmos_at(frame.LV_PMOS_BAND[1]) == []


def test_lv_pmos_just_past_its_band_fails():
    findings = _lv_pmos_at(frame.LV_PMOS_BAND[1] + 0.005)
    print(findings)
    assert len(findings) == 1 and "sg13_lv_pmos Activ" in findings[0]


def test_hv_pmos_just_past_its_band_fails():
    layout, cell = _slice("iface_fill_4", 8 * frame.SITE)
    top = frame.HV_PMOS_BAND[1] + 0.005
    sg13_hv_pmos(cell, 0.6, top - 0.5, 0.5, kit.rule("Gat_a4"))
    findings = check(layout, cell)
    assert len(findings) == 1 and "sg13_hv_pmos Activ" in findings[0]


@pytest.mark.parametrize("margin, passes", [(frame.PSD_MARGIN, True), (frame.PSD_MARGIN - 0.005, False)])
@pytest.mark.parametrize("side", ["left", "right"])
def test_psd_side_margin(side, margin, passes):
    width = 4 * frame.SITE
    layout, cell = _slice("iface_fill_4", width)
    x1, x2 = (margin, 1.0) if side == "left" else (1.0, width - margin)
    draw(cell, "pSD", x1, 9.4, x2, 10.4)
    findings = check(layout, cell)
    assert (findings == []) == passes
    assert passes or "pSD" in findings[0]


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


def _hv_pmos_in_vddl_band(bottom, top):
    # Build a bare slice with one hv PMOS from y bottom to top under an island that keeps its margins
    layout, cell = _slice("iface_fill_4", 8 * frame.SITE)
    sg13_hv_pmos(cell, 1.0, bottom, top - bottom, kit.rule("Gat_a4"))
    draw(cell, "ThickGateOx", frame.TGO_MARGIN, frame.VDDL_ISLAND[0], 2.5, frame.VDDL_ISLAND[1])
    return check(layout, cell)


def test_hv_pmos_on_the_vddl_band_edges_passes():
    assert _hv_pmos_in_vddl_band(*frame.HV_PMOS_VDDL_BAND) == []


@pytest.mark.parametrize("bottom, top", [(frame.HV_PMOS_VDDL_BAND[0] - 0.005, frame.HV_PMOS_VDDL_BAND[1]),
                                         (frame.HV_PMOS_VDDL_BAND[0], frame.HV_PMOS_VDDL_BAND[1] + 0.005)])
def test_hv_pmos_just_past_the_vddl_band_fails(bottom, top):
    findings = _hv_pmos_in_vddl_band(bottom, top)
    print(findings)
    assert len(findings) == 1 and "sg13_hv_pmos Activ" in findings[0]


def test_vddl_band_follows_the_rules():
    # The band keeps NW.c1 inside the well and TGO.c inside an island that keeps the TGO margin
    low, high = frame.HV_PMOS_VDDL_BAND
    assert low == pytest.approx(frame.VDDL_WELL[0] + kit.rule("NW_c1"))
    assert low - kit.rule("TGO_c") == pytest.approx(frame.VDDL_ISLAND[0])
    assert high + kit.rule("TGO_c") == pytest.approx(frame.VDDL_ISLAND[1])
    assert frame.VDDL_ISLAND[1] == pytest.approx(frame.HEIGHT - frame.TGO_MARGIN)


@pytest.mark.parametrize("rail", ["VSS", "VDDL"])
@pytest.mark.parametrize("shift, passes", [(0.0, True), (0.005, False), (-0.005, False)])
def test_rail_via_on_a_track(rail, shift, passes):
    layout, cell = _slice("iface_fill_4", 4 * frame.SITE)
    y = sum(frame.SUPPLIES[rail]) / 2
    x = frame.track_x(2) + shift
    draw(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    findings = check(layout, cell)
    print(f"via on {rail} moved by {shift}: {findings}")
    assert (findings == []) == passes
    assert passes or "off the pin tracks" in findings[0]

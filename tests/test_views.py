# Schematic reader and LEF writer

import pytest

from iface_audit import build, frame, kit, lef
from iface_audit.library import CELLS
from iface_audit.pcells.shapes import label
from iface_audit.schematic import SchematicError, transistors


def test_schematic_sizes_read():
    devices = transistors(build.ROOT / "cells" / "iface_lsup_1" / "iface_lsup_1.spice", "iface_lsup_1")
    assert devices["MN1"].w == pytest.approx(3.0)
    assert devices["MN1"].finger == pytest.approx(1.5)
    assert devices["MP2"].l == pytest.approx(0.6)


@pytest.mark.parametrize("line, message", [
    ("MN1 a b c d sg13_hv_nmos w=1u l=0.45u m=2", "m= is not used"),
    ("MN1 a b c d sg13_hv_nmos w=1u", "needs four nodes"),
    ("MN1 a b c d sg13_hv_nmos w=1q l=0.45u", "cannot read length"),
])
def test_garbled_schematic_fails(tmp_path, line, message):
    path = tmp_path / "bad.spice"
    path.write_text(f".subckt bad a b c d\n{line}\n.ends\n")
    with pytest.raises(SchematicError, match=message):
        transistors(path, "bad")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(SchematicError, match="no schematic"):
        transistors(tmp_path / "absent.spice", "bad")


@pytest.mark.parametrize("name", sorted(CELLS))
def test_committed_lef_matches_abstract(tmp_path, name):
    print(f"abstract of {name}")
    gds = build.build(name, tmp_path)
    text = lef.HEADER + lef.abstract(gds, name) + "\nEND LIBRARY\n"
    assert text == (build.ROOT / "lef" / f"{name}.lef").read_text()


@pytest.mark.parametrize("name, kind", [("iface_lsup_1", "CORE"), ("iface_tap", "CORE WELLTAP"),
                                        ("iface_end", "CORE WELLTAP"), ("iface_fill_1", "CORE SPACER")])
def test_lef_class_follows_the_slice_kind(name, kind):
    assert f"  CLASS {kind} ;\n" in (build.ROOT / "lef" / f"{name}.lef").read_text()


def test_function_slice_gives_its_well_ports():
    text = (build.ROOT / "lef" / "iface_lsup_1.lef").read_text()
    for port, use in (("VNWH", "POWER"), ("VNWL", "POWER"), ("VSUB", "GROUND")):
        assert f"  PIN {port}\n    DIRECTION INOUT ;\n    USE {use} ;\n  END {port}\n" in text
    assert "PIN VNWH" not in (build.ROOT / "lef" / "iface_tap.lef").read_text()


def test_missing_well_label_fails(tmp_path):
    def drop_vnwl(cell):
        number, datatype = kit.layer("NWell.pin")
        shapes = cell.shapes(cell.layout().layer(number, datatype))
        for shape in list(shapes.each()):
            if shape.is_text() and shape.text.string == "VNWL":
                shapes.erase(shape)
    gds = _written(tmp_path, "iface_lsup_1", drop_vnwl)
    with pytest.raises(lef.AbstractError, match="no well or substrate label for VNWL"):
        lef.abstract(gds, "iface_lsup_1")


def _written(tmp_path, name, extra):
    layout = frame.new_layout()
    cell = build.generator(name).build(layout)
    extra(cell)
    gds = tmp_path / f"{name}.gds"
    layout.write(str(gds))
    return gds


def test_unknown_label_fails(tmp_path):
    gds = _written(tmp_path, "iface_tap", lambda cell: label(cell, "Metal1.text", "VDD_H", 0.7, frame.VDDH_TRACK_Y))
    with pytest.raises(lef.AbstractError, match="VDD_H"):
        lef.abstract(gds, "iface_tap")


def test_missing_pin_label_fails(tmp_path):
    layout = frame.new_layout()
    cell = frame.new_cell(layout, "iface_lsup_1", 4 * frame.SITE)
    frame.supplies(cell, 4 * frame.SITE)
    gds = tmp_path / "iface_lsup_1.gds"
    layout.write(str(gds))
    with pytest.raises(lef.AbstractError, match="no metal label for A, X"):
        lef.abstract(gds, "iface_lsup_1")


def test_two_labels_on_one_net_fail(tmp_path):
    gds = _written(tmp_path, "iface_tap", lambda cell: label(cell, "Metal1.text", "VSS", 0.7, frame.VDDH_TRACK_Y))
    with pytest.raises(lef.AbstractError, match="joins labels"):
        lef.abstract(gds, "iface_tap")

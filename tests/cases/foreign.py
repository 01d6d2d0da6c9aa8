# Foreign-style cases

import math
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import klayout.db as db

# Find the project's package when run as a script, as pytest's conftest does for tests
if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import kit_parts  # noqa: E402
import writer  # noqa: E402
from iface_audit.decks.domainfile import entry_text  # noqa: E402
from iface_audit.kit import kit_root, layer, rule  # noqa: E402
from iface_audit.pcells import poly_contact, via1  # noqa: E402
from iface_audit.pcells.shapes import draw, label  # noqa: E402
from kit_parts import (MARGIN, PIN, RAIL, TIE, cover, column, drain_wire, gate_contact, place,  # noqa: E402
                       rail, signal_pin, tie, track)

GENERATOR = "tests/cases/foreign.py"

# Supplies of the pad and macro cases, and the kit standard cells' own labels
SUPPLIES = {"vss": ("VSS", 0.0), "vdd": ("VDDL", 1.32), "iovdd": ("VDDH", 3.60),
            "VSS": ("VSS", 0.0), "VDD": ("VDDL", 1.32)}

HV_PINS = [("in", "input", "iovdd"), ("out", "output", "iovdd")]
STD_LABELS = ["A", "B", "Y", "VDD", "VSS"]


def _macro(name, supplies, pins=(), ignore=()):
    return entry_text(name, "function", supplies, pins, row=False, ignore=ignore)


def _pad_labels(supplies, pins):
    return _macro("pad_labels", supplies, pins)


def _std_block(ignore=()):
    return entry_text("std_block", "block", ["vss", "vdd", "iovdd"],
                      [("in", "input", "vdd"), ("in2", "input", "vdd")], row=False, ignore=ignore)


PAD_LABELS_NAMED = _pad_labels(["vss", "vdd", "iopad/iovdd"],
                               [("inpad/in", "input", "vdd"), ("out", "output", "iovdd")])
PAD_LABELS_PLAIN = _pad_labels(["vss", "vdd", "iovdd"], [("in", "input", "vdd"), ("out", "output", "iovdd")])
PAD_LABELS_CLAMP = _pad_labels(["vss", "vdd", "clamp/iovdd"],
                               [("inpad/in", "input", "vdd"), ("out", "output", "iovdd")])
ESD_PAD = [("pad", "input", "iovdd")]
SHIFTER_PINS = [("in", "input", "vdd"), ("out", "output", "iovdd")]

DOMAINS = writer.domains_file(SUPPLIES, [
    _macro("floating_rings", ["vss", "iovdd"], [("pad1", "input", "iovdd"), ("pad2", "input", "iovdd")]),
    PAD_LABELS_NAMED,
    _std_block(ignore=STD_LABELS),
    _macro("flat_shifter", ["vss", "vdd", "iovdd"], [("in", "input", "vdd"), ("out", "output", "iovdd")]),
    _macro("esd_pad_ok", ["vss", "iovdd"], ESD_PAD),
    _macro("esd_pad_vddl", ["vss", "vdd", "iovdd"], ESD_PAD),
    _macro("esd_stray", ["vss", "iovdd"], ESD_PAD),
    _macro("diode_stray", ["vss", "iovdd"], ESD_PAD),
    _macro("macro_nwell_text", ["vss", "iovdd"], HV_PINS),
    entry_text("antenna_cell", "function", ["VSS", "VDD"], [("A", "input", "VDD")], rails=("VSS", "VDD")),
    _macro("nbulay_joined", ["vss", "iovdd"], HV_PINS),
    _macro("nbulay_apart", ["vss", "iovdd"], HV_PINS),
    _macro("iso_box", ["vss", "iovdd"], HV_PINS),
    _macro("filler_bridge", ["vss", "vdd", "iovdd"], SHIFTER_PINS),
    _macro("slit_cut", ["vss", "vdd", "iovdd"], SHIFTER_PINS),
    _macro("tagged_island", ["vss", "vdd", "iovdd", "tag/vss"], SHIFTER_PINS),
    _macro("text_array", ["vss", "vdd", "iovdd"], SHIFTER_PINS),
    _macro("top_label_on_island", ["vss", "vdd", "iovdd"], SHIFTER_PINS),
], GENERATOR)

# Other entries of one cell, each in a file of its own
PLAIN_DOMAINS = writer.domains_file(SUPPLIES, [PAD_LABELS_PLAIN], GENERATOR)
CLAMP_DOMAINS = writer.domains_file(SUPPLIES, [PAD_LABELS_CLAMP], GENERATOR)
BARE_DOMAINS = writer.domains_file(SUPPLIES, [_std_block()], GENERATOR)
VARIANTS = {"plain": PLAIN_DOMAINS, "clamp": CLAMP_DOMAINS, "bare": BARE_DOMAINS}


def write_domains(path, text=DOMAINS):
    Path(path).write_text(text)
    return Path(path)


# Kit standard cells, read from the kit at run time

@lru_cache(maxsize=None)
def _kit_cells():
    library = db.Layout()
    library.read(str(kit_root() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"))
    return library


def kit_cell(layout, name):
    # Copy a kit standard cell into the layout, once
    found = layout.cell(name)
    if found is not None:
        return found
    source = _kit_cells().cell(name)
    if source is None:
        raise ValueError(f"the kit's standard cells hold no {name}")
    copy = layout.create_cell(name)
    copy.copy_tree(source)
    return copy


def kit_text(cell, text, name="Metal1.text"):
    # Give the point of a kit cell's label in um
    layout = cell.layout()
    index = layout.find_layer(*layer(name))
    for shape in cell.shapes(index).each(db.Shapes.STexts):
        if shape.text.string == text:
            return db.DPoint(shape.text.x, shape.text.y) * layout.dbu
    raise ValueError(f"{cell.name} has no {text} on {name}")


def union(*boxes):
    return db.DBox(min(box.left for box in boxes), min(box.bottom for box in boxes),
                   max(box.right for box in boxes), max(box.top for box in boxes))


def place_cell(top, child, x, y):
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))


# Hv inverter columns: an hv nmos to the vss rail at y 0 and an hv pmos to the rail above

NMOS_Y = 1.20
PMOS_Y = 5.00
TOP_Y = 7.00
IN_Y = 2.60
OUT_Y = 3.40
HEAD_LEFT = 0.45
POLY_STRAP = kit_parts.POLY_STRAP


@dataclass
class Column:
    nmos: kit_parts.Part
    pmos: kit_parts.Part
    head_x: float
    drain_x: float


def hv_column(cell, x):
    nmos = place(cell, "nmosHV", x, NMOS_Y, w="1.0u", l="0.45u")
    pmos = place(cell, "pmosHV", x, PMOS_Y, w="0.5u", l="0.45u")
    cover(cell, "ThickGateOx", [nmos, pmos])

    # Run the sources to their rails
    column(cell, nmos.metal()[0], 0.0)
    column(cell, pmos.metal()[0], TOP_Y)

    # Join the gates and bring them out left of the sources
    gate = nmos.gate()
    head_x = x - HEAD_LEFT
    draw(cell, "GatPoly", gate.left, gate.top, gate.right, pmos.gate().bottom)
    draw(cell, "GatPoly", head_x, IN_Y - POLY_STRAP / 2, gate.right, IN_Y + POLY_STRAP / 2)
    poly_contact(cell, head_x, IN_Y)
    via1(cell, head_x, IN_Y)

    # Join the drains and take them up to Metal2
    drain_x = drain_wire(cell, nmos, pmos)
    via1(cell, drain_x, OUT_Y, metal1_horizontal=False)
    return Column(nmos, pmos, head_x, drain_x)


def hv_pins(cell, columns, in_x, out_x):
    # Run in to every gate head and every drain to out
    track(cell, in_x, max(column.head_x for column in columns), IN_Y)
    signal_pin(cell, "in", in_x, IN_Y)
    track(cell, min(column.drain_x for column in columns), out_x, OUT_Y)
    signal_pin(cell, "out", out_x, OUT_Y)


# Floating guard rings: N+ pad diodes, each in an NWell ring whose ntap1 ring is tied only by abutment

RING_CENTRES = ((3.00, 4.00), (10.00, 4.00))
DIODE_SIZE = 0.78
RING_HOLE = 1.40
RING_TAP = (1.70, 2.10)
RING_OUTER = 2.40
RING_LEFT, RING_RIGHT = -1.00, 14.00
RING_PTAP_X = 6.10
RING_IOVDD_Y = 8.00
PAD_X = (-0.60, 13.60)


def tap_ring(cell, x, y, inner, outer):
    # Draw an N+ tie ring from inner to outer half-width about (x, y): Activ, contacts and Metal1 all round
    size, space, over = rule("Cnt_a"), rule("Cnt_b"), rule("Cnt_c")
    width = outer - inner
    for name, inset in (("Activ", 0.0), ("Metal1", over)):
        low, high = inner + inset, outer - inset
        draw(cell, name, x - high, y - high, x + high, y - low)
        draw(cell, name, x - high, y + low, x + high, y + high)
        draw(cell, name, x - high, y - low, x - low, y + low)
        draw(cell, name, x + low, y - low, x + high, y + low)

    # Step contacts along each side's centre line, leaving the corners to the top and bottom rows
    middle = (inner + outer) / 2
    pitch = size + space
    count = int((2 * middle - size) / pitch) + 1
    start = -(count - 1) * pitch / 2
    for index in range(count):
        offset = start + index * pitch
        for cx, cy in ((x + offset, y - middle), (x + offset, y + middle)):
            draw(cell, "Cont", cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
        if abs(offset) < middle - width / 2 - space - size / 2:
            for cx, cy in ((x - middle, y + offset), (x + middle, y + offset)):
                draw(cell, "Cont", cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def floating_rings(layout):
    cell = layout.create_cell("floating_rings")

    # Place each diode in its ring
    for (x, y), pad, pad_x in zip(RING_CENTRES, ("pad1", "pad2"), PAD_X):
        diode = place(cell, "dantenna", x - DIODE_SIZE / 2, y - DIODE_SIZE / 2)
        draw(cell, "NWell", x - RING_OUTER, y - RING_OUTER, x + RING_OUTER, y - RING_HOLE)
        draw(cell, "NWell", x - RING_OUTER, y + RING_HOLE, x + RING_OUTER, y + RING_OUTER)
        draw(cell, "NWell", x - RING_OUTER, y - RING_HOLE, x - RING_HOLE, y + RING_HOLE)
        draw(cell, "NWell", x + RING_HOLE, y - RING_HOLE, x + RING_OUTER, y + RING_HOLE)
        tap_ring(cell, x, y, *RING_TAP)

        # Take the cathode out to its pad pin
        centre = diode.bound("Metal1").center()
        via1(cell, centre.x, centre.y)
        track(cell, centre.x, pad_x, centre.y)
        signal_pin(cell, pad, pad_x, centre.y)

    # Tie the substrate to vss; iovdd only crosses the cell
    tie(cell, "ptap1", RING_PTAP_X, 0.0)
    rail(cell, "vss", RING_LEFT, RING_RIGHT, 0.0)
    rail(cell, "iovdd", RING_LEFT, RING_RIGHT, RING_IOVDD_Y)
    return cell


# Pad labels: the small shifter with its iovdd and in labels moved into small pad cells

LABEL_BOX = 0.30
CLAMP_X = kit_parts.LV_HEAD_X


def label_cell(layout, name, metal, text, width, height):
    # Make a child cell with one metal box and its text at the origin
    child = layout.create_cell(name)
    draw(child, metal, -width / 2, -height / 2, width / 2, height / 2)
    label(child, f"{metal}.text", text, 0.0, 0.0)
    return child


def move_label(cell, metal, text, child_name, width, height):
    # Take a top-cell text into a child placed where the text was
    layout = cell.layout()
    shapes = cell.shapes(layout.find_layer(*layer(f"{metal}.text")))
    found = [shape for shape in shapes.each(db.Shapes.STexts) if shape.text.string == text]
    if len(found) != 1:
        raise ValueError(f"{cell.name} has {len(found)} texts {text} on {metal}.text, not one")
    point = db.DPoint(found[0].text.x, found[0].text.y) * layout.dbu
    shapes.erase(found[0])
    place_cell(cell, label_cell(layout, child_name, metal, text, width, height), point.x, point.y)


def pad_labels(layout):
    cell = kit_parts.small_shifter(layout)
    cell.name = "pad_labels"
    move_label(cell, "Metal1", "iovdd", "iopad", LABEL_BOX, LABEL_BOX)
    move_label(cell, "Metal2", "in", "inpad", PIN, kit_parts.TRACK)

    # Put a second iovdd text on the vdd rail, in a child of its own
    place_cell(cell, label_cell(layout, "clamp", "Metal1", "iovdd", LABEL_BOX, LABEL_BOX),
               CLAMP_X, kit_parts.SHIFTER_TOP_Y)
    return cell


# Flattened standard cells: a row of nand2 and two inverters, and a lone inverter on iovdd

ROW = ["sg13g2_nand2_1", "sg13g2_inv_1", "sg13g2_inv_1"]
LONE_CELL = "sg13g2_inv_1"
WELL_GAP_LEAST = 3.00
KIT_SITE = 0.48


def std_block(layout):
    cell = layout.create_cell("std_block")

    # Abut the row's cells
    x = 0.0
    placed = []
    for name in ROW:
        child = kit_cell(layout, name)
        place_cell(cell, child, x, 0.0)
        placed.append((child, x))
        x += child.dbbox_per_layer(layout.find_layer(*layer("prBoundary.boundary"))).width()
    row_right = x

    # Place the lone inverter on a site at least the well gap clear of the row's NWell
    nwell = layout.find_layer(*layer("NWell"))
    row_well = max(child.dbbox_per_layer(nwell).right + at for child, at in placed)
    lone = kit_cell(layout, LONE_CELL)
    lone_well_left = lone.dbbox_per_layer(nwell).left
    lone_x = math.ceil(round((row_well + WELL_GAP_LEAST - lone_well_left) / KIT_SITE, 6)) * KIT_SITE
    place_cell(cell, lone, lone_x, 0.0)

    # Join the VSS rails and label the block's supplies and inputs
    draw(cell, "Metal1", row_right, -RAIL / 2, lone_x, RAIL / 2)
    nand = placed[0][0]
    label(cell, "Metal1.text", "vss", row_right / 2, kit_text(nand, "VSS").y)
    label(cell, "Metal1.text", "vdd", row_right / 2, kit_text(nand, "VDD").y)
    lone_vdd = kit_text(lone, "VDD")
    label(cell, "Metal1.text", "iovdd", lone_x + lone_vdd.x, lone_vdd.y)
    nand_a = kit_text(nand, "A")
    lone_a = kit_text(lone, "A")
    label(cell, "Metal1.text", "in", nand_a.x, nand_a.y)
    label(cell, "Metal1.text", "in2", lone_x + lone_a.x, lone_a.y)
    cell.flatten(True)
    return cell


def flat_shifter(layout):
    cell = kit_parts.small_shifter(layout)
    cell.name = "flat_shifter"
    cell.flatten(True)
    return cell


# ESD pad: the kit's diodevdd_2kv from the pad to a supply comb

# Labels sit on the kit PCell's own PAD, VDD and VSS annotations
ESD_PAD_TEXT = (-0.32, 18.535)
ESD_CATHODE_TEXT = (9.15, 18.99)
ESD_VSS_TEXT = (4.86, 0.675)
ESD_HEIGHT = 37.05
IOVDD_BUS = (12.00, 13.00)
STRAY = (18.00, 16.00, 20.00, 18.00)


def esd_pad(layout, name, cathode):
    cell = layout.create_cell(name)
    place(cell, "esd", 0.0, 0.0, model="diodevdd_2kv")
    label(cell, "Metal2.text", "pad", *ESD_PAD_TEXT)
    label(cell, "Metal2.text", cathode, *ESD_CATHODE_TEXT)
    label(cell, "Metal1.text", "vss", *ESD_VSS_TEXT)

    # Give iovdd a bus of its own when the cathode is on another supply; the pad's domain needs it labelled
    if cathode != "iovdd":
        draw(cell, "Metal1", IOVDD_BUS[0], 0.0, IOVDD_BUS[1], ESD_HEIGHT)
        label(cell, "Metal1.text", "iovdd", sum(IOVDD_BUS) / 2, ESD_HEIGHT / 2)
    return cell


def esd_pad_ok(layout):
    return esd_pad(layout, "esd_pad_ok", "iovdd")


def esd_pad_vddl(layout):
    return esd_pad(layout, "esd_pad_vddl", "vdd")


def esd_stray(layout):
    cell = esd_pad(layout, "esd_stray", "iovdd")
    draw(cell, "Recog.esd", *STRAY)
    return cell


def diode_stray(layout):
    cell = esd_pad(layout, "diode_stray", "iovdd")
    draw(cell, "Recog.diode", *STRAY)
    return cell


# Macro with its well supply named only by NWell text

MACRO_WELL_EXTRA = 1.20
MACRO_PTAP_X = 1.80
MACRO_IN_X = -1.20
MACRO_OUT_X = 2.60


def macro_nwell_text(layout):
    cell = layout.create_cell("macro_nwell_text")
    hv = hv_column(cell, 0.0)

    # Draw the macro's well with room right of the pmos for its text
    well = hv.pmos.bound("NWell")
    draw(cell, "NWell", well.left, well.bottom, well.right + MACRO_WELL_EXTRA, well.top)
    label(cell, "NWell.text", "iovdd", well.right + MACRO_WELL_EXTRA / 2, well.center().y)

    # Tie the substrate and draw the rails
    tie(cell, "ptap1", MACRO_PTAP_X, 0.0)
    rail(cell, "vss", MACRO_IN_X, MACRO_OUT_X + PIN, 0.0)
    rail(cell, "iovdd", hv.head_x - MARGIN, well.right + MACRO_WELL_EXTRA, TOP_Y)
    hv_pins(cell, [hv], MACRO_IN_X, MACRO_OUT_X)
    return cell


# Two hv columns in NWells 3 um apart, only the left well tapped

WELL_GAP = 3.00
LEFT_X = 0.0
LEFT_NTAP_X = 2.00
NBULAY_IN_X = -1.20
NBULAY_OUT_MARGIN = 1.20


def nbulay_pair(layout, name, joined):
    cell = layout.create_cell(name)
    left = hv_column(cell, LEFT_X)
    ntap = tie(cell, "ntap1", LEFT_NTAP_X, TOP_Y)
    left_well = union(left.pmos.bound("NWell"), ntap.bound("NWell"))
    draw(cell, "NWell", left_well.left, left_well.bottom, left_well.right, left_well.top)

    # Place the right column so that its pmos's well starts the gap away
    offset = left.pmos.bound("NWell").left - LEFT_X
    right = hv_column(cell, left_well.right + WELL_GAP - offset)
    right_pmos_well = right.pmos.bound("NWell")
    right_well = db.DBox(right_pmos_well.left, left_well.bottom, right_pmos_well.right, left_well.top)
    draw(cell, "NWell", right_well.left, right_well.bottom, right_well.right, right_well.top)
    if joined:
        draw(cell, "nBuLay", left_well.left, left_well.bottom, right_well.right, left_well.top)

    # Tie the substrate between the columns and draw the rails
    tie(cell, "ptap1", (left_well.right + right_well.left - TIE) / 2, 0.0)
    out_x = right.drain_x + NBULAY_OUT_MARGIN
    rail(cell, "vss", NBULAY_IN_X, out_x + PIN, 0.0)
    rail(cell, "iovdd", left_well.left, right_well.right, TOP_Y)
    hv_pins(cell, [left, right], NBULAY_IN_X, out_x)
    return cell


def nbulay_joined(layout):
    return nbulay_pair(layout, "nbulay_joined", True)


def nbulay_apart(layout):
    return nbulay_pair(layout, "nbulay_apart", False)


# Isolation box: an hv nmos in a PWell isolated by an NWell ring over nBuLay

BOX_OUTER = (-2.50, 0.00, 4.50, 6.50)
BOX_RING = 1.00
BOX_VSS_Y = 1.80
BOX_NMOS = (0.00, 2.60)
BOX_INNER_PTAP_X = 2.00
BOX_OUTER_PTAP_X = 5.20
BOX_LEFT, BOX_RIGHT = -4.00, 6.50
BOX_IN_X, BOX_OUT_X = -3.50, 6.00
BOX_IOVDD_Y = 7.50


def iso_box(layout):
    cell = layout.create_cell("iso_box")

    # Draw the ring and the buried layer under the ring and its inside
    x1, y1, x2, y2 = BOX_OUTER
    draw(cell, "NWell", x1, y1, x2, y1 + BOX_RING)
    draw(cell, "NWell", x1, y2 - BOX_RING, x2, y2)
    draw(cell, "NWell", x1, y1 + BOX_RING, x1 + BOX_RING, y2 - BOX_RING)
    draw(cell, "NWell", x2 - BOX_RING, y1 + BOX_RING, x2, y2 - BOX_RING)
    draw(cell, "nBuLay", x1, y1, x2, y2)

    # Place the nmos and tie the isolated PWell and the substrate outside to vss
    nmos = place(cell, "nmosHV", *BOX_NMOS, w="1.0u", l="0.45u")
    tie(cell, "ptap1", BOX_INNER_PTAP_X, BOX_VSS_Y)
    tie(cell, "ptap1", BOX_OUTER_PTAP_X, BOX_VSS_Y)
    rail(cell, "vss", BOX_LEFT, BOX_RIGHT, BOX_VSS_Y)
    column(cell, nmos.metal()[0], BOX_VSS_Y)

    # Take the gate to in and the drain to out
    head_y = nmos.gate().top + kit_parts.HEAD_BEYOND
    gate_x = gate_contact(cell, nmos, head_y)
    track(cell, BOX_IN_X, gate_x, head_y)
    signal_pin(cell, "in", BOX_IN_X, head_y)
    drain = nmos.metal()[-1].center()
    via1(cell, drain.x, drain.y, metal1_horizontal=False)
    track(cell, drain.x, BOX_OUT_X, drain.y)
    signal_pin(cell, "out", BOX_OUT_X, drain.y)

    # Run iovdd past the box
    rail(cell, "iovdd", BOX_LEFT, BOX_RIGHT, BOX_IOVDD_Y)
    return cell


# Fill and slits, which the deck reads as the kit's LVS does: filler joins its metal, a slit cuts it

BRIDGE = (1.00, 3.80)
SLIT = (2.20, 2.60)
SLIT_OVERHANG = 0.30


def filler_bridge(layout):
    # Join the vdd and iovdd rails with one Metal1 filler shape
    cell = kit_parts.small_shifter(layout)
    cell.name = "filler_bridge"
    y = kit_parts.SHIFTER_TOP_Y
    draw(cell, "Metal1.filler", BRIDGE[0], y - RAIL / 2, BRIDGE[1], y + RAIL / 2)
    return cell


def slit_cut(layout):
    # Join the same rails with drawn Metal1, then cut the bridge across with a slit
    cell = kit_parts.small_shifter(layout)
    cell.name = "slit_cut"
    y = kit_parts.SHIFTER_TOP_Y
    draw(cell, "Metal1", BRIDGE[0], y - RAIL / 2, BRIDGE[1], y + RAIL / 2)
    draw(cell, "Metal1.slit", SLIT[0], y - RAIL / 2 - SLIT_OVERHANG, SLIT[1], y + RAIL / 2 + SLIT_OVERHANG)
    return cell


# Child cells with no device: a named label on an unconnected island, and text placed many times

ISLAND = (3.00, -2.00)
TEXT_ARRAY = (2, 3)
TEXT_PITCH = 1.00
TEXT_ARRAY_AT = (0.0, -4.00)
TEXT_ARRAY_COPIES = 2


def tagged_island(layout):
    cell = kit_parts.small_shifter(layout)
    cell.name = "tagged_island"
    place_cell(cell, label_cell(layout, "tag", "Metal1", "vss", LABEL_BOX, LABEL_BOX), *ISLAND)
    return cell


def top_label_on_island(layout):
    # Put a top-cell vss label over an island that a child cell draws
    cell = kit_parts.small_shifter(layout)
    cell.name = "top_label_on_island"
    island = layout.create_cell("island")
    draw(island, "Metal1", -LABEL_BOX / 2, -LABEL_BOX / 2, LABEL_BOX / 2, LABEL_BOX / 2)
    place_cell(cell, island, *ISLAND)
    label(cell, "Metal1.text", "vss", *ISLAND)
    return cell


def text_array(layout):
    # Place a cell of two texts as an array inside a cell that the top places twice
    cell = kit_parts.small_shifter(layout)
    cell.name = "text_array"
    leaf = layout.create_cell("text_leaf")
    label(leaf, "Metal1.text", "first", 0.0, 0.0)
    label(leaf, "Metal1.text", "second", 0.1, 0.0)
    middle = layout.create_cell("text_middle")
    columns, rows = TEXT_ARRAY
    middle.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans(), db.DVector(TEXT_PITCH, 0),
                                    db.DVector(0, TEXT_PITCH), columns, rows))
    for copy in range(TEXT_ARRAY_COPIES):
        place_cell(cell, middle, TEXT_ARRAY_AT[0] + copy * columns * TEXT_PITCH * 2, TEXT_ARRAY_AT[1])
    return cell


# Kit standard cell as a row cell of its own

def antenna_cell(layout):
    cell = layout.create_cell("antenna_cell")
    place_cell(cell, kit_cell(layout, "sg13g2_antennanp"), 0.0, 0.0)
    cell.flatten(True)
    return cell


MAKERS = [floating_rings, pad_labels, std_block, flat_shifter, esd_pad_ok, esd_pad_vddl, esd_stray, diode_stray,
          macro_nwell_text, antenna_cell, nbulay_joined, nbulay_apart, iso_box, filler_bridge, slit_cut, tagged_island,
          text_array, top_label_on_island]


if __name__ == "__main__":
    writer.main("Write the foreign-style cases", MAKERS)
    out = Path(sys.argv[1])
    print(f"wrote {write_domains(out / 'foreign.toml')}")
    for variant, text in VARIANTS.items():
        print(f"wrote {write_domains(out / f'foreign_{variant}.toml', text)}")

# Chip-sized case

import math
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

# Find the project's package when run as a script, as pytest's conftest does for tests
if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import foreign  # noqa: E402
import kit_parts  # noqa: E402
import writer  # noqa: E402
from iface_audit.decks.domainfile import entry_text  # noqa: E402
from iface_audit.kit import layer, rule  # noqa: E402
from iface_audit.pcells import poly_contact, via1, via2  # noqa: E402
from iface_audit.pcells.shapes import draw, label  # noqa: E402
from foreign import kit_cell, kit_text, place_cell  # noqa: E402
from kit_parts import RAIL, TIE, column, place, strap, tie  # noqa: E402

GENERATOR = "tests/cases/chip.py"
ROUTED_GDS = writer.ROOT / "build" / "routed" / "final.gds"
ROUTED = "iface_routed"
SHIFTER = "iface_lsup_1"
LEVEL_SHIFTERS = ("iface_lsup_1", "iface_lsup_2", "iface_lsdn_1")
FULL_SIDE = 1400.0

SUPPLIES = {"vss": ("VSS", 0.0), "vdd": ("VDDL", 1.32), "iovdd": ("VDDH", 3.60),
            "VSS": ("VSS", 0.0), "VDDL": ("VDDL", 1.32), "VDDH": ("VDDH", 3.60)}

# Core rows of kit standard cells, repeated in this order
ROW_CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_a21oi_1", "sg13g2_buf_1",
             "sg13g2_xor2_1", "sg13g2_mux2_1", "sg13g2_dfrbp_1", "sg13g2_nand2_1", "sg13g2_inv_1"]
ROW_HEIGHT = 3.78
CORE_ORIGIN = (100.0, 100.0)
CORE_WIDTH = 980.0
CORE_ROWS = 56
STRAP_PITCH = 49.0
STRAP_WIDTH = 1.0

# Signal wiring: each cell's output to the next cell's first input, by Metal2 stubs and a Metal3 track
OUTPUTS = ("Y", "X", "Q")
INPUTS = ("A", "A1", "B1", "D")
TRACKS = (0.90, 3.00)
STRAP_CLEAR = 1.20
STUB_CLEAR = 0.50

# Slice rows: end, tap, then groups of shifters each closed by a tap, and an end
SLICE_GROUPS = 10
SHIFTERS_PER_GROUP = 4
SLICE_ROW_GAP = 4.0
SLICE_COLUMNS = 2
SLICE_ROWS = 16
SLICE_COLUMN_GAP = 20.0

# Copies of the routed block, as many columns as fit the span of the full chip and its share of the quarter
ROUTED_PITCH = 60.0
ROUTED_SPAN = 480.0
ROUTED_GAP = 14.0
ROUTED_ROWS = 4
ROUTED_INPUTS = 8

# Pads on the perimeter, each the kit's ESD diode in an N+ guard ring
PAD_INSET = 10.0
PAD_PITCH = 100.0
RING_MARGIN = 2.0
RING_WIDTH = 2.0
RING_ACTIV_INSET = 0.4
RING_CONTACT_PITCH = 1.0

# Fill tiles of filler shapes, as a fill tool leaves them: arrays of one tile cell
TILE = 20.0
FILL_PITCH = 5.0
FILL_SIZE = 2.0
FILL_OFFSET = 0.5
FILL_CLEAR = 3.0
INTERIOR = 80.0
FILLED_LAYERS = ["Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
METAL_FILL = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# Over the core, whose wiring stops at Metal3, and over the slices and routed blocks, which stop at Metal4
CORE_FILL = ["Metal4", "Metal5", "TopMetal1", "TopMetal2"]
BLOCK_FILL = ["Metal5", "TopMetal1", "TopMetal2"]

# Poly filler squares sit between the Activ squares of tiles without fill gates
POLY_FILL_SIZE = 1.0
POLY_FILL_OFFSET = 3.2

# Top metal filler is wider and sparser, by TM1Fil.a and TM1Fil.b
TOP_METALS = ("TopMetal1", "TopMetal2")
TOP_FILL_SIZE = 5.0
TOP_FILL_PITCH = 10.0
TOP_FILL_OFFSET = 2.5

# Fill gates: a GatPoly filler strip across each Activ filler square, in two tile rows of three
GATE_WIDTH = 0.7
GATE_OVERHANG = 0.3
GATE_ROWS = (True, True, False)
GATES_PER_TILE = int(TILE // FILL_PITCH) ** 2

# A block of fill gates in an NWell on iovdd, tied by a row of ntap1 on a Metal1 rail along its bottom
WELL_SIDE = 240.0
WELL_RAIL_Y = 1.5
WELL_TAP_PITCH = 10.0
WELL_FILL_INSET = 1.0

# Hv power clamps: a many-finger nmosHV in a kit isolbox, its drain on the box's ring, its gate and source on vss
CLAMP = "iso_clamp"
CLAMP_FINGERS = 20
CLAMP_FINGER_WIDTH = 4.0
CLAMP_LENGTH = 0.45
CLAMP_MARGIN = 2.0
CLAMP_HEAD_ROOM = 1.5
CLAMP_HEAD = 1.0
CLAMP_ABOVE_RAIL = 1.6
CLAMP_TAP_PITCH = 4.0
GATE_BAR = 0.4
DRAIN_BUS = 0.5
CLAMP_COLUMNS = 3
CLAMP_ROWS = 4
CLAMP_GAP = 10.0

# The kit's isolbox of well width 1.05 um puts its ring's Metal1 0.54 um outside the box's inner edge
ISOLBOX_WELL = 1.05
RING_METAL_OUT = 0.54

# Planted findings: a lone lv inverter on iovdd, and one pad whose guard ring is left open
DEFECT_AT = (90.0, 60.0)
EXPECTED = {"lv exposure": 2, "well tie": 1}


def side(scale):
    return FULL_SIDE * math.sqrt(scale)


# Core: abutted rows, every other row flipped to share rails, with Metal2 straps down to the rails

def row_trans(row, x):
    if row % 2:
        return db.DTrans(db.DTrans.M0, db.DVector(x, (row + 1) * ROW_HEIGHT))
    return db.DTrans(db.DVector(x, row * ROW_HEIGHT))


def core(layout, scale):
    cell = layout.create_cell("core")
    linear = math.sqrt(scale)
    width, rows = CORE_WIDTH * linear, round(CORE_ROWS * linear)
    boundary = layout.find_layer(*layer("prBoundary.boundary"))
    cells = [kit_cell(layout, name) for name in ROW_CELLS]
    widths = [child.dbbox_per_layer(boundary).width() for child in cells]
    count = 0
    placed = []
    for row in range(rows):
        x, turn = 0.0, row
        placed.append([])
        while x < width:
            index = turn % len(cells)
            cell.insert(db.DCellInstArray(cells[index].cell_index(), row_trans(row, x)))
            placed[-1].append((cells[index], x))
            x += widths[index]
            turn += 1
            count += 1
    right = x

    # Drop a VDD and a VSS strap at every pitch, with a via on each rail of their own
    straps = []
    strap_x = STRAP_PITCH / 2
    while strap_x + STRAP_PITCH / 2 < right:
        straps.append(("vdd", strap_x))
        straps.append(("vss", strap_x + STRAP_PITCH / 2))
        strap_x += STRAP_PITCH
    for name, x in straps:
        draw(cell, "Metal2", x - STRAP_WIDTH / 2, 0.0, x + STRAP_WIDTH / 2, rows * ROW_HEIGHT)
        first = 0 if name == "vss" else 1
        for rail in range(first, rows + 1, 2):
            via1(cell, x, rail * ROW_HEIGHT)
    wires = sum(wire_row(cell, row, placed[row], [x for _, x in straps]) for row in range(rows))
    return cell, count, rows * ROW_HEIGHT, straps, wires


def pin(child, names):
    # Give the point of a kit cell's first pin of those named
    for name in names:
        try:
            return kit_text(child, name)
        except ValueError:
            continue
    raise ValueError(f"{child.name} has none of the pins {', '.join(names)}")


def wire_row(cell, row, placed, straps):
    # Join each cell's output to the next cell's input, skipping a join whose stubs would meet a strap
    wires = 0
    for index, ((first, first_x), (second, second_x)) in enumerate(zip(placed, placed[1:])):
        out_pin, in_pin = pin(first, OUTPUTS), pin(second, INPUTS)
        start, end = first_x + out_pin.x, second_x + in_pin.x
        if any(abs(x - strap) < STRAP_CLEAR for x in (start, end) for strap in straps):
            continue
        if abs(end - (second_x + pin(second, OUTPUTS).x)) < STUB_CLEAR:
            continue
        track = TRACKS[index % 2]
        trans = row_trans(row, 0.0)
        ends = [(trans * db.DPoint(start, out_pin.y), trans * db.DPoint(start, track)),
                (trans * db.DPoint(end, in_pin.y), trans * db.DPoint(end, track))]
        for at_pin, at_track in ends:
            via1(cell, at_pin.x, at_pin.y)
            draw(cell, "Metal2", at_pin.x - 0.1, min(at_pin.y, at_track.y), at_pin.x + 0.1, max(at_pin.y, at_track.y))
            via2(cell, at_track.x, at_track.y)
        left, right = sorted((ends[0][1].x, ends[1][1].x))
        y = ends[0][1].y
        draw(cell, "Metal3", left, y - 0.1, right, y + 0.1)
        wires += 1
    return wires


# Slices

def slice_row(layout):
    cell = layout.create_cell("slice_row")
    end, tap, shifter = (layout.cell(name) for name in ("iface_end", "iface_tap", SHIFTER))
    if None in (end, tap, shifter):
        raise ValueError(f"{ROUTED_GDS} lacks the slices; build it with make routed")
    order = [end, tap] + ([shifter] * SHIFTERS_PER_GROUP + [tap]) * SLICE_GROUPS
    boundary = layout.find_layer(*layer("prBoundary.boundary"))
    x = 0.0
    for child in order:
        place_cell(cell, child, x, 0.0)
        x += child.dbbox_per_layer(boundary).width()

    # Mirror the closing end, as the routed flow places it, so that its ties face the row
    width = end.dbbox_per_layer(boundary).width()
    cell.insert(db.DCellInstArray(end.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(x + width, 0.0))))
    return cell, SHIFTERS_PER_GROUP * SLICE_GROUPS


# Pads

def ring(cell, outer, width):
    # Draw an N+ tie ring inside the box outer: NWell, Activ, contacts and Metal1
    inner = outer.enlarged(-width, -width)
    for name, inset in (("NWell", 0.0), ("Activ", RING_ACTIV_INSET), ("Metal1", RING_ACTIV_INSET)):
        frame = db.DBox(outer).enlarged(-inset, -inset)
        hole = db.DBox(inner).enlarged(inset, inset)
        shapes = db.Region(frame.to_itype(0.001)) - db.Region(hole.to_itype(0.001))
        number, datatype = layer(name)
        cell.shapes(cell.layout().layer(number, datatype)).insert(shapes)

    # Step contacts along the middle of each side
    size = rule("Cnt_a")
    middle = outer.enlarged(-width / 2, -width / 2)
    for edge_y in (middle.bottom, middle.top):
        x = middle.left + RING_CONTACT_PITCH
        while x < middle.right - RING_CONTACT_PITCH / 2:
            draw(cell, "Cont", x - size / 2, edge_y - size / 2, x + size / 2, edge_y + size / 2)
            x += RING_CONTACT_PITCH
    for edge_x in (middle.left, middle.right):
        y = middle.bottom + RING_CONTACT_PITCH
        while y < middle.top - RING_CONTACT_PITCH / 2:
            draw(cell, "Cont", edge_x - size / 2, y - size / 2, edge_x + size / 2, y + size / 2)
            y += RING_CONTACT_PITCH
    return middle


def pad(layout, name, tied):
    cell = foreign.esd_pad(layout, name, "iovdd")
    diode = cell.dbbox()
    outer = diode.enlarged(RING_MARGIN + RING_WIDTH, RING_MARGIN + RING_WIDTH)
    middle = ring(cell, outer, RING_WIDTH)

    # Join the ring to the cathode's Metal2 with one via on its right side
    if tied:
        y = foreign.ESD_CATHODE_TEXT[1]
        draw(cell, "Metal2", foreign.ESD_CATHODE_TEXT[0], y - 0.5, middle.right, y + 0.5)
        via1(cell, middle.right, y)
    return cell


def pad_places(chip_side, width, height):
    # Give the pads' lower left corners along the four sides, clear of the corners
    places = []
    count = int((chip_side - 2 * INTERIOR) // PAD_PITCH)
    for index in range(count):
        along = INTERIOR + index * PAD_PITCH
        places += [(along, PAD_INSET), (along, chip_side - PAD_INSET - height),
                   (PAD_INSET, along), (chip_side - PAD_INSET - width, along)]
    return places


# Fill

def squares(cell, kit_layer, size, offset, pitch):
    # Draw a grid of filler squares over one tile
    steps = int(TILE // pitch)
    for i in range(steps):
        for j in range(steps):
            x, y = i * pitch + offset, j * pitch + offset
            draw(cell, f"{kit_layer}.filler", x, y, x + size, y + size)


def fill_tile(layout, name, layers, gates=False):
    cell = layout.create_cell(name)
    for kit_layer in layers:
        if kit_layer in TOP_METALS:
            squares(cell, kit_layer, TOP_FILL_SIZE, TOP_FILL_OFFSET, TOP_FILL_PITCH)
        elif kit_layer == "GatPoly":
            squares(cell, kit_layer, POLY_FILL_SIZE, POLY_FILL_OFFSET, FILL_PITCH)
        else:
            squares(cell, kit_layer, FILL_SIZE, FILL_OFFSET, FILL_PITCH)

    # Cross each Activ square with one GatPoly strip, as fill flows that fill both layers together leave them
    if gates:
        steps = int(TILE // FILL_PITCH)
        left = FILL_OFFSET + (FILL_SIZE - GATE_WIDTH) / 2
        for i in range(steps):
            for j in range(steps):
                x, y = i * FILL_PITCH + left, j * FILL_PITCH + FILL_OFFSET
                draw(cell, "GatPoly.filler", x, y - GATE_OVERHANG, x + GATE_WIDTH, y + FILL_SIZE + GATE_OVERHANG)
    return cell


def filler_shapes(cell):
    # Count a tile's filler shapes on each filled layer
    layout = cell.layout()
    found = {}
    for name in FILLED_LAYERS:
        index = layout.find_layer(*layer(f"{name}.filler"))
        if index is not None and cell.shapes(index).size():
            found[name] = cell.shapes(index).size()
    return found


def fill(top, rows, area, keep_out):
    # Cover the area with runs of whole tiles clear of the keep-out, one array a run and tile cell; tile row r
    # takes the tile cells rows[r % len(rows)]. Give the placements of each tile cell, and the tile sites as sites.
    blocked = db.Region([box.enlarged(FILL_CLEAR, FILL_CLEAR).to_itype(0.001) for box in keep_out])
    columns = int(area.width() // TILE)
    row_count = int(area.height() // TILE)
    placed = Counter()
    for row in range(row_count):
        y = area.bottom + row * TILE
        start = None
        for column_index in range(columns + 1):
            x = area.left + column_index * TILE
            free = column_index < columns and not blocked.interacting(
                db.Region(db.DBox(x, y, x + TILE, y + TILE).to_itype(0.001))).count()
            if free and start is None:
                start = column_index
            elif not free and start is not None:
                run = column_index - start
                for tile in rows[row % len(rows)]:
                    top.insert(db.DCellInstArray(tile.cell_index(), db.DTrans(area.left + start * TILE, y),
                                                 db.DVector(TILE, 0), db.DVector(0, TILE), run, 1))
                    placed[tile.name] += run
                placed["sites"] += run
                start = None
    return placed


# Fill gates in an iovdd well

def iovdd_well(layout, well_side):
    cell = layout.create_cell("iovdd_well")
    draw(cell, "NWell", 0.0, 0.0, well_side, well_side)

    # Tie the well along its bottom, a Metal1 rail over a row of ntap1
    x = WELL_TAP_PITCH / 2
    while x + TIE < well_side - WELL_TAP_PITCH / 2:
        tie(cell, "ntap1", x, WELL_RAIL_Y)
        x += WELL_TAP_PITCH
    rail_box = db.DBox(WELL_TAP_PITCH / 2, WELL_RAIL_Y - RAIL / 2, x - WELL_TAP_PITCH + TIE, WELL_RAIL_Y + RAIL / 2)
    draw(cell, "Metal1", rail_box.left, rail_box.bottom, rail_box.right, rail_box.top)

    # Leave the fill inside the well by AFil.d, and clear of the ties
    fill_area = db.DBox(WELL_FILL_INSET, WELL_RAIL_Y + TIE / 2 + WELL_FILL_INSET,
                        well_side - WELL_FILL_INSET, well_side - WELL_FILL_INSET)
    return cell, rail_box, fill_area


# Hv power clamps in isolation boxes

def iso_clamp(layout):
    cell = layout.create_cell(CLAMP)

    # Place the nmos above the vss rail, and the box around it
    rail_y = CLAMP_MARGIN + TIE / 2
    nmos_x = CLAMP_MARGIN + CLAMP_HEAD_ROOM
    nmos = place(cell, "nmosHV", nmos_x, rail_y + CLAMP_ABOVE_RAIL, w=f"{CLAMP_FINGERS * CLAMP_FINGER_WIDTH:g}u",
                 l=f"{CLAMP_LENGTH:g}u", ng=str(CLAMP_FINGERS))
    activ = nmos.bound("Activ")
    inner = db.DBox(0.0, 0.0, activ.right + CLAMP_MARGIN, activ.top + CLAMP_MARGIN)
    place(cell, "isolbox", 0.0, 0.0, l=f"{inner.width() + 2 * ISOLBOX_WELL:g}u",
          w=f"{inner.height() + 2 * ISOLBOX_WELL:g}u", cont_ring="O")

    # Tie the isolated PWell to the vss rail with a row of ptap1
    right = inner.right - CLAMP_MARGIN
    kit_parts.rail(cell, "vss", CLAMP_MARGIN, right, rail_y)
    x = CLAMP_MARGIN
    while x + TIE <= right:
        tie(cell, "ptap1", x, rail_y)
        x += CLAMP_TAP_PITCH

    # Join the gates by a poly bar below the fingers, and take its head down to the rail
    fingers = nmos.boxes("GatPoly")
    bar_top = fingers[0].bottom
    head_x = nmos_x - CLAMP_HEAD
    draw(cell, "GatPoly", head_x, bar_top - GATE_BAR, fingers[-1].right, bar_top)
    poly_contact(cell, head_x, bar_top - GATE_BAR / 2, metal_horizontal=False)
    strap(cell, head_x, rail_y, bar_top - GATE_BAR / 2)

    # Run the sources down to the rail, and the drains by a Metal2 bus to the ring on the right
    terminals = nmos.metal()
    for source in terminals[0::2]:
        column(cell, source, rail_y)
    drain_y = activ.center().y
    for drain in terminals[1::2]:
        via1(cell, drain.center().x, drain_y, metal1_horizontal=False)
    ring_x = inner.right + RING_METAL_OUT
    draw(cell, "Metal2", terminals[1].center().x, drain_y - DRAIN_BUS / 2, ring_x, drain_y + DRAIN_BUS / 2)
    via1(cell, ring_x, drain_y, metal1_horizontal=False)
    label(cell, "Metal1.text", "iovdd", ring_x, drain_y)
    return cell


# Chip

def chip_cell(layout, name, scale):
    if not ROUTED_GDS.is_file():
        raise FileNotFoundError(f"{ROUTED_GDS} is missing; build it with make routed")
    layout.read(str(ROUTED_GDS))
    top = layout.create_cell(name)
    chip_side = side(scale)
    linear = math.sqrt(scale)
    keep_out = []

    # Place the core and label its straps
    core_cell, gates, core_height, straps, wires = core(layout, scale)
    place_cell(top, core_cell, *CORE_ORIGIN)
    core_box = core_cell.dbbox().moved(*CORE_ORIGIN)
    keep_out.append(core_box)
    for text, x in straps[:2]:
        label(top, "Metal2.text", text, CORE_ORIGIN[0] + x, CORE_ORIGIN[1] + core_height / 2)

    # Array the slice rows above the core
    row_cell, shifters = slice_row(layout)
    row_box = row_cell.dbbox()
    slice_origin = db.DPoint(CORE_ORIGIN[0], core_box.top + 2 * INTERIOR / 4)
    columns, rows = max(1, round(SLICE_COLUMNS * linear)), round(SLICE_ROWS * linear)
    column_pitch = row_box.width() + SLICE_COLUMN_GAP
    row_pitch = row_box.height() + SLICE_ROW_GAP
    top.insert(db.DCellInstArray(row_cell.cell_index(), db.DTrans(slice_origin.x, slice_origin.y),
                                 db.DVector(column_pitch, 0), db.DVector(0, row_pitch), columns, rows))
    slices_box = db.DBox(slice_origin.x, slice_origin.y + row_box.bottom,
                         slice_origin.x + columns * column_pitch, slice_origin.y + rows * row_pitch)
    keep_out.append(slices_box)

    # Array the routed block above the slices
    routed = layout.cell(ROUTED)
    routed_origin = db.DPoint(CORE_ORIGIN[0], slices_box.top + INTERIOR / 2)
    column_pitch = routed.dbbox().width() + ROUTED_GAP
    routed_columns = max(1, math.floor(ROUTED_SPAN * linear / column_pitch))
    routed_rows = round(ROUTED_ROWS * linear)
    top.insert(db.DCellInstArray(routed.cell_index(), db.DTrans(routed_origin.x, routed_origin.y),
                                 db.DVector(column_pitch, 0), db.DVector(0, ROUTED_PITCH),
                                 routed_columns, routed_rows))
    routed_box = db.DBox(routed_origin.x, routed_origin.y - 1.0, routed_origin.x + routed_columns * column_pitch,
                         routed_origin.y + routed_rows * ROUTED_PITCH)
    keep_out.append(routed_box)

    # Put the iovdd well of fill gates right of the slices, and label its rail
    well_side = WELL_SIDE * linear
    well_cell, rail_box, well_fill = iovdd_well(layout, well_side)
    well_origin = db.DPoint(slices_box.right + INTERIOR / 2, slices_box.bottom)
    place_cell(top, well_cell, well_origin.x, well_origin.y)
    label(top, "Metal1.text", "iovdd", well_origin.x + rail_box.center().x, well_origin.y + rail_box.center().y)
    well_box = db.DBox(0.0, 0.0, well_side, well_side).moved(well_origin - db.DPoint())
    keep_out.append(well_box)

    # Array the clamps above the well, three to a row and rows in proportion to the chip's area
    clamp = iso_clamp(layout)
    clamp_box = clamp.dbbox()
    clamp_rows = max(1, round(CLAMP_ROWS * scale))
    clamp_origin = db.DPoint(well_box.left - clamp_box.left, well_box.top + INTERIOR / 2 - clamp_box.bottom)
    clamp_pitch = db.DVector(clamp_box.width() + CLAMP_GAP, clamp_box.height() + CLAMP_GAP)
    top.insert(db.DCellInstArray(clamp.cell_index(), db.DTrans(clamp_origin.x, clamp_origin.y),
                                 db.DVector(clamp_pitch.x, 0), db.DVector(0, clamp_pitch.y), CLAMP_COLUMNS, clamp_rows))
    clamps = CLAMP_COLUMNS * clamp_rows
    keep_out.append(db.DBox(clamp_box.left, clamp_box.bottom, clamp_box.left + CLAMP_COLUMNS * clamp_pitch.x,
                            clamp_box.bottom + clamp_rows * clamp_pitch.y).moved(clamp_origin - db.DPoint()))

    # Ring the chip with pads, the first with its guard ring open
    tied, open_pad = pad(layout, "chip_pad", True), pad(layout, "chip_pad_open", False)
    pad_box = tied.dbbox()
    places = pad_places(chip_side, pad_box.width(), pad_box.height())
    for index, (x, y) in enumerate(places):
        child = open_pad if index == 0 else tied
        origin = (x - pad_box.left, y - pad_box.bottom)
        place_cell(top, child, *origin)
        keep_out.append(pad_box.moved(*origin))

    # Put a lone lv inverter on iovdd and vss
    inverter = kit_cell(layout, "sg13g2_inv_1")
    place_cell(top, inverter, *DEFECT_AT)
    for text, kit_label in (("iovdd", "VDD"), ("vss", "VSS")):
        point = kit_text(inverter, kit_label)
        label(top, "Metal1.text", text, DEFECT_AT[0] + point.x, DEFECT_AT[1] + point.y)
    keep_out.append(inverter.dbbox().moved(*DEFECT_AT))

    # Fill the free interior on every layer, with fill gates in the tile rows that GATE_ROWS marks
    full_tile = fill_tile(layout, "fill_tile", ["Activ"] + METAL_FILL)
    poly_tile = fill_tile(layout, "fill_poly", ["GatPoly"])
    gate_tile = fill_tile(layout, "fill_gate", ["Activ"] + METAL_FILL, gates=True)
    interior = db.DBox(INTERIOR, INTERIOR, chip_side - INTERIOR, chip_side - INTERIOR)
    rows_of_tiles = [[gate_tile] if gated else [full_tile, poly_tile] for gated in GATE_ROWS]
    placed = fill(top, rows_of_tiles, interior, keep_out)

    # Fill the iovdd well with fill gates only
    in_well = fill(top, [[gate_tile]], well_fill.moved(well_origin - db.DPoint()), [])
    placed += in_well

    # Put upper-metal fill over the core, the slices and the routed blocks
    upper_tile = fill_tile(layout, "fill_upper", CORE_FILL)
    top_tile = fill_tile(layout, "fill_top", BLOCK_FILL)
    placed += fill(top, [[upper_tile]], core_box, [])
    for box in (slices_box, routed_box):
        placed += fill(top, [[top_tile]], box, [])

    # Count filler shapes on each layer, and fill gates
    shapes = Counter()
    for tile in (full_tile, poly_tile, gate_tile, upper_tile, top_tile):
        for kit_layer, count in filler_shapes(tile).items():
            shapes[kit_layer] += count * placed[tile.name]
    fill_gates = placed[gate_tile.name] * GATES_PER_TILE
    listed = ", ".join(f"{kit_layer} {shapes[kit_layer]}" for kit_layer in FILLED_LAYERS)

    # Count the kit's cells, the level shifters, and every placed cell with the slices' ends, taps and fillers
    routed_cells = [instance.cell.name for instance in routed.each_inst()]
    copies = routed_columns * routed_rows
    row_cells = sum(1 for _ in row_cell.each_inst())
    shifter_count = columns * rows * shifters + copies * sum(routed_cells.count(name) for name in LEVEL_SHIFTERS)
    total = gates + columns * rows * row_cells + copies * len(routed_cells)
    print(f"{name}: {chip_side:g} um side, {gates} kit standard cells with {wires} wires, {shifter_count} level "
          f"shifters, {total} cells in all, {len(places)} pads, {placed['sites']} fill tiles")
    print(f"{name}: {clamps} isolation boxes, each an nmosHV of {CLAMP_FINGERS} fingers ({clamps * CLAMP_FINGERS} "
          f"in all), {fill_gates} fill gates, {in_well[gate_tile.name] * GATES_PER_TILE} of them in the iovdd well")
    print(f"{name}: filler shapes: {listed}")
    return top


def iface_chip(layout):
    return chip_cell(layout, "iface_chip", 1.0)


def iface_chip_quarter(layout):
    return chip_cell(layout, "iface_chip_quarter", 0.25)


# Domains file

def _entry(name):
    slices = [f"{SHIFTER}/{supply}" for supply in ("VSS", "VDDL", "VDDH")]
    routed = [f"{ROUTED}/{supply}" for supply in ("VSS", "VDDL", "VDDH")]
    pads = [f"{pad_name}/{supply}" for pad_name in ("chip_pad", "chip_pad_open") for supply in ("vss", "iovdd")]
    clamps = [f"{CLAMP}/{supply}" for supply in ("vss", "iovdd")]
    pins = [(f"{pad_name}/pad", "input", "iovdd") for pad_name in ("chip_pad", "chip_pad_open")]
    pins += [(f"{SHIFTER}/A", "input", "VDDL"), (f"{SHIFTER}/X", "output", "VDDH")]
    pins += [(f"{SHIFTER}/{port}", direction, domain) for port, direction, domain in writer.well_ports(
        "VNWL", "VNWH", "VSUB")]
    for index in range(ROUTED_INPUTS):
        pins += [(f"{ROUTED}/lsup_1_A[{index}]", "input", "VDDL"), (f"{ROUTED}/lsup_1_X[{index}]", "output", "VDDH")]
    return entry_text(name, "block", ["vss", "vdd", "iovdd"] + slices + routed + pads + clamps, pins, row=False)


DOMAINS = writer.domains_file(SUPPLIES, [_entry("iface_chip"), _entry("iface_chip_quarter")], GENERATOR)


def write_domains(path):
    Path(path).write_text(DOMAINS)
    return Path(path)


if __name__ == "__main__":
    writer.main("Write the chip-sized case and its quarter", [iface_chip, iface_chip_quarter])
    write_domains(Path(sys.argv[1]) / "domains.toml")

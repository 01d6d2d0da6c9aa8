# Domains deck cases

import klayout.db as db

import well_gap
import writer
from iface_audit import build, frame
from iface_audit.decks import domainfile
from iface_audit.kit import layer, rule
from iface_audit.pcells import ntap1, poly_contact, ptap1, via1, via2
from iface_audit.pcells.mos import chain
from iface_audit.pcells.shapes import draw, label

WIDTH = 10 * frame.SITE
STRIP = rule("Cnt_a")
LV_GATE_Y = (frame.LV_NMOS_BAND[1] + frame.LV_PMOS_BAND[0]) / 2


def vline(cell, x, y1, y2, name="Metal1"):
    draw(cell, name, x - STRIP / 2, min(y1, y2), x + STRIP / 2, max(y1, y2))


def strap(cell, x, y1, y2):
    # Join two Metal1 points on one x over Metal2, so that the strap crosses Metal1 freely
    via1(cell, x, y1, metal1_horizontal=False)
    via1(cell, x, y2, metal1_horizontal=False)
    half = rule("Mn_a") / 2
    draw(cell, "Metal2", x - half, min(y1, y2), x + half, max(y1, y2))


def slice_cell(layout, name, width=WIDTH, ports=True, vddh=True):
    # Draw a frame slice: rails, wells, ThickGateOx band, and the well ports unless told not to
    cell = frame.new_cell(layout, name, width)
    if vddh:
        frame.wells(cell, width)
        frame.thick_oxide(cell, width)
        frame.supplies(cell, width)
    else:
        draw(cell, "NWell", 0.0, frame.VDDL_WELL[0], width, frame.VDDL_WELL[1])
        for supply in ("VSS", "VDDL"):
            bottom, top = frame.SUPPLIES[supply]
            draw(cell, "Metal1", 0.0, bottom, width, top)
            frame.pin(cell, supply, "Metal1", 0.0, bottom, width, top)
    if ports:
        if vddh:
            frame.well_ports(cell, width)
        else:
            x, y = width / 2, (frame.VDDL_WELL[0] + frame.HEIGHT) / 2
            frame.pin(cell, "VNWL", "NWell", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            label(cell, "Substrate.text", "VSUB", x, 0.5)
    return cell


def lv_inverter_devices(cell, x=1.0):
    # Draw an lv inverter from A to Y on VDDL, its source to VSS over Metal2
    nmos = chain(cell, "sg13_lv_nmos", x, frame.LV_NMOS_BAND[1], [(0.13, 0.6)], top=True)
    pmos = chain(cell, "sg13_lv_pmos", x, frame.LV_PMOS_BAND[0], [(0.13, 1.0)])
    gate = nmos.gates[0]
    draw(cell, "GatPoly", gate.x - gate.length / 2, nmos.y2, gate.x + gate.length / 2, pmos.y1)
    poly_contact(cell, gate.x, LV_GATE_Y, metal_horizontal=False)
    label(cell, "Metal1.text", "A", gate.x, LV_GATE_Y)
    vline(cell, pmos.columns[0].x, pmos.y2, frame.VDDL_RAIL[0])
    strap(cell, nmos.columns[0].x, (nmos.y1 + nmos.y2) / 2, 0.0)
    vline(cell, nmos.columns[1].x, nmos.y1, pmos.y2)
    label(cell, "Metal1.text", "Y", nmos.columns[1].x, (nmos.y1 + nmos.y2) / 2)
    return nmos, pmos


def lv_inverter(layout, name="case_lv_inverter", ports=True):
    # Draw an lv inverter slice; its file entry sets the domain of A
    cell = slice_cell(layout, name, ports=ports)
    lv_inverter_devices(cell)
    return cell


def lv_input_vddh(layout):
    return lv_inverter(layout, "case_lv_input_vddh")


def well_untied(layout):
    return lv_inverter(layout, "case_well_untied", ports=False)


def core_inverter(layout):
    # Draw an lv inverter slice with no VDDH track or well, for a library where it uses two supplies
    cell = slice_cell(layout, "case_core_inverter", vddh=False)
    lv_inverter_devices(cell)
    return cell


def hv_inverter_devices(cell, pmos_y=frame.HV_PMOS_BAND[0], pmos_source_y=frame.VDDH_TRACK[0], gate_y=None):
    # Draw an hv inverter with its input A as a Metal2 pin on track 2 and its PMOS source run to pmos_source_y
    nmos = chain(cell, "sg13_hv_nmos", 1.4, frame.HV_NMOS_BAND[1], [(0.45, 1.0)], top=True)
    pmos = chain(cell, "sg13_hv_pmos", 1.4, pmos_y, [(0.45, 1.0)])
    gate = nmos.gates[0]
    gate_y = (nmos.y2 + pmos.y1) / 2 if gate_y is None else gate_y
    draw(cell, "GatPoly", gate.x - gate.length / 2, nmos.y2, gate.x + gate.length / 2, pmos.y1)
    pin_x = frame.track_x(2)
    draw(cell, "GatPoly", pin_x, gate_y - 0.1, gate.x, gate_y + 0.1)
    poly_contact(cell, pin_x, gate_y, metal_horizontal=False)
    via1(cell, pin_x, gate_y, metal1_horizontal=False)
    frame.signal_pin(cell, "A", 2, 1.0, 5.0, text_y=gate_y)
    vline(cell, nmos.columns[0].x, nmos.y1, 0.0)
    vline(cell, pmos.columns[0].x, pmos.y2, pmos_source_y)
    vline(cell, nmos.columns[1].x, nmos.y1, pmos.y2)
    label(cell, "Metal1.text", "Y", nmos.columns[1].x, (nmos.y1 + nmos.y2) / 2)
    return nmos, pmos


def hv_inverter(layout, name="case_hv_inverter"):
    cell = slice_cell(layout, name)
    hv_inverter_devices(cell)
    return cell


def hv_slice(layout):
    # Draw an hv inverter slice that ties its own wells and uses no VDDL, though its top rail carries VDDL
    cell = slice_cell(layout, "case_hv_slice", ports=False)
    frame.rail_taps(cell, 0.24, WIDTH - 0.24)
    frame.vddh_tap(cell, 0.24, WIDTH - 0.24)
    hv_inverter_devices(cell)
    return cell


def hv_row(layout, name="case_hv_row"):
    # Draw an hv inverter in the style of a thick-oxide standard cell: VDDH on the top rail over its NWell
    cell = frame.new_cell(layout, name, WIDTH)
    draw(cell, "NWell", 0.0, frame.VDDL_WELL[0], WIDTH, frame.VDDL_WELL[1])
    draw(cell, "ThickGateOx", 0.0, frame.TGO_MARGIN, WIDTH, frame.HEIGHT - frame.TGO_MARGIN)
    for supply, (bottom, top) in (("VSS", frame.VSS_RAIL), ("VDDH", frame.VDDL_RAIL)):
        draw(cell, "Metal1", 0.0, bottom, WIDTH, top)
        frame.pin(cell, supply, "Metal1", 0.0, bottom, WIDTH, top)
    frame.rail_taps(cell, 0.24, WIDTH - 0.24)
    hv_inverter_devices(cell, pmos_y=frame.LV_PMOS_BAND[0], pmos_source_y=frame.HEIGHT, gate_y=4.0)
    return cell


def hv_row_on_vddl_rails(layout):
    return hv_row(layout, "case_hv_row_on_vddl_rails")


def pplus_above_tie(layout):
    # Draw an hv PMOS in the VDDL band with its source on VDDH, which forward-biases it
    cell = slice_cell(layout, "case_pplus_above_tie")
    pmos = chain(cell, "sg13_hv_pmos", 1.4, frame.LV_PMOS_BAND[0], [(0.45, 1.0)])
    margin = rule("TGO_c")
    draw(cell, "ThickGateOx", pmos.x1 - margin, pmos.y1 - margin, pmos.x2 + margin, pmos.y2 + margin)
    strap(cell, pmos.columns[0].x, (pmos.y1 + pmos.y2) / 2, frame.VDDH_TRACK_Y)
    return cell


def hv_pmos_from_vddl(layout):
    # Draw two hv PMOS in the VDDH band, one from VDDH and one from VDDL (design review L3)
    cell = slice_cell(layout, "case_hv_pmos_from_vddl")
    for x, supply in ((0.6, "VDDH"), (2.6, "VDDL")):
        pmos = chain(cell, "sg13_hv_pmos", x, frame.HV_PMOS_BAND[0], [(0.45, 1.0)])
        source = pmos.columns[0].x
        if supply == "VDDH":
            vline(cell, source, pmos.y2, frame.VDDH_TRACK[0])
        else:
            strap(cell, source, (pmos.y1 + pmos.y2) / 2, frame.HEIGHT)
        gate = pmos.gates[0]
        poly_contact(cell, gate.x, pmos.y1 - 0.3)
        vline(cell, gate.x, pmos.y1 - 0.3, 0.0)
    return cell


def empty_band(layout, name, tie):
    # Draw a tie slice whose VDDH band holds no P+ and is tapped to VDDH or to VDDL
    cell = slice_cell(layout, name, ports=False)
    frame.rail_taps(cell, 0.24, WIDTH - 0.24)
    if tie == "VDDH":
        frame.vddh_tap(cell, 0.24, WIDTH - 0.24)
        return cell
    y = frame.VDDH_WELL[0] + 0.6
    ntap1(cell, 0.24, y - 0.15, WIDTH - 0.24, y + 0.15, 0.36)
    strap(cell, WIDTH / 2, y, frame.HEIGHT)
    return cell


def empty_band_right(layout):
    return empty_band(layout, "case_empty_band_right", "VDDH")


def empty_band_on_vddl(layout):
    return empty_band(layout, "case_empty_band_on_vddl", "VDDL")


def vddl_vddh_joined(layout):
    # Join the VDDH track to the VDDL rail on one metal net (design review D3)
    cell = slice_cell(layout, "case_vddl_vddh_joined", ports=False)
    strap(cell, WIDTH / 2, frame.VDDH_TRACK_Y, frame.HEIGHT)
    return cell


def two_grounds(layout):
    # Tap the substrate from two grounds, vss and iovss, each on its own metal (design review D3)
    cell = layout.create_cell("case_two_grounds")
    for index, name in enumerate(("vss", "iovss")):
        x = index * 3.0
        ptap1(cell, x, 0.0, x + 1.2, 0.3, 0.36)
        draw(cell, "Metal1", x, -0.1, x + 1.2, 0.4)
        label(cell, "Metal1.text", name, x + 0.6, 0.15)
    return cell


def rails(layout, name, top, track):
    # Draw a fill slice with chosen labels on the top rail and the VDDH track, None for none
    cell = frame.new_cell(layout, name, WIDTH)
    frame.wells(cell, WIDTH)
    frame.thick_oxide(cell, WIDTH)
    for bottom_top, text in ((frame.VSS_RAIL, "VSS"), (frame.VDDL_RAIL, top), (frame.VDDH_TRACK, track)):
        draw(cell, "Metal1", 0.0, bottom_top[0], WIDTH, bottom_top[1])
        if text:
            label(cell, "Metal1.text", text, WIDTH / 2, sum(bottom_top) / 2)
    return cell


def rail_vddh(layout):
    return rails(layout, "case_rail_vddh", "VDDH", "VDDL")


def rail_unlabelled(layout):
    return rails(layout, "case_rail_unlabelled", None, "VDDH")


def ntap_no_supply(layout):
    # Tap the VDDH well to a track that carries no label
    cell = rails(layout, "case_ntap_no_supply", "VDDL", None)
    frame.rail_taps(cell, 0.24, WIDTH - 0.24)
    frame.vddh_tap(cell, 0.24, WIDTH - 0.24)
    return cell


def gap_under(layout):
    # Tie the bands to their supplies 0.005 um closer than NW.b1
    cell = well_gap.ties_only(layout, rule("NW_b1") - 0.005)
    cell.name = "case_gap_under"
    return cell


def gap_at(layout):
    cell = well_gap.ties_only(layout, rule("NW_b1"))
    cell.name = "case_gap_at"
    return cell


def gap_joined(layout):
    # The bands one micron apart with their PMOS drains joined (design review L4)
    return well_gap.joined(layout)


def slice_pin(cell, name):
    # Give the Metal2 pin box of a slice pin, from its label
    number, datatype = layer("Metal2.pin")
    index = cell.layout().find_layer(number, datatype)
    texts = [shape.text for shape in cell.shapes(cell.layout().find_layer(*layer("Metal2.text"))).each()
             if shape.is_text() and shape.text.string == name]
    for shape in cell.shapes(index).each():
        if texts and shape.bbox().contains(db.Point(texts[0].x, texts[0].y)):
            return shape.bbox()
    raise ValueError(f"{cell.name} has no Metal2 pin {name}")


def outline(cell):
    number, datatype = layer("prBoundary.boundary")
    region = db.Region(cell.begin_shapes_rec(cell.layout().find_layer(number, datatype)))
    return region.bbox()


def block(layout, name, slices):
    # Place a tap and the slices side by side and join their A pins on Metal3 as the block input IN
    top = layout.create_cell(name)
    x = 0.0
    pins = []
    for slice_name in ["iface_tap"] + slices:
        child = layout.cell(slice_name)
        if child is None:
            child = hv_inverter(layout) if slice_name == "case_hv_inverter" else \
                build.generator(slice_name).build(layout)
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Point(round(x * 1000), 0))))
        if slice_name != "iface_tap":
            pins.append((x, slice_pin(child, "A")))
        x += outline(child).width() / 1000

    # Run IN on Metal3 at a height that every A pin covers
    y = max(box.bottom for _, box in pins) / 1000 + 0.3
    xs = []
    for offset, box in pins:
        pin_x = offset + box.center().x / 1000
        via2(top, pin_x, y)
        xs.append(pin_x)
    draw(top, "Metal3", min(xs) - 0.2, y - 0.1, max(xs) + 0.2, y + 0.1)
    label(top, "Metal3.text", "IN", min(xs), y)

    # Label the supplies on the tap's rails and track
    for supply, (bottom, upper) in frame.SUPPLIES.items():
        label(top, "Metal1.text", supply, 0.72, (bottom + upper) / 2)
    return top


def block_clean(layout):
    return block(layout, "case_block_clean", ["iface_lsup_1"])


def block_conflict(layout):
    return block(layout, "case_block_conflict", ["iface_lsup_1", "case_hv_inverter"])


MAKERS = [lv_inverter, lv_input_vddh, well_untied, core_inverter, hv_inverter, hv_slice, hv_row,
          hv_row_on_vddl_rails, pplus_above_tie,
          hv_pmos_from_vddl, empty_band_right, empty_band_on_vddl, vddl_vddh_joined, two_grounds,
          rail_vddh, rail_unlabelled, ntap_no_supply, gap_under, gap_at, gap_joined, block_clean,
          block_conflict]

# Domains files of the cases
GENERATOR = "tests/cases/domain_cases.py"
SLICE_RAILS = ("VSS", "VDDL")
SUPPLIES = {"VSS": ("VSS", 0.0), "VDDL": ("VDDL", 1.32), "VDDH": ("VDDH", 3.60)}
ALL = list(SUPPLIES)
PORTS = writer.well_ports("VNWL", "VNWH", "VSUB")


def entry_text(name, kind, supplies, pins=(), row=None, rails=SLICE_RAILS):
    # Give a slice the frame's rails unless it is not a row cell
    row_cell = row if row is not None else kind != "block"
    return domainfile.entry_text(name, kind, supplies, pins, row, rails if row_cell else None)


def inverter_pins(domain):
    return [("A", "input", domain), ("Y", "output", "VDDL")]


HV_PINS = [("A", "input", "VDDH"), ("Y", "output", "VDDH")]
CORE_INVERTER = entry_text("case_core_inverter", "function", ["VSS", "VDDL"],
                      inverter_pins("VDDL") + writer.well_ports("VNWL", "VSUB"))
DOMAINS = writer.domains_file({**SUPPLIES, "vss": ("VSS", 0.0), "iovss": ("VSS", 0.0)}, [
    entry_text("case_lv_inverter", "function", ALL, inverter_pins("VDDL") + PORTS),
    entry_text("case_lv_input_vddh", "function", ALL, inverter_pins("VDDH") + PORTS),
    entry_text("case_well_untied", "function", ALL, inverter_pins("VDDL")),
    CORE_INVERTER,
    entry_text("case_hv_inverter", "function", ALL, HV_PINS + PORTS),
    entry_text("case_hv_slice", "function", ["VSS", "VDDH"], HV_PINS),
    entry_text("case_hv_row", "function", ["VSS", "VDDH"], HV_PINS, rails=("VSS", "VDDH")),
    entry_text("case_hv_row_on_vddl_rails", "function", ["VSS", "VDDH"], HV_PINS),
    entry_text("case_pplus_above_tie", "function", ALL, PORTS),
    entry_text("case_hv_pmos_from_vddl", "function", ALL, PORTS),
    entry_text("case_empty_band_right", "tie", ALL),
    entry_text("case_empty_band_on_vddl", "tie", ALL),
    entry_text("case_vddl_vddh_joined", "fill", ALL),
    entry_text("case_two_grounds", "tie", ["vss", "iovss"], row=False),
    entry_text("case_rail_vddh", "fill", ALL),
    entry_text("case_rail_unlabelled", "fill", ["VSS", "VDDH"]),
    entry_text("case_ntap_no_supply", "tie", ["VSS", "VDDL"]),
    entry_text("case_gap_under", "tie", ALL),
    entry_text("case_gap_at", "tie", ALL),
    entry_text("well_gap_joined", "function", ALL),
    writer.library_entry("iface_tap"),
    writer.library_entry("iface_lsup_1"),
    entry_text("case_block_clean", "block", ALL, [("IN", "input", None)]),
    entry_text("case_block_conflict", "block", ALL, [("IN", "input", None)]),
], GENERATOR)

# A two-cell library where one cell has no VDDH (design review D5)
LIBRARY_PAIR = writer.domains_file(SUPPLIES, [
    CORE_INVERTER,
    writer.library_entry("iface_lsup_1"),
], GENERATOR)


def write_domains(path, text=DOMAINS):
    path.write_text(text)
    return path


if __name__ == "__main__":
    writer.main("Write the domains deck cases", MAKERS)

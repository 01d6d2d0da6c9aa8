# Kit PCell cases

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# Find the project's package when run as a script, as pytest's conftest does for tests
if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import writer  # noqa: E402
from iface_audit import frame  # noqa: E402
from iface_audit.decks.domainfile import entry_text  # noqa: E402
from iface_audit.kit import kit_root, layer  # noqa: E402
from iface_audit.pcells import poly_contact, via1  # noqa: E402
from iface_audit.pcells.shapes import draw  # noqa: E402

LIBRARY = "SG13_dev"

# Domains of every case, written beside the layouts
KIT_SUPPLIES = {"vss": ("VSS", 0.0), "vdd": ("VDDL", 1.32), "iovdd": ("VDDH", 3.60)}


def _resistor_entry(name, supply):
    return entry_text(name, "function", ["vss", supply], [("out", "output", supply)], row=False)


DOMAINS = writer.domains_file(KIT_SUPPLIES, [
    entry_text("small_shifter", "function", ["vss", "vdd", "iovdd"],
                      [("in", "input", "vdd"), ("out", "output", "iovdd")], row=False),
    entry_text("diode_reverse", "function", ["vss", "iovdd"], row=False),
    entry_text("diode_forward", "function", ["vss", "vdd", "iovdd"], [("pad", "input", "iovdd")], row=False),
    _resistor_entry("resistor_path", "iovdd"),
    _resistor_entry("rsil_path", "iovdd"),
    _resistor_entry("rhigh_path", "iovdd"),
    _resistor_entry("resistor_path_low", "vdd"),
], "tests/cases/kit_parts.py")

# Rails, straps and tracks; rails overhang what they feed by one margin
RAIL = frame.RAIL_WIDTH
STRAP = 0.20
POLY_STRAP = 0.16
TRACK = 0.20
PIN = 0.40
MARGIN = 0.30

# Kit tie size, centred on its rail
TIE = 0.78

# Gate heads sit this far beyond the poly end, so that their Metal1 clears the Activ columns by M1.b
HEAD_BEYOND = 0.22


def write_domains(path):
    # Write the domains file of every case
    Path(path).write_text(DOMAINS)
    return Path(path)


def _load_library():
    # Register the kit's PCell library once per process
    if db.Library.library_by_name(LIBRARY) is not None:
        return
    base = kit_root() / "libs.tech" / "klayout" / "python"
    sys.path[:0] = [str(base), str(base / "pycell4klayout-api" / "source" / "python")]
    import pya  # noqa: F401  the kit's PCells import it
    import sg13g2_pycell_lib  # noqa: F401


@dataclass
class Part:
    # A kit PCell placed in a case's top cell
    child: db.Cell
    trans: db.Trans

    def boxes(self, name):
        # Give the merged shapes of one kit layer in top-cell um, left to right
        layout = self.child.layout()
        index = layout.find_layer(*layer(name))
        if index is None:
            return []
        region = db.Region(self.child.begin_shapes_rec(index)).merged().transformed(self.trans)
        found = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]
        return sorted(found, key=lambda box: (box.left, box.bottom))

    def metal(self):
        return self.boxes("Metal1")

    def gate(self):
        gates = self.boxes("GatPoly")
        if len(gates) != 1:
            raise ValueError(f"{self.child.name} has {len(gates)} poly shapes, not one gate")
        return gates[0]

    def bound(self, name):
        # Give the box around all shapes of one kit layer
        boxes = self.boxes(name)
        return db.DBox(min(box.left for box in boxes), min(box.bottom for box in boxes),
                       max(box.right for box in boxes), max(box.top for box in boxes))


def place(cell, name, x, y, **params):
    # Insert a kit PCell with its origin at (x, y) um
    _load_library()
    layout = cell.layout()
    child = layout.create_cell(name, LIBRARY, params)
    if child is None:
        raise ValueError(f"library {LIBRARY} gives no PCell {name}")
    trans = db.Trans(db.DPoint(x, y).to_itype(layout.dbu))
    cell.insert(db.CellInstArray(child.cell_index(), trans))
    return Part(child, trans)


def cover(cell, name, parts):
    # Draw one box of a kit layer over that layer of several parts
    boxes = [part.bound(name) for part in parts]
    draw(cell, name, min(box.left for box in boxes), min(box.bottom for box in boxes),
         max(box.right for box in boxes), max(box.top for box in boxes))


def column(cell, box, y):
    # Extend a terminal's Metal1 in y up or down to y
    draw(cell, "Metal1", box.left, min(box.bottom, y), box.right, max(box.top, y))


def strap(cell, x, y1, y2):
    # Draw a vertical Metal1 strap centred on x
    draw(cell, "Metal1", x - STRAP / 2, min(y1, y2), x + STRAP / 2, max(y1, y2))


def gate_contact(cell, part, y, via=True):
    # Run the gate poly to a contact head centred at y, with a Via1 on it unless told not to
    gate = part.gate()
    x = gate.center().x
    draw(cell, "GatPoly", gate.left, min(gate.bottom, y), gate.right, max(gate.top, y))
    poly_contact(cell, x, y, metal_horizontal=False)
    if via:
        via1(cell, x, y, metal1_horizontal=False)
    return x


def track(cell, x1, x2, y):
    # Draw a horizontal Metal2 track
    draw(cell, "Metal2", min(x1, x2), y - TRACK / 2, max(x1, x2), y + TRACK / 2)


def rail(cell, name, x1, x2, y):
    # Draw a Metal1 supply rail with its pin and label
    draw(cell, "Metal1", x1, y - RAIL / 2, x2, y + RAIL / 2)
    frame.pin(cell, name, "Metal1", x1, y - RAIL / 2, x2, y + RAIL / 2)


def signal_pin(cell, name, x, y):
    # End a Metal2 track in a pin with its label
    box = (x - PIN / 2, y - TRACK / 2, x + PIN / 2, y + TRACK / 2)
    draw(cell, "Metal2", *box)
    frame.pin(cell, name, "Metal2", *box)


def tie(cell, name, x, rail_y):
    # Centre a kit tie on a rail, so that its Metal1 overlaps the rail
    return place(cell, name, x, rail_y - TIE / 2, w=f"{TIE:g}u", l=f"{TIE:g}u")


def drain_wire(cell, lower, upper):
    # Join the right Metal1 column of a lower device to that of an upper device
    low, high = lower.metal()[-1], upper.metal()[-1]
    draw(cell, "Metal1", min(low.left, high.left), low.top, max(low.right, high.right), high.bottom)
    return (low.center().x + high.center().x) / 2


# Small up-shifter: an lv inverter on vdd drives a DCVSL pair on iovdd

SHIFTER_NMOS_Y = 1.20
SHIFTER_PMOS_Y = 5.00
SHIFTER_TOP_Y = 7.00

# Device columns; the first hv column keeps NW.b1 between the vdd and iovdd wells
SHIFTER_LV_X = 0.0
SHIFTER_HV_X = (3.80, 6.20)

# Ties: substrate on vss either side of the hv columns, the iovdd well tie between them
SHIFTER_PTAP_X = (1.80, 7.95)
SHIFTER_NTAP_HV_X = 5.20

# Metal2 tracks between the rows, in, inb, then the cross-coupled pair
IN_Y, INB_Y, CROSS_Y = 2.60, 3.20, (3.80, 4.40)

# Pins, and the poly head of the lv gates left of their sources
IN_PIN_X = -1.20
OUT_PIN_X = 8.40
LV_HEAD_X = -0.45


def small_shifter(layout):
    cell = layout.create_cell("small_shifter")

    # Place the lv inverter and the DCVSL columns
    lv_n = place(cell, "nmos", SHIFTER_LV_X, SHIFTER_NMOS_Y, w="0.5u", l="0.13u")
    lv_p = place(cell, "pmos", SHIFTER_LV_X, SHIFTER_PMOS_Y, w="1.0u", l="0.13u")
    hv_n = [place(cell, "nmosHV", x, SHIFTER_NMOS_Y, w="1.0u", l="0.45u") for x in SHIFTER_HV_X]
    hv_p = [place(cell, "pmosHV", x, SHIFTER_PMOS_Y, w="0.5u", l="0.4u") for x in SHIFTER_HV_X]
    cover(cell, "ThickGateOx", hv_n + hv_p)

    # Tie the substrate and both wells on their rails
    ptaps = [tie(cell, "ptap1", x, 0.0) for x in SHIFTER_PTAP_X]
    lv_tap = tie(cell, "ntap1", SHIFTER_LV_X, SHIFTER_TOP_Y)
    hv_tap = tie(cell, "ntap1", SHIFTER_NTAP_HV_X, SHIFTER_TOP_Y)
    cover(cell, "NWell", [lv_p, lv_tap])
    cover(cell, "NWell", hv_p + [hv_tap])

    # Draw the rails and run each source to its rail
    hv_right = max(part.bound("Activ").right for part in hv_n + hv_p)
    rail(cell, "vss", IN_PIN_X, ptaps[-1].bound("Metal1").right + MARGIN, 0.0)
    rail(cell, "vdd", LV_HEAD_X - MARGIN, lv_p.bound("Metal1").right + MARGIN, SHIFTER_TOP_Y)
    rail(cell, "iovdd", SHIFTER_HV_X[0] - MARGIN, hv_right + MARGIN, SHIFTER_TOP_Y)
    for part in [lv_n] + hv_n:
        column(cell, part.metal()[0], 0.0)
    for part in [lv_p] + hv_p:
        column(cell, part.metal()[0], SHIFTER_TOP_Y)

    # Join the lv gates and bring them out left of the sources, clear of the drain wire
    gate = lv_n.gate()
    draw(cell, "GatPoly", gate.left, gate.top, gate.right, lv_p.gate().bottom)
    draw(cell, "GatPoly", LV_HEAD_X, IN_Y - POLY_STRAP / 2, gate.right, IN_Y + POLY_STRAP / 2)
    poly_contact(cell, LV_HEAD_X, IN_Y)
    via1(cell, LV_HEAD_X, IN_Y)

    # Join the drains of each column
    inb_x = drain_wire(cell, lv_n, lv_p)
    x_node, y_node = (drain_wire(cell, lower, upper) for lower, upper in zip(hv_n, hv_p))

    # Drive the pull-downs with in and inb
    in_gate = gate_contact(cell, hv_n[0], IN_Y)
    inb_gate = gate_contact(cell, hv_n[1], INB_Y)
    track(cell, IN_PIN_X, in_gate, IN_Y)
    signal_pin(cell, "in", IN_PIN_X, IN_Y)
    via1(cell, inb_x, INB_Y, metal1_horizontal=False)
    track(cell, inb_x, inb_gate, INB_Y)

    # Cross-couple the pull-ups and take out from the second drain
    first_gate = gate_contact(cell, hv_p[0], CROSS_Y[0])
    second_gate = gate_contact(cell, hv_p[1], CROSS_Y[1])
    via1(cell, y_node, CROSS_Y[0], metal1_horizontal=False)
    via1(cell, x_node, CROSS_Y[1], metal1_horizontal=False)
    track(cell, first_gate, OUT_PIN_X, CROSS_Y[0])
    track(cell, x_node, second_gate, CROSS_Y[1])
    signal_pin(cell, "out", OUT_PIN_X, CROSS_Y[0])
    return cell


# Pad diodes: a dpantenna beside a grounded-gate hv clamp from iovdd to vss

DIODE_DEVICE_Y = 1.20
DIODE_TOP_Y = 3.00
DIODE_PTAP_X = 0.30
CLAMP_X = 1.60
DIODE_X = 4.00
DIODE_RIGHT = 6.00


def _diode_cell(layout, name, well_supply, anode):
    cell = layout.create_cell(name)

    # Place the clamp, the diode, and the ties of substrate and well
    clamp = place(cell, "nmosHV", CLAMP_X, DIODE_DEVICE_Y, w="1.0u", l="0.45u")
    diode = place(cell, "dpantenna", DIODE_X, DIODE_DEVICE_Y)
    tie(cell, "ptap1", DIODE_PTAP_X, 0.0)
    well_tap = tie(cell, "ntap1", DIODE_X, DIODE_TOP_Y)
    cover(cell, "NWell", [diode, well_tap])

    # Run the clamp's source and gate to vss and its drain to iovdd
    rail(cell, "vss", 0.0, DIODE_RIGHT, 0.0)
    column(cell, clamp.metal()[0], 0.0)
    gate_y = clamp.gate().bottom - HEAD_BEYOND
    strap(cell, gate_contact(cell, clamp, gate_y, via=False), 0.0, gate_y)
    column(cell, clamp.metal()[-1], DIODE_TOP_Y)

    # Give the well its own rail unless it shares iovdd with the clamp
    clamp_right = clamp.bound("Metal1").right + MARGIN
    tap_right = well_tap.bound("Metal1").right + MARGIN
    if well_supply == "iovdd":
        rail(cell, "iovdd", CLAMP_X - MARGIN, tap_right, DIODE_TOP_Y)
    else:
        rail(cell, "iovdd", CLAMP_X - MARGIN, clamp_right, DIODE_TOP_Y)
        rail(cell, well_supply, DIODE_X - MARGIN, tap_right, DIODE_TOP_Y)

    # Take the anode to vss, or out to a pad pin on Metal2
    anode_box = diode.bound("Metal1")
    centre = anode_box.center()
    if anode == "vss":
        strap(cell, centre.x, 0.0, anode_box.bottom)
    else:
        via1(cell, centre.x, centre.y)
        track(cell, centre.x, DIODE_RIGHT, centre.y)
        signal_pin(cell, anode, DIODE_RIGHT - PIN / 2, centre.y)
    return cell


def diode_reverse(layout):
    return _diode_cell(layout, "diode_reverse", "iovdd", "vss")


def diode_forward(layout):
    return _diode_cell(layout, "diode_forward", "vdd", "pad")


# Resistor to an lv gate: a kit resistor from a supply pulls up the gate of an lv nmos

RESISTOR_NMOS_X = 1.60
RESISTOR_NMOS_Y = 1.20
RESISTOR_PTAP_X = 0.30
RESISTOR_Y = 3.10
RESISTOR_WIDTH = 0.50
RESISTOR_TOP_Y = 4.00
RESISTOR_RIGHT = 4.00


def _resistor_cell(layout, name, supply, model="rppd"):
    cell = layout.create_cell(name)

    # Place the lv nmos and its substrate tie
    nmos = place(cell, "nmos", RESISTOR_NMOS_X, RESISTOR_NMOS_Y, w="0.5u", l="0.13u")
    tie(cell, "ptap1", RESISTOR_PTAP_X, 0.0)
    rail(cell, "vss", 0.0, RESISTOR_RIGHT, 0.0)
    column(cell, nmos.metal()[0], 0.0)

    # Bring the gate up to a head above the channel
    head_y = nmos.gate().top + HEAD_BEYOND
    gate_x = gate_contact(cell, nmos, head_y, via=False)

    # Centre the resistor over the gate; its lower end meets the head and its upper end the rail
    resistor = place(cell, model, gate_x - RESISTOR_WIDTH / 2, RESISTOR_Y,
                     w=f"{RESISTOR_WIDTH:g}u", l=f"{RESISTOR_WIDTH:g}u")
    lower, upper = sorted(resistor.metal(), key=lambda box: box.bottom)
    strap(cell, gate_x, head_y, lower.center().y)
    rail(cell, supply, RESISTOR_NMOS_X - MARGIN, upper.right + MARGIN, RESISTOR_TOP_Y)
    if upper.top < RESISTOR_TOP_Y - RAIL / 2:
        raise ValueError(f"{name}: the resistor's upper end stops below the {supply} rail")

    # Take the drain out to a Metal2 pin
    drain = nmos.metal()[-1].center()
    via1(cell, drain.x, drain.y, metal1_horizontal=False)
    track(cell, drain.x, RESISTOR_RIGHT, drain.y)
    signal_pin(cell, "out", RESISTOR_RIGHT - PIN / 2, drain.y)
    return cell


def resistor_path(layout):
    return _resistor_cell(layout, "resistor_path", "iovdd")


def rsil_path(layout):
    return _resistor_cell(layout, "rsil_path", "iovdd", "rsil")


def rhigh_path(layout):
    return _resistor_cell(layout, "rhigh_path", "iovdd", "rhigh")


def resistor_path_low(layout):
    return _resistor_cell(layout, "resistor_path_low", "vdd")


MAKERS = [small_shifter, diode_reverse, diode_forward, resistor_path, rsil_path, rhigh_path, resistor_path_low]


if __name__ == "__main__":
    writer.main("Write the kit PCell cases and their domains file", MAKERS)
    print(f"wrote {write_domains(Path(sys.argv[1]) / 'kit_parts.toml')}")

# Bus block assembler

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from . import frame, gds, lef
from .cells import Cell, CellError, from_schematic
from .decks.domainfile import entry_text, read
from .kit import layer, rule, um
from .library import CELLS, DOMAINS_FILE, SUPPLY_USE
from .pcells.shapes import draw, label, region
from .pcells.vias import via1
from .pcells.wires import hline, metal2

ROOT = Path(__file__).resolve().parent.parent
DESCRIPTION = ROOT / "cells" / "iface_bus8" / "iface_bus8.toml"
KEYS = {"bits", "slices", "rows", "tap_pitch", "isolation"}
ISOLATION_KEYS = {"cell", "bits", "enable"}
SUPPLIES = ("VDDL", "VDDH", "VSS")

# Keep the round-off of um sums from moving a slice by a site
TOLERANCE = 1e-6

# The isolation row's wires run in the lv bands, which a slice of hv devices leaves empty
ENABLE_Y = sum(frame.LV_NMOS_BAND) / 2
JOG_Y = sum(frame.LV_PMOS_BAND) / 2

# The left end slice carries the enable riser, the right one the VSS and VDDL stripes of the routed block
ENABLE_TRACK = 2
STRIPE_TRACKS = {"VSS": 1, "VDDL": 3}
STRIPE_WIDTH = 0.44

# Read each slice's schematic and characterisation entry once, as every view asks for them again
_described = lru_cache(maxsize=None)(from_schematic)

# Wires keep the wide-metal space from slice metal of other nets
SPACE = {"Metal1": rule("M1_e"), "Metal2": rule("Mn_e")}


class AssemblyError(Exception):
    pass


@dataclass(frozen=True)
class Isolation:
    # The isolation cell's data and enable pins, and the block port on its enable
    cell: str
    bits: tuple
    data: str
    enable_pin: str
    enable: str


@dataclass(frozen=True)
class Bus:
    name: str
    source: Path
    slices: tuple
    rows: int
    tap_pitch: float
    isolation: Isolation = None

    @property
    def bits(self):
        return len(self.slices)

    @property
    def stages(self):
        # Rows of one band: the bit slices, and the isolation slices above them
        return 2 if self.isolation else 1

    @property
    def bands(self):
        return self.rows // self.stages

    def isolated(self, bit):
        return self.isolation is not None and bit in self.isolation.bits


@dataclass(frozen=True)
class Slot:
    cell: str
    x: float
    row: int
    role: str
    bit: int = None
    flipped: bool = False


@dataclass(frozen=True)
class Plan:
    bus: Bus
    slots: tuple
    width: float
    height: float
    ties: tuple


# Description

def _slice(name, where):
    # Describe a function slice from its schematic
    info = CELLS.get(name) if isinstance(name, str) else None
    if info is None or info.kind != "function":
        raise AssemblyError(f"{where}: unknown slice {name!r}: no function slice of that name in {DOMAINS_FILE.name}")
    try:
        return _described(name)
    except CellError as error:
        raise AssemblyError(f"{where}: {error}") from None


def _isolation(entry, slices, where):
    unknown = set(entry) - ISOLATION_KEYS
    if unknown:
        raise AssemblyError(f"{where}: unknown key {', '.join(sorted(unknown))}")
    if "cell" not in entry or "bits" not in entry:
        raise AssemblyError(f"{where} needs a cell and its bits")
    chosen = entry["bits"]
    if not isinstance(chosen, list) or not chosen or len(set(chosen)) != len(chosen) \
            or not all(isinstance(bit, int) and 0 <= bit < len(slices) for bit in chosen):
        raise AssemblyError(f"{where}: bits must be distinct bits from 0 to {len(slices) - 1}, not {chosen!r}")
    if not isinstance(entry.get("enable"), str) or not entry["enable"]:
        raise AssemblyError(f"{where}: isolation of bits {', '.join(map(str, sorted(chosen)))} has no enable")

    # Check the isolation cell's roles against the slices it holds
    cell = _slice(entry["cell"], where)
    if not cell.isolation:
        raise AssemblyError(f"{where}: {entry['cell']} is no isolation cell")
    data, enable_pin = cell.isolation["data"], cell.isolation["enable"]
    for bit in sorted(chosen):
        source = _slice(slices[bit], where)
        output, domain = next(iter(source.outputs.items()))
        if domain != cell.inputs[data]:
            raise AssemblyError(f"{where}: bit {bit} of {slices[bit]} drives {output} on {domain}, but "
                                f"{entry['cell']} takes {data} on {cell.inputs[data]}")
    return Isolation(entry["cell"], tuple(sorted(chosen)), data, enable_pin, entry["enable"])


def description(path=DESCRIPTION):
    # Read and check a bus description; the block takes the file's name
    path = Path(path)
    if not path.is_file():
        raise AssemblyError(f"no bus description at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise AssemblyError(f"{path} is not TOML: {error}") from None
    unknown = set(data) - KEYS
    if unknown:
        raise AssemblyError(f"{path}: unknown key {', '.join(sorted(unknown))}")
    missing = sorted(KEYS - {"isolation"} - set(data))
    if missing:
        raise AssemblyError(f"{path} gives no {', '.join(missing)}")

    # Bits and their slices
    bits, slices = data["bits"], data["slices"]
    if not isinstance(bits, int) or isinstance(bits, bool) or bits < 1:
        raise AssemblyError(f"{path}: bits must be a whole number of at least 1, not {bits!r}")
    if not isinstance(slices, list) or len(slices) != bits:
        raise AssemblyError(f"{path}: slices must list one slice for each of the {bits} bits")
    for bit, name in enumerate(slices):
        cell = _slice(name, f"{path} bit {bit}")
        if len(cell.inputs) != 1 or len(cell.outputs) != 1:
            raise AssemblyError(f"{path} bit {bit}: {name} has inputs {', '.join(cell.inputs)} and outputs "
                                f"{', '.join(cell.outputs)}; a bit slice has one of each")

    # Rows and taps
    rows, pitch = data["rows"], data["tap_pitch"]
    if not isinstance(rows, int) or isinstance(rows, bool) or rows < 1:
        raise AssemblyError(f"{path}: rows must be a whole number of at least 1, not {rows!r}")
    if not isinstance(pitch, (int, float)) or isinstance(pitch, bool) or pitch <= 0:
        raise AssemblyError(f"{path}: tap_pitch must be a length in um above 0, not {pitch!r}")
    isolation = _isolation(data["isolation"], slices, f"{path} [isolation]") if "isolation" in data else None

    bus = Bus(path.stem, path, tuple(slices), rows, float(pitch), isolation)
    inputs, outputs = ports(bus)
    names = inputs + outputs + list(SUPPLIES)
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise AssemblyError(f"{path}: port names {', '.join(repeated)} are used twice")
    if rows < bus.stages:
        raise AssemblyError(f"{path}: too few rows: a band of bits with isolation takes {bus.stages} rows, "
                            f"and the description gives {rows}")
    if rows % bus.stages:
        raise AssemblyError(f"{path}: {rows} rows are no whole number of bands of {bus.stages} rows")
    if bits % bus.bands:
        raise AssemblyError(f"{path}: {bits} bits do not split evenly over {bus.bands} bands")
    return bus


# Rows

def tie_centres(count, slots, width, end, tap):
    # Give the centres of a row's ties, ends included, with a tap before each bit position in slots
    centres, x = [end / 2], end
    for position in range(count + 1):
        if position in slots:
            centres.append(x + tap / 2)
            x += tap
        if position < count:
            x += width
    centres.append(x + end / 2)
    return centres


def _fits(count, slots, pitch, width, end, tap):
    centres = tie_centres(count, slots, width, end, tap)
    return all(b - a <= pitch + TOLERANCE for a, b in zip(centres, centres[1:]))


def tap_slots(count, pitch, width, end, tap):
    # Give the bit positions before which a tap goes: the fewest taps, spread evenly where the pitch allows
    slots, x, last = [], end, end / 2
    for position in range(count):
        if x + width + tap / 2 - last > pitch + TOLERANCE:
            slots.append(position)
            last, x = x + tap / 2, x + tap
            if x + width + tap / 2 - last > pitch + TOLERANCE:
                raise AssemblyError(f"a tap pitch of {pitch:g} um holds no {width:g} um bit between two ties")
        x += width
    if x + end / 2 - last > pitch + TOLERANCE:
        slots.append(count)

    # Try the same count at even spacing
    spread = [round((k + 1) * count / (len(slots) + 1)) for k in range(len(slots))]
    if len(set(spread)) == len(spread) and _fits(count, spread, pitch, width, end, tap):
        return spread
    return slots


def _fills(gap, fills):
    # Cover a gap with the widest fill slices first
    chosen = []
    for name, width in fills:
        while gap > width - TOLERANCE:
            chosen.append((name, width))
            gap -= width
    if gap > TOLERANCE:
        raise AssemblyError(f"no fill slice covers the last {gap:g} um of a gap")
    return chosen


def _kind(kind):
    return sorted(name for name, info in CELLS.items() if info.kind == kind)


def plan(bus, widths):
    # Lay out every row: bits on one pitch between end slices, taps in the same columns of a band, fill in gaps
    end, tap = _kind("end")[0], _kind("tap")[0]
    fills = sorted(((name, widths[name]) for name in _kind("fill")), key=lambda item: -item[1])
    bit_slices = list(dict.fromkeys(bus.slices + ((bus.isolation.cell,) if bus.isolation else ())))
    pitch = widths[bit_slices[0]]
    for name in bit_slices[1:]:
        if abs(widths[name] - pitch) > TOLERANCE:
            raise AssemblyError(f"bit pitch: {bit_slices[0]} is {pitch:g} um wide and {name} {widths[name]:g} um; "
                                "every slice of a bit must be one bit pitch wide")

    per_band = bus.bits // bus.bands
    slots_before = tap_slots(per_band, bus.tap_pitch, pitch, widths[end], widths[tap])
    ties = tie_centres(per_band, slots_before, pitch, widths[end], widths[tap])
    placed = []
    for row in range(bus.rows):
        band, stage = divmod(row, bus.stages)
        x = 0.0
        placed.append(Slot(end, x, row, "end"))
        x += widths[end]
        for position in range(per_band + 1):
            if position in slots_before:
                placed.append(Slot(tap, x, row, "tap"))
                x += widths[tap]
            if position == per_band:
                break
            bit = band * per_band + position
            if stage == 0:
                placed.append(Slot(bus.slices[bit], x, row, "bit", bit))
            elif bus.isolated(bit):
                placed.append(Slot(bus.isolation.cell, x, row, "isolation", bit))
            else:
                offset = x
                for name, width in _fills(pitch, fills):
                    placed.append(Slot(name, offset, row, "fill", bit))
                    offset += width
            x += pitch
        placed.append(Slot(end, x, row, "end", flipped=True))
        x += widths[end]
    return Plan(bus, tuple(placed), x, bus.rows * frame.HEIGHT, tuple(ties))


# Layout

def _width(layout, cell):
    boundary = region(layout, cell, "prBoundary.boundary").bbox()
    if boundary.empty():
        raise AssemblyError(f"{cell.name} has no prBoundary")
    return boundary.width() * layout.dbu


def read_slices(gds_dir, names):
    # Read each slice's GDS into one layout and give their widths
    layout = frame.new_layout()
    for name in sorted(names):
        path = Path(gds_dir) / f"{name}.gds"
        if not path.is_file():
            raise AssemblyError(f"no layout of {name} at {path}; build the slices first")
        layout.read(str(path))
        if layout.cell(name) is None:
            raise AssemblyError(f"{path} has no cell {name}")
    return layout, {name: _width(layout, layout.cell(name)) for name in names}


def placement(slot, width):
    # Mirror odd rows about their own axis, so that neighbouring rows share a rail
    x, y = um(slot.x), um(slot.row * frame.HEIGHT)
    if slot.row % 2 == 0:
        return db.Trans(db.Trans.M90, x + um(width), y) if slot.flipped else db.Trans(x, y)
    top = um((slot.row + 1) * frame.HEIGHT)
    return db.Trans(db.Trans.R180, x + um(width), top) if slot.flipped else db.Trans(db.Trans.M0, x, top)


def _pins(layout, cell, metal):
    # Give each label of a slice on one metal the merged polygon under it
    shapes = region(layout, cell, metal)
    index = layout.find_layer(*layer(f"{metal}.text"))
    found = {}
    for shape in cell.shapes(index).each() if index is not None else ():
        if shape.is_text():
            point = db.Point(shape.text.x, shape.text.y)
            pieces = [polygon for polygon in shapes.each() if polygon.inside(point)]
            if not pieces:
                raise AssemblyError(f"{cell.name} labels {shape.text.string} off its {metal}")
            found.setdefault(shape.text.string, []).append(pieces[0])
    return found


class Block:
    # The block's layout as it is drawn, with the slice metal that new wires must keep clear of

    def __init__(self, plan, layout, widths):
        self.plan = plan
        self.layout = layout
        self.top = layout.create_cell(plan.bus.name)
        draw(self.top, "prBoundary.boundary", 0, 0, plan.width, plan.height)
        self.trans = {}
        for slot in plan.slots:
            trans = placement(slot, widths[slot.cell])
            self.top.insert(db.CellInstArray(layout.cell(slot.cell).cell_index(), trans))
            self.trans[(slot.row, slot.x)] = trans
        self.metal = {metal: region(layout, self.top, metal) for metal in SPACE}
        self.labelled = {}
        self.wires = 0

    def pins(self, slot, name, metal="Metal2"):
        # Give the polygons of a slice pin on one metal in block coordinates
        if (slot.cell, metal) not in self.labelled:
            self.labelled[(slot.cell, metal)] = _pins(self.layout, self.layout.cell(slot.cell), metal)
        found = self.labelled[(slot.cell, metal)].get(name, [])
        return [polygon.transformed(self.trans[(slot.row, slot.x)]) for polygon in found]

    def pin(self, slot, name):
        # Give a slice's one Metal2 pin of that name
        found = self.pins(slot, name)
        if len(found) != 1:
            raise AssemblyError(f"{slot.cell} has {len(found)} Metal2 pins {name}, where the block needs one")
        return found[0]

    def local_y(self, slot, y):
        # Give a y of the slice's own frame in block um
        return (self.trans[(slot.row, slot.x)] * db.Point(0, um(y))).y * self.layout.dbu

    def wire(self, name, drawing, touches=()):
        # Draw a wire apart, check it against the slice metal, then move it into the top cell
        scratch = self.layout.create_cell(f"{self.top.name}__wire{self.wires}")
        self.wires += 1
        drawing(scratch)
        allowed = db.Region()
        for polygon in touches:
            allowed.insert(polygon)
        for metal, space in SPACE.items():
            shapes = region(self.layout, scratch, metal)
            if shapes.is_empty():
                continue
            near = self.metal[metal].interacting(shapes.sized(um(space)))
            clash = near - near.interacting(allowed)
            if not clash.is_empty():
                at = clash.bbox().center()
                raise AssemblyError(f"{name}: its {metal} comes within {space:g} um of slice metal at "
                                    f"({at.x * self.layout.dbu:g}, {at.y * self.layout.dbu:g}) um")
        self.top.copy_shapes(scratch)
        self.layout.delete_cell(scratch.cell_index())


def _edge_towards(polygon, y, dbu):
    box = polygon.bbox()
    return box.top * dbu if y > box.top * dbu else box.bottom * dbu


def _centre_x(polygon, dbu):
    return polygon.bbox().center().x * dbu


def _jumper(block, bit, source, held, output, data):
    # Join a bit's output to its isolation slice on Metal2, with a Metal1 jog where their tracks differ
    dbu = block.layout.dbu
    start, end = block.pin(source, output), block.pin(held, data)
    jog = block.local_y(held, JOG_Y)
    x1, x2 = _centre_x(start, dbu), _centre_x(end, dbu)
    y1, y2 = _edge_towards(start, jog, dbu), _edge_towards(end, jog, dbu)

    def drawing(cell):
        if abs(x1 - x2) < TOLERANCE:
            metal2(cell, x1, y1, y2)
            return
        metal2(cell, x1, y1, jog)
        via1(cell, x1, jog)
        hline(cell, x1, x2, jog)
        via1(cell, x2, jog)
        metal2(cell, x2, jog, y2)
    block.wire(f"the jumper of bit {bit}", drawing, touches=(start, end))


def _enable(block, held, enable):
    # Join every isolation slice's enable to one Metal1 line a band, and the lines to a riser in the left end slice
    dbu = block.layout.dbu
    riser = frame.track_x(ENABLE_TRACK)
    lines = {}
    for slot in held:
        y = block.local_y(slot, ENABLE_Y)
        pin = block.pin(slot, enable)
        x = _centre_x(pin, dbu)
        lines.setdefault(y, []).append(x)
        top = _edge_towards(pin, y, dbu)

        def stub(cell, x=x, y=y, top=top):
            metal2(cell, x, top, y)
            via1(cell, x, y)
        block.wire(f"the {enable} stub of bit {slot.bit}", stub, touches=(pin,))

    # Keep the riser long enough for Metal2's least area where it meets one line
    reach = rule("Mn_d") / rule("Mn_a") / 2
    low, high = min(lines) - reach, max(lines) + reach

    def spine(cell):
        for y, xs in lines.items():
            hline(cell, riser, max(xs), y)
            via1(cell, riser, y)
        metal2(cell, riser, low, high)
    block.wire(f"the {enable} lines", spine)
    return riser, (low + high) / 2


def _stripes(block):
    # Run VSS and VDDL up the right end slices on Metal2, with a via wherever one crosses an end slice's pin of its own
    dbu = block.layout.dbu
    ends = [slot for slot in block.plan.slots if slot.role == "end" and slot.flipped]
    placed = {}
    for supply, track in STRIPE_TRACKS.items():
        x = block.plan.width - frame.track_x(track)
        landing = [polygon for slot in ends for polygon in block.pins(slot, supply, "Metal1")
                   if polygon.bbox().left < um(x) < polygon.bbox().right]
        ys = sorted({polygon.bbox().center().y * dbu for polygon in landing})
        if not ys:
            raise AssemblyError(f"the {supply} stripe at x = {x:g} um crosses no {supply} pin of the end slices")

        # Run the stripe over the outer rails' full width, so that their vias' pads stay inside one rectangle
        def drawing(cell, x=x, ys=ys):
            reach = frame.RAIL_WIDTH / 2
            draw(cell, "Metal2", x - STRIPE_WIDTH / 2, -reach, x + STRIPE_WIDTH / 2, block.plan.height + reach)
            for y in ys:
                via1(cell, x, y)
        block.wire(f"the {supply} stripe", drawing, touches=landing)
        placed[supply] = x
    return placed


def build_layout(plan, layout, widths):
    # Place the slices, then draw the block's own wires and label its ports
    bus = plan.bus
    block = Block(plan, layout, widths)
    dbu = layout.dbu
    slots = {(slot.bit, slot.role): slot for slot in plan.slots if slot.role in ("bit", "isolation")}

    # Jumpers to the isolation slices, and the shared enable
    held = []
    for port in bit_ports(bus):
        if port.held:
            slot = slots[(port.bit, "isolation")]
            _jumper(block, port.bit, slots[(port.bit, "bit")], slot, _only(port.source.outputs), bus.isolation.data)
            held.append(slot)
    riser = _enable(block, held, bus.isolation.enable_pin) if held else None
    stripes = _stripes(block)

    # Label every port in the top cell
    for port in bit_ports(bus):
        source = slots[(port.bit, "bit")]
        last = slots.get((port.bit, "isolation"), source)
        for name, slot, pin in ((port.input, source, _only(port.source.inputs)),
                                (port.output, last, _only((port.held or port.source).outputs))):
            at = block.pin(slot, pin).bbox().center()
            label(block.top, "Metal2.text", name, at.x * dbu, at.y * dbu)
    if riser:
        label(block.top, "Metal2.text", bus.isolation.enable, *riser)
    for supply, x in stripes.items():
        label(block.top, "Metal2.text", supply, x, plan.height / 2)

    # Label VDDH on the straps of both end columns, which join across every row
    for slot in plan.slots:
        if slot.role == "end" and slot.row == 0:
            at = block.pin(slot, "VDDH").bbox().center()
            label(block.top, "Metal2.text", "VDDH", at.x * dbu, at.y * dbu)
    return block.top


# Views from the description

@dataclass(frozen=True)
class BitPorts:
    bit: int
    source: object
    held: object
    input: str
    output: str


def _only(pins):
    return next(iter(pins))


def bit_ports(bus):
    # Give each bit its slice, its isolation slice or None, and the block's ports, named by the pins and the bit
    found = []
    for bit, name in enumerate(bus.slices):
        source = _described(name)
        held = _described(bus.isolation.cell) if bus.isolated(bit) else None
        found.append(BitPorts(bit, source, held, f"{_only(source.inputs)}{bit}",
                              f"{_only((held or source).outputs)}{bit}"))
    return found


def ports(bus):
    # Give the inputs by bit and the enable, then the outputs by bit
    bits = bit_ports(bus)
    return [port.input for port in bits] + ([bus.isolation.enable] if bus.isolation else []), \
        [port.output for port in bits]


def _connect(cell, nets):
    # Give the instance's nodes in its port order; wells and supplies go to the block's supplies
    nodes = []
    for port in cell.ports:
        if port in nets:
            nodes.append(nets[port])
        elif port in cell.supplies:
            nodes.append(cell.supplies[port])
        elif port in cell.wells:
            nodes.append(cell.wells[port])
        else:
            raise AssemblyError(f"{cell.name} has a port {port} that the block does not connect")
    return " ".join(nodes)


def schematic(bus):
    inputs, outputs = ports(bus)
    lines = [f"* {bus.name} bus block of {bus.bits} bits",
             f"* Written by iface_audit.assemble from {_shown(bus.source)}; do not edit",
             f".subckt {bus.name} {' '.join(inputs + outputs + list(SUPPLIES))}"]
    for port in bit_ports(bus):
        source, held = port.source, port.held
        output = f"{_only(source.outputs)}{port.bit}_raw" if held else port.output
        nets = {_only(source.inputs): port.input, _only(source.outputs): output}
        lines.append(f"Xbit{port.bit} {_connect(source, nets)} {source.name}")
        if held:
            nets = {bus.isolation.data: output, bus.isolation.enable_pin: bus.isolation.enable,
                    _only(held.outputs): port.output}
            lines.append(f"Xiso{port.bit} {_connect(held, nets)} {held.name}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def _substitute(function, names):
    return re.sub(r"[A-Za-z_]\w*", lambda match: names.get(match.group(0), match.group(0)), function)


def functions(bus):
    # Compose each output's Liberty function from its slices' functions in cells/cells.toml
    found = {}
    for port in bit_ports(bus):
        source, held = port.source, port.held
        function = _substitute(source.function[_only(source.outputs)], {_only(source.inputs): port.input})
        if held:
            function = _substitute(held.function[_only(held.outputs)],
                                   {bus.isolation.data: f"({function})", bus.isolation.enable_pin: bus.isolation.enable})
        found[port.output] = function
    return found


def domains(bus):
    # Give each input the domain of the slice pins it feeds, and each output its slice's
    inputs, outputs = {}, {}
    for port in bit_ports(bus):
        inputs[port.input] = port.source.inputs[_only(port.source.inputs)]
        last = port.held or port.source
        outputs[port.output] = last.outputs[_only(last.outputs)]
    if bus.isolation:
        inputs[bus.isolation.enable] = _described(bus.isolation.cell).inputs[bus.isolation.enable_pin]
    return inputs, outputs


def block_cell(bus, netlist=None):
    # Describe the block as a cell, its ports in the schematic's order
    inputs, outputs = domains(bus)
    names = ports(bus)
    clamps = {port.output: bus.isolation.enable for port in bit_ports(bus) if port.held}
    return Cell(bus.name, names[0] + names[1] + list(SUPPLIES), inputs, outputs,
                {supply: supply for supply in SUPPLIES}, function=functions(bus), netlist=netlist, clamps=clamps)


def structural(bus):
    # Write the slices and their wiring as a Verilog netlist, for static timing
    inputs, outputs = ports(bus)
    lines = [f"// {bus.name} bus block of {bus.bits} bits, its slices and their wiring",
             f"// Written by iface_audit.assemble from {_shown(bus.source)}; do not edit",
             f"module {bus.name} ({', '.join(outputs + inputs)});", ""]
    lines += [f"\toutput {name};" for name in outputs] + [f"\tinput {name};" for name in inputs]
    raw = [f"{_only(port.source.outputs)}{port.bit}_raw" for port in bit_ports(bus) if port.held]
    lines += [f"\twire {name};" for name in raw] + [""]
    for port in bit_ports(bus):
        source, held = port.source, port.held
        output = f"{_only(source.outputs)}{port.bit}_raw" if held else port.output
        lines.append(f"\t{source.name} bit{port.bit} (.{_only(source.inputs)}({port.input}), "
                     f".{_only(source.outputs)}({output}));")
        if held:
            lines.append(f"\t{held.name} iso{port.bit} (.{bus.isolation.data}({output}), "
                         f".{bus.isolation.enable_pin}({bus.isolation.enable}), .{_only(held.outputs)}({port.output}));")
    lines += ["", "endmodule"]
    return "\n".join(lines) + "\n"


def domains_entry(bus):
    # Give the block's entry: outputs carry their slice's domain, inputs take theirs from the slices they feed
    pins = [(port.input, "input", None) for port in bit_ports(bus)]
    if bus.isolation:
        pins.append((bus.isolation.enable, "input", None))
    for port in bit_ports(bus):
        last = port.held or port.source
        pins.append((port.output, "output", CELLS[last.name].outputs[_only(last.outputs)]))
    supplies = list(read(DOMAINS_FILE).supplies)
    return (f"\n# {bus.name}, written by iface_audit.assemble from {_shown(bus.source)}; do not edit\n"
            + entry_text(bus.name, "block", supplies, pins))


def directions(bus):
    # Give the LEF direction and use of every port
    inputs, outputs = ports(bus)
    return {**{name: ("INPUT", "SIGNAL") for name in inputs}, **{name: ("OUTPUT", "SIGNAL") for name in outputs},
            **{name: ("INOUT", SUPPLY_USE[name]) for name in SUPPLIES}}


def _shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name


# Writing

def assemble(description_path, gds_dir, out_dir):
    # Build every view in memory, then write them all
    bus = description(description_path)
    names = set(bus.slices) | ({bus.isolation.cell} if bus.isolation else set()) \
        | set(_kind("end") + _kind("tap") + _kind("fill"))
    layout, widths = read_slices(gds_dir, names)
    layout_plan = plan(bus, widths)
    build_layout(layout_plan, layout, widths)
    texts = {f"{bus.name}.spice": schematic(bus), f"{bus.name}_netlist.v": structural(bus),
             "domains.toml": DOMAINS_FILE.read_text() + domains_entry(bus)}

    # Drop the slices that the plan leaves out, such as a fill slice no gap needs
    for cell in layout.top_cells():
        if cell.name != bus.name:
            layout.prune_cell(cell.cell_index(), -1)

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    try:
        path = gds.write(layout, bus.name, Path(gds_dir) / f"{bus.name}.gds")
    except gds.TopCellError as error:
        raise AssemblyError(str(error)) from None
    for name, text in texts.items():
        (out_dir / name).write_text(text)
    return bus, layout_plan, path


def abstract(description_path, gds_dir, lef_dir):
    # Write the block's LEF from its built layout
    bus = description(description_path)
    layout_path = Path(gds_dir) / f"{bus.name}.gds"
    if not layout_path.is_file():
        raise AssemblyError(f"no layout of {bus.name} at {layout_path}; assemble it first")
    try:
        text = lef.HEADER + lef.block_abstract(layout_path, bus.name, directions(bus)) + "\nEND LIBRARY\n"
    except lef.AbstractError as error:
        raise AssemblyError(str(error)) from None
    path = Path(lef_dir) / f"{bus.name}.lef"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Assemble a bus block from its description")
    parser.add_argument("description", nargs="?", default=str(DESCRIPTION))
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"), help="the slices' GDS, and the block's")
    parser.add_argument("--out", default=str(ROOT / "build" / "bus"), help="schematic, Verilog and domains file")
    parser.add_argument("--abstract", metavar="LEF_DIR", help="write the LEF of the block built before, and nothing else")
    args = parser.parse_args(argv)
    try:
        if args.abstract:
            print(f"wrote {abstract(args.description, args.gds, args.abstract)}")
            return 0
        bus, layout_plan, path = assemble(args.description, args.gds, args.out)
    except AssemblyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    taps = sum(1 for slot in layout_plan.slots if slot.role == "tap") // bus.rows
    print(f"assembled {bus.name}: {bus.bits} bits in {bus.rows} rows with {taps} taps each, "
          f"{layout_plan.width:g} by {layout_plan.height:g} um: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Domains deck

import argparse
import fnmatch
import os
import sys
import time
import traceback
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from ..kit import KIT, KitError, layer, layer_name, rule
from .domainfile import EDGES, DomainsError, read, split_name
from .extract import (CONDUCTORS, DIODES, LINKS, MOS, P_JUNCTION, P_SIDE_DIODES, RESISTORS, SUBSTRATE_TIE,
                      WELLS, Extraction, ExtractionError, inner_point, key, label_layers)
from .kit_devices import ISOLBOX, MODELS as KIT_MODELS, PNP, SCHOTTKY

CHECKS = ["lv exposure", "supply short", "rail use", "well tie", "well spacing"]
BLOCK_CHECK = "input domain"
TERMINALS = {"G": "gate", "S": "source", "D": "drain", "B": "bulk"}
PLUS_KINDS = {P_JUNCTION: "P+ diffusion"}
P_SIDES = set(P_SIDE_DIODES) | {P_JUNCTION, ISOLBOX}

# Kit devices whose second terminal is an NWell of their own, which needs no supply tie
WELL_TERMINALS = {PNP: "base of pnpMPA", SCHOTTKY: "cathode of schottky_nbl1"}

# Terminal ids of the kit's MOS, and of diodes and resistors; the source and the anode or A are both the first
MOS_S, MOS_G, MOS_D, MOS_B = 0, 1, 2, 3
LV_MOS = {model for model in MOS if model.startswith("sg13_lv")}
PMOS = {model for model in MOS if model.endswith("pmos")}
MOS_TERMINALS = {MOS_G: "G", MOS_S: "S", MOS_D: "D", MOS_B: "B"}
TWO_B = 1

# Layers whose net shapes mark a finding, and those searched in turn for a place on an unlabelled net
MARKER_LAYERS = list(CONDUCTORS.values())
PLACE_LAYERS = MARKER_LAYERS + ["nsd", "psd", "pplus", "ntap", "ptap", "nbody_substrate"]

# Exit codes
CLEAN, FOUND, CANNOT_RUN, INTERNAL = 0, 1, 2, 3


class DeckError(Exception):
    pass


@dataclass
class Label:
    text: str
    conductor: str
    layer: str
    x: int
    y: int
    net: str = None


@dataclass
class Finding:
    check: str
    message: str
    shapes: list = field(default_factory=list)
    nets: list = field(default_factory=list)
    layers: list = None


def first_polygon(polygons):
    # Pick the lowest polygon, then the leftmost, whatever order the polygons come in
    return min(polygons, key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left, polygon.bbox().top,
                                              polygon.bbox().right, polygon.num_points()))


def net_key(net):
    return None if net is None else key(net)


def _texts(cell, index):
    # Give (text, x, y) of one layer in the cell's own shapes
    return [(shape.text.string, shape.text.x, shape.text.y)
            for shape in cell.shapes(index).each(db.Shapes.STexts)]


class Deck:
    def __init__(self, layout, top, domains):
        self.layout = layout
        self.dbu = layout.dbu
        self.top = top
        self.domains = domains
        self.cell = domains.cell(top.name)
        self.findings = []
        self.read = []
        self.ignored = defaultdict(lambda: defaultdict(int))
        self.notes = {check: [] for check in CHECKS + [BLOCK_CHECK]}
        self.ran = []
        self.not_applicable = {}
        self.rails = {}
        self.layer_list = None
        self.substrate_lines = []
        self.substrate_shorts = []

    # Reading

    def run(self):
        self.nw_b1 = rule("NW_b1")
        self.read.append(f"rule NW_b1 = {self.nw_b1:g} um from the kit's rule values")
        self.steps = []
        self._step("extraction", self._extract)
        for name, step in (("labels", self._labels), ("devices", self._devices), ("domains", self._domains),
                           ("lv exposure", self.check_lv_exposure), ("supply short", self.check_supply_short),
                           ("substrates", self.check_substrates),
                           ("rail use", self.check_rail_use), ("well tie", self.check_well_tie),
                           ("well spacing", self.check_well_spacing), ("markers", self._markers)):
            self._step(name, step)
        return self.findings

    def _step(self, name, step):
        # Run one step and keep its time for the report
        start = time.perf_counter()
        step()
        self.steps.append((name, time.perf_counter() - start))

    def _extract(self):
        # Keep the nets of the cells that named labels lie in or over, though they hold no device
        named = self._named()
        cells = {owner for owner, _ in named if owner is not None}
        points = []
        for index, _, conductor in self._layers():
            if conductor is not None:
                points += [(conductor, db.Point(x, y)) for text, x, y in _texts(self.top, index)
                           if (None, text) in named]
        self.extraction = Extraction(self.layout, self.top, cells, points)
        self._recognition()
        substrates = len(self.extraction.substrate_nets())
        self.read.append(f"substrate nets: {substrates}, the substrate where something reaches it and each isolated "
                         "PWell")
        self.read.append(f"fill gates: {self.extraction.fill_gates}, drawn only of filler, counted as fill and not "
                         "extracted")

    def _domains(self):
        self._outline()
        self._net_labels()
        self._input_domains()
        self._hold_substrates()
        self._propagate()

    def _layers(self):
        # Give (index, kit layer name, conductor or None) of each layer that the layout was read with; the
        # layers that extraction adds later are empty
        if self.layer_list is None:
            conductors = {name: conductor for conductor, name in label_layers()}
            self.layer_list = []
            for index in self.layout.layer_indexes():
                info = self.layout.get_info(index)
                name = layer_name(info.layer, info.datatype) or f"{info.layer}/{info.datatype}"
                self.layer_list.append((index, name, conductors.get(name)))
        return self.layer_list

    def _recognition(self):
        # Every Recog.diode and Recog.esd region must yield a device
        for mark, polygon in self.extraction.unrecognised():
            point = inner_point(polygon)
            raise DeckError(f"{mark} region at {self._at_point(point)} yields no device")

    def _named(self):
        # Give (cell or None, text) of each label name the entry reads, with the name
        names = list(self.cell.supplies) + list(self.cell.pins) + list(self.cell.rail_supplies)
        return {split_name(name): name for name in names}

    def _is_well_port(self, name):
        pin = self.cell.pins.get(name)
        return pin is not None and pin.direction == "well"

    def _labels(self):
        # Read the top cell's text and the named cells' text at every placement, in one pass
        self.labels = []
        named = self._named()
        named_cells = {owner for owner, _ in named if owner is not None}
        read_in = [self.top.cell_index()] + [cell.cell_index() for cell in map(self.layout.cell, named_cells) if cell]
        unknown = []
        substrate = []
        owners = {index: None if index == self.top.cell_index() else self.layout.cell(index).name for index in read_in}
        for index, kit_layer, conductor in self._layers():
            shapes = self.top.begin_shapes_rec(index)
            shapes.shape_flags = db.Shapes.STexts
            shapes.unselect_all_cells()
            shapes.select_cells(read_in)
            while not shapes.at_end():
                owner = owners[shapes.cell_index()]
                text = shapes.shape().text.transformed(shapes.trans())
                shapes.next()
                name = named.get((owner, text.string))
                seen = (kit_layer, text.string)
                if owner is not None and name is None:
                    self._ignore(*seen, f"in {owner}, not named by the entry")
                elif conductor is None:
                    self._ignore(*seen, "not a conductor layer")
                elif conductor in WELLS and not self._is_well_port(name):
                    why = "a supply or pin, which ties a well only as a well port" if name else "not named by the entry"
                    self._ignore(*seen, f"on {conductor}, {why}")
                elif name is None:
                    patterns = [pattern for pattern in self.cell.ignore if fnmatch.fnmatchcase(text.string, pattern)]
                    if patterns:
                        self._ignore(*seen, f"matches {patterns[0]} of the entry's ignore list")
                    else:
                        unknown.append((text, kit_layer))
                else:
                    found = Label(name, conductor, kit_layer, text.x, text.y)
                    net = self.extraction.probe(conductor, text.x, text.y)
                    if net is not None:
                        found.net = key(net)
                        self.labels.append(found)
                    elif conductor == "Substrate":
                        substrate.append(found)
                    else:
                        self._no_conductor(found)
        self._other_text(set(read_in))
        self._substrate_labels(substrate)

        # Hold the labels to the domains file
        cell, path = self.cell, self.domains.path
        if unknown:
            text, kit_layer = unknown[0]
            more = f"; {len(unknown) - 1} more labels are unknown too" if len(unknown) > 1 else ""
            raise DeckError(f"label {text.string} on {kit_layer} is not a supply or pin of {cell.name} in {path}, "
                            f"nor in its ignore list (at {self._at(text.x, text.y)}){more}")
        names = {label.text for label in self.labels}
        for kind, entries in (("supply", cell.supplies), ("pin", cell.pins)):
            for name in entries:
                if name not in names:
                    owner, _ = split_name(name)
                    hint = f"; the layout has no cell {owner}" if owner and self.layout.cell(owner) is None else ""
                    raise DeckError(f"{kind} {name} that {path} gives {cell.name} is not labelled in the layout{hint}")
        self.labels_by_net = defaultdict(list)
        for found in self.labels:
            self.labels_by_net[found.net].append(found)
        self.read.append(f"{len(self.labels)} labels on conductor layers: " + ", ".join(sorted(names)))

    def _ignore(self, kit_layer, text, why, count=1):
        self.ignored[(kit_layer, why)][text] += count

    def _other_text(self, read_in):
        # List the text of every other child as ignored, counted once a cell and multiplied by its placements
        placements = defaultdict(int)
        placements[self.top.cell_index()] = 1
        for cell_index in self._below_top():
            parent = self.layout.cell(cell_index)
            for instance in parent.each_inst():
                placements[instance.cell_index] += placements[cell_index] * instance.size()
        layers = self._layers()
        for cell_index, count in placements.items():
            if cell_index in read_in or not count:
                continue
            child = self.layout.cell(cell_index)
            for index, kit_layer, _ in layers:
                for text, _, _ in _texts(child, index):
                    self._ignore(kit_layer, text, f"in {child.name}, not named by the entry", count)

    def _below_top(self):
        # Give the top cell and every cell below it, each parent before its children
        below = set(self.top.called_cells()) | {self.top.cell_index()}
        return [cell_index for cell_index in self.layout.each_cell_top_down() if cell_index in below]

    def _no_conductor(self, found):
        raise DeckError(f"label {found.text} on {found.layer} at {self._at(found.x, found.y)} "
                        f"lies on no {found.conductor}")

    def _substrate_labels(self, pending):
        # Give Substrate text outside isolation boxes the global substrate net, found for all in one pass
        if not pending:
            return
        points = [db.Point(found.x, found.y) for found in pending]
        on = set(self.extraction.on_substrate(points))
        for found, point in zip(pending, points):
            if point not in on:
                self._no_conductor(found)
            found.net = self.extraction.substrate_key()
            self.labels.append(found)

    def _devices(self):
        # Read every device once: channels, lv devices, P+ regions with their wells, and substrate ties
        counts = defaultdict(int)
        self.channels = []
        self.lv = {}
        self.p_regions = defaultdict(set)
        self.soft = defaultdict(set)
        self.terminal_wells = {}
        channels, lv, p_regions = self.channels, self.lv, self.p_regions

        # Keep this loop lean: it runs once for every device of a chip
        for device in self.extraction.devices():
            model = device.device_class().name
            counts[model] += 1
            first = device.net_for_terminal(MOS_S)
            second = device.net_for_terminal(MOS_D if model in MOS else TWO_B)
            first = None if first is None else first.expanded_name()
            second = None if second is None else second.expanded_name()
            if model in MOS:
                if first is not None and second is not None:
                    channels.append((first, second))
                if model in LV_MOS:
                    lv[device.id()] = device
                if model in PMOS:
                    well = net_key(device.net_for_terminal(MOS_B))
                    if well is not None:
                        p_regions[well].update((end, model) for end in (first, second) if end is not None)
            elif model in WELL_TERMINALS:
                if second is not None:
                    self.terminal_wells[second] = WELL_TERMINALS[model]
            elif first is None or second is None:
                continue
            elif model in RESISTORS:
                channels.append((first, second))
            elif model in P_SIDES:
                p_regions[second].add((first, PLUS_KINDS.get(model, model)))
            elif model == SUBSTRATE_TIE:
                self.soft[second].add(first)
        self.device_counts = {model: count for model, count in counts.items() if model not in LINKS}
        active = sum(count for model, count in counts.items()
                     if model.endswith("mos") or model in DIODES or model in KIT_MODELS)
        if self.cell.kind in ("function", "block") and active == 0:
            raise DeckError(f"{self.cell.name} is a {self.cell.kind} cell and yields no MOS, no diode and no "
                            "bipolar transistor")
        for model, marks in self.extraction.kit_devices.expected.items():
            flat = db.Region()
            flat.insert(marks)
            wanted = flat.merged().count()
            if counts[model] < wanted:
                raise DeckError(f"{self.cell.name}: {wanted - counts[model]} of {wanted} {model} recognition "
                                f"regions yield no {model} device")
        listed = ", ".join(f"{model} {count}" for model, count in sorted(self.device_counts.items())) or "none"
        self.read.append(f"devices: {listed}")
        links = ", ".join(f"{model} {counts.get(model, 0)}" for model in LINKS)
        self.read.append(f"links extracted as devices: {links}")

    def _outline(self):
        # Row cells need their outline for the boundary rails and bands
        self.outline = None
        if not self.cell.row:
            return
        number, datatype = layer("prBoundary.boundary")
        index = self.layout.find_layer(number, datatype)
        boundary = db.Region()
        if index is not None:
            boundary.insert(self.top.begin_shapes_rec(index))
        if boundary.is_empty():
            raise DeckError(f"row cell {self.cell.name} has no prBoundary outline")
        self.outline = boundary.bbox()
        self.read.append(f"outline {self.outline.to_dtype(self.layout.dbu)} um from prBoundary")

    def _net_labels(self):
        # Give each net its supply labels and well ports as supplies
        self.net_supplies = defaultdict(dict)
        for found in self.labels:
            supply = self.cell.supply_named(found.text)
            if supply is not None:
                self.net_supplies[found.net][found.text] = supply
            elif self._is_well_port(found.text):
                self.net_supplies[found.net][found.text] = self.cell.pins[found.text].domain
        self.sources = set(self.net_supplies)

    def _input_domains(self):
        # Seed each input at its domain; a block's input also takes the domains of the slice pins it feeds
        self.input_seeds = defaultdict(set)
        fed = self._slice_inputs() if self.cell.kind == "block" else defaultdict(list)
        by_text = defaultdict(dict)
        for found in self.labels:
            by_text[found.text].setdefault(found.net, found)
        for pin in self.cell.inputs:
            for net, found in by_text[pin.name].items():
                domains = [(f"{self.cell.name} {pin.name}", pin.domain)] if pin.domain else []
                domains += fed.get(net, [])
                if not domains:
                    raise DeckError(f"input {pin.name} of {self.cell.name} has no domain: the file gives none and "
                                    "it feeds no slice input")
                levels = {supply.level for _, supply in domains}
                if len(levels) > 1:
                    listed = ", ".join(f"{where} {supply}" for where, supply in domains)
                    self._find(BLOCK_CHECK, f"input {pin.name} at {self._at(found.x, found.y)} has more than one "
                               f"domain: {listed}", nets=[net])
                self.input_seeds[net] |= {supply for _, supply in domains}
        if self.cell.kind == "block":
            self.ran.append(BLOCK_CHECK)
            from_slices = sum(1 for net in self.input_seeds if fed.get(net))
            self.notes[BLOCK_CHECK].append(f"{len(self.input_seeds)} input nets, {from_slices} feeding slice pins")

    def _slice_inputs(self):
        # Find the input pins of the slices placed in the top cell, by their own labels
        fed = defaultdict(list)
        conductor_layers = [(index, conductor) for index, _, conductor in self._layers() if conductor]
        for instance in self.top.each_inst():
            child = instance.cell
            if child.name not in self.domains.cells:
                continue
            pins = {pin.name: pin for pin in self.domains.cells[child.name].inputs}
            for index, conductor in conductor_layers:
                for text, x, y in _texts(child, index):
                    if text not in pins or pins[text].domain is None:
                        continue
                    for trans in instance.cell_inst.each_trans():
                        point = trans * db.Point(x, y)
                        net = self.extraction.probe(conductor, point.x, point.y)
                        if net is not None:
                            fed[key(net)].append((f"{child.name} {text}", pins[text].domain))
        return fed

    # Substrates

    def _hold_substrates(self):
        # Hold a substrate tied to a supply net at that supply, with every other net that it ties
        self.held = {}
        for substrate, ties in self.soft.items():
            supplies = dict(self.net_supplies.get(substrate, {}))
            for tie in ties:
                supplies.update(self.net_supplies.get(tie, {}))
            if not supplies:
                continue
            if len({supply.level for supply in supplies.values()}) > 1:
                self.substrate_shorts.append((substrate, ties))
            for net in ties | {substrate}:
                if net not in self.net_supplies:
                    self.held[net] = supplies

    def _substrate_name(self, substrate, names):
        if substrate == self.extraction.substrate_key():
            return "the substrate"
        return "the isolated PWell " + names[substrate].removeprefix("net ")

    def _substrate_report(self):
        # List each substrate's hold and each pair of nets that meet only through it
        if not self.soft:
            return
        names = self._net_names(set(self.soft) | {tie for ties in self.soft.values() for tie in ties})
        for substrate in sorted(self.soft, key=lambda net: names[net]):
            ties = sorted(self.soft[substrate], key=lambda net: (net not in self.net_supplies, names[net]))
            where = self._substrate_name(substrate, names)
            held = self.held.get(substrate) or self.net_supplies.get(substrate)
            if held:
                listed = ", ".join(str(supply) for supply in sorted(held.values(), key=lambda supply: (
                    supply.volts, supply.label)))
                self.substrate_lines.append(f"{where} is held at {listed}")
            else:
                self.substrate_lines.append(f"{where} takes the levels of its ties")
            for other in ties[1:]:
                self.substrate_lines.append(f"{names[ties[0]]} and {names[other]} meet only through {where}")

    def _substrate_short(self, substrate, ties, names, ptaps):
        # Name each level that ties the substrate once, by its lowest label and a place of its net
        carriers = [(supply, net) for net in sorted(ties | {substrate}) for supply in
                    self.net_supplies.get(net, {}).values()]
        by_level = {}
        for supply, net in sorted(carriers, key=lambda item: (item[0].volts, item[0].kind, item[0].label)):
            by_level.setdefault(supply.level, (supply, net))
        parts = []
        for supply, net in by_level.values():
            if net in ptaps:
                point = inner_point(first_polygon(ptaps[net]))
            else:
                found = min(self.labels_by_net[net], key=lambda label: (label.y, label.x))
                point = db.Point(found.x, found.y)
            parts.append(f"{supply} at {self._at_point(point)}")
        where = self._substrate_name(substrate, names)
        return f"{where} is tied to " + " and to ".join(parts)

    # Propagation

    def _propagate(self):
        # Carry each supply over channels through unlabelled nets; supply nets never pass a level on
        neighbours = defaultdict(list)
        for first, second in self.channels:
            neighbours[first].append(second)
            neighbours[second].append(first)

        self.reach = defaultdict(set)
        starts = defaultdict(set)
        self.sources |= set(self.held)
        for net, supplies in list(self.net_supplies.items()) + list(self.held.items()):
            self.reach[net] = set(supplies.values())
            for supply in supplies.values():
                starts[supply].add(net)
        for net, supplies in self.input_seeds.items():
            for supply in supplies:
                starts[supply].add(net)

        # Search from all starts of one supply at once
        for supply, nets in starts.items():
            queue = list(nets)
            for net in nets:
                self.reach[net].add(supply)
            while queue:
                current = queue.pop()
                for other in neighbours[current]:
                    if other in self.sources or supply in self.reach[other]:
                        continue
                    self.reach[other].add(supply)
                    queue.append(other)

        # A substrate that no supply holds sits at every level of the ties that tap it
        for lower, uppers in self.soft.items():
            if lower not in self.sources:
                for upper in uppers:
                    self.reach[lower] |= self.reach[upper]
        self.high_nets = sorted(net for net, levels in self.reach.items()
                                if any(supply.kind == "VDDH" for supply in levels))

    # Helpers

    def _find(self, check, message, shapes=(), nets=(), layers=None):
        # Keep a finding; the shapes of its nets are gathered for all findings at once
        self.findings.append(Finding(check, message, list(shapes), list(nets), layers))

    def _markers(self):
        # Gather the net shapes of every finding's marker in one pass a layer
        wanted = defaultdict(set)
        for finding in self.findings:
            for name in finding.layers or MARKER_LAYERS:
                wanted[name] |= set(finding.nets)
        shapes = {name: self.extraction.net_shapes(name, nets) for name, nets in wanted.items()}
        for finding in self.findings:
            for net in finding.nets:
                for name in finding.layers or MARKER_LAYERS:
                    finding.shapes += shapes[name].get(net, [])

    def _places(self, nets):
        # Give a point on each net, from the first layer that has its shapes, in one pass a layer
        places = {}
        remaining = set(nets)
        for name in PLACE_LAYERS:
            if not remaining:
                break
            for net, polygons in self.extraction.net_shapes(name, remaining).items():
                places[net] = inner_point(first_polygon(polygons))
            remaining -= set(places)
        return places

    def _net_names(self, nets):
        # Name nets by their labels, or else by a place on them
        names = {}
        unlabelled = [net for net in nets if not self.labels_by_net.get(net)]
        places = self._places(unlabelled)
        for net in nets:
            labels = sorted({found.text for found in self.labels_by_net.get(net, ())})
            if labels:
                names[net] = "/".join(labels)
            elif net in places:
                names[net] = f"net at {self._at_point(places[net])}"
            else:
                names[net] = f"net {net}"
        return names

    def _at(self, x, y):
        return self._at_um(x * self.dbu, y * self.dbu)

    @staticmethod
    def _at_um(x, y):
        return f"({x:.6g}, {y:.6g}) um"

    def _at_point(self, point):
        return self._at(point.x, point.y)

    def _highest(self, net_id):
        levels = self.reach.get(net_id, set())
        return max(levels, key=lambda supply: supply.volts) if levels else None

    # Checks

    def check_lv_exposure(self):
        # Walk the terminals of the nets that reach VDDH, rather than every lv device
        self.ran.append("lv exposure")
        exposed = defaultdict(dict)
        for net in self.high_nets:
            high = sorted(str(supply) for supply in self.reach[net] if supply.kind == "VDDH")
            if net not in self.extraction.by_key:
                continue
            for terminal in self.extraction.by_key[net].each_terminal():
                device_id = terminal.device().id()
                if device_id in self.lv:
                    exposed[device_id][MOS_TERMINALS[terminal.terminal_id()]] = (net, high)
        names = self._net_names({net for found in exposed.values() for net, _ in found.values()})
        for device_id, found in sorted(exposed.items()):
            device = self.lv[device_id]
            parts = [f"{TERMINALS[terminal]} on {names[found[terminal][0]]} reaches {', '.join(found[terminal][1])}"
                     for terminal in TERMINALS if terminal in found]
            # Place the device at its gate, where extraction puts a MOS, and mark its whole extent
            centre = device.trans.disp
            at = self._at_um(centre.x, centre.y)
            self._find("lv exposure", f"{device.device_class().name} at {at}: " + "; ".join(parts),
                       [self.extraction.device_outline(device)])
        self.notes["lv exposure"].append(f"{len(self.lv)} lv devices")

    def check_supply_short(self):
        self.ran.append("supply short")
        for net, supplies in self.net_supplies.items():
            if len({supply.level for supply in supplies.values()}) > 1:
                listed = ", ".join(f"{name} as {supply}" for name, supply in sorted(supplies.items()))
                first = min(self.labels_by_net[net], key=lambda found: (found.text, found.y, found.x))
                self._find("supply short", f"one net at {self._at(first.x, first.y)} carries {listed}", nets=[net])
        self.notes["supply short"].append(f"{len(self.net_supplies)} labelled nets")

    def check_substrates(self):
        # Flag ties of different levels in one substrate as a supply short, and list what each substrate ties
        if self.substrate_shorts:
            tied = {net for substrate, ties in self.substrate_shorts for net in ties | {substrate}}
            names = self._net_names(tied)
            ptaps = self.extraction.net_shapes("ptap", tied)
            for substrate, ties in self.substrate_shorts:
                self._find("supply short", self._substrate_short(substrate, ties, names, ptaps),
                           nets=sorted(ties), layers=["ptap", "Metal1"])
        self._substrate_report()
        self.notes["supply short"].append(f"{len(self.soft)} substrates tied by ptap1")

    def _edge_box(self, edge):
        y = self.outline.top if edge == "top" else self.outline.bottom
        return db.Region(db.Box(self.outline.left, y - 1, self.outline.right, y + 1))

    def _rails(self, edge):
        # Give each net of Metal1 that crosses or touches one horizontal edge of the outline a point on it
        if edge not in self.rails:
            metal = self.extraction.region("Metal1")
            strip = self._edge_box(edge)
            self.rails[edge] = {}
            for polygon in metal.interacting(strip).each():
                net = self.extraction.probe_region("Metal1", inner_point(polygon))
                if net is None:
                    raise DeckError(f"Metal1 on the {edge} edge at {self._at_point(polygon.bbox().center())} "
                                    "has no net")
                self.rails[edge].setdefault(key(net), (db.Region(polygon) & strip).bbox().center())
        return self.rails[edge]

    def check_rail_use(self):
        if not self.cell.row:
            self.not_applicable["rail use"] = "not a row cell"
            return
        self.ran.append("rail use")
        for edge in EDGES:
            rail = self.cell.rails[edge]
            rails = self._rails(edge)
            for net, point in rails.items():
                supplies = self.net_supplies.get(net, {})
                other = sorted(name for name, supply in supplies.items() if supply.level != rail.level)
                at = self._at_point(point)
                if not supplies:
                    self._find("rail use", f"the {edge} boundary rail at {at} carries no supply, where the entry "
                               f"gives {rail}", nets=[net], layers=["Metal1"])
                elif other:
                    self._find("rail use", f"{'/'.join(other)} on the {edge} boundary rail at {at}, where the "
                               f"entry gives {rail}", nets=[net], layers=["Metal1"])
            names = self._net_names(list(rails))
            listed = ", ".join(names[net] for net in rails) or "no rail"
            self.notes["rail use"].append(f"{edge} {rail.label}: {listed}")

    def _bands(self, polygon):
        # Give (name, supply levels) of each band that the frame gives a well polygon, rails from the entry
        piece = db.Region(polygon)
        bands = []
        for edge in EDGES:
            if piece.interacting(self._edge_box(edge)).count():
                supply = self.cell.rails[edge]
                bands.append((f"the {edge} rail band", {supply.level: supply}))
        if not bands:
            levels = {supply.level: supply for supply in self.cell.supplies.values() if supply.kind == "VDDH"}
            bands.append(("the interior VDDH band", levels))
        return bands

    def _p_polygons(self, plus_nets):
        # Give (P+ net, kind, point, well net) of each P+ region on the nets asked for, or on all nets
        found = []
        for kind, (conductor, region, well_layer) in self.extraction.plus.items():
            nets = None if plus_nets is None else {net for net, wanted in plus_nets if wanted == kind}
            if nets == set():
                continue
            for net, polygons in self.extraction.net_shapes(conductor, nets, region()).items():
                for polygon in polygons:
                    point = inner_point(polygon)
                    well = self.extraction.probe_region(well_layer, point)
                    if well is None:
                        raise DeckError(f"P+ of {kind} at {self._at_point(point)} has no well")
                    found.append((net, kind, point, key(well)))
        return sorted(found, key=lambda item: (item[2].y, item[2].x, item[1]))

    def check_well_tie(self):
        self.ran.append("well tie")
        wells = self.extraction.merged_nets("nwell")
        untied = [net for net in wells if not self.net_supplies.get(net)]
        tapped = self.extraction.net_keys("ntap", untied)
        failing = {}
        found = []
        for net, polygons in wells.items():
            ties = {supply.level: supply for supply in self.net_supplies.get(net, {}).values()}
            if not ties:
                if net in self.terminal_wells:
                    found.append((net, None, f"is the {self.terminal_wells[net]}, which needs no supply tie"))
                elif self.cell.kind == "fill":
                    found.append((net, None, "untied, left to the row (fill cell)"))
                else:
                    why = "its ntap1 carries no supply" if net in tapped else "it has no ntap1 and no well port"
                    found.append((net, "well tie", f"is tied to no supply: {why}"))
                continue
            if len(ties) > 1:
                found.append((net, "well tie", "is tied to " + ", ".join(str(supply) for supply in ties.values())))
                continue

            # Each P+ region against its well's tie, placed later for those above it
            tie = next(iter(ties.values()))
            for plus, kind in self.p_regions.get(net, ()):
                high = self._highest(plus)
                if high is not None and high.volts > tie.volts:
                    failing[(plus, kind, net)] = (tie, high)

        # Place and report the wells in order of place
        places = {net: inner_point(first_polygon(wells[net])) for net, _, _ in found}
        for net, check, what in sorted(found, key=lambda item: (places[item[0]].y, places[item[0]].x)):
            message = f"NWell at {self._at_point(places[net])} {what}"
            if check is None:
                self.notes["well tie"].append(message)
            else:
                self._find(check, message, wells[net])
        self._place_forward_bias(failing)
        if self.cell.row:
            self._check_bands(wells)
        self.notes["well tie"].append(f"{len(wells)} NWell nets, "
                                      f"{sum(len(found) for found in self.p_regions.values())} P+ nets on them")
        self.wells = wells

    def _place_forward_bias(self, failing):
        # Report each P+ region of a failing net inside the failing well, at its own place
        if not failing:
            return
        names = self._net_names({plus for plus, _, _ in failing})
        for plus, kind, point, well in self._p_polygons({(plus, kind) for plus, kind, _ in failing}):
            if (plus, kind, well) not in failing:
                continue
            tie, high = failing[(plus, kind, well)]
            self._find("well tie", f"P+ of {kind} at {self._at_point(point)} on {names[plus]} reaches {high}, above "
                       f"its well's tie {tie}", nets=[plus], layers=["Metal1"])

    def _check_bands(self, wells):
        # On row cells each well polygon answers to its band: P+ not below it, and a well with no P+ tied to it
        plus_regions = defaultdict(list)
        for plus, kind, point, well in self._p_polygons(None):
            plus_regions[well].append((plus, kind, point))
        names = self._net_names(set(wells) | {plus for found in plus_regions.values() for plus, _, _ in found})
        for net, polygons in wells.items():
            ties = {supply.level: supply for supply in self.net_supplies.get(net, {}).values()}
            if len(ties) != 1:
                continue
            tie = next(iter(ties.values()))
            for polygon in polygons:
                inside = [(plus, kind, point) for plus, kind, point in plus_regions[net] if polygon.inside(point)]
                at = self._at_point(inner_point(polygon))
                for band_name, band in self._bands(polygon):
                    wanted = ", ".join(str(supply) for supply in band.values())
                    if not band:
                        self._find("well tie", f"NWell {names[net]} in {band_name} at {at}: the cell has no supply "
                                   "for this band", [polygon])
                        continue
                    for plus, kind, point in inside:
                        high = self._highest(plus)
                        if high is not None and high.volts < max(supply.volts for supply in band.values()):
                            self._find("well tie", f"P+ of {kind} at {self._at_point(point)} on {names[plus]} "
                                       f"reaches at most {high}, below {wanted} of {band_name}",
                                       nets=[plus], layers=["Metal1"])
                    if not inside and tie.level not in band:
                        self._find("well tie", f"NWell {names[net]} in {band_name} at {at} has no P+ and is tied to "
                                   f"{tie}, not to {wanted}", [polygon])

    def check_well_spacing(self):
        self.ran.append("well spacing")
        by_level = defaultdict(db.Region)
        for net, polygons in self.wells.items():
            ties = {supply.level for supply in self.net_supplies.get(net, {}).values()}
            if len(ties) == 1:
                by_level[ties.pop()].insert(polygons)
        levels = sorted(by_level)
        distance = round(self.nw_b1 / self.dbu)
        for index, first in enumerate(levels):
            for second in levels[index + 1:]:
                pairs = by_level[first].separation_check(by_level[second], distance)
                for pair in pairs.each():
                    self._find("well spacing", f"NWells on {first[0]} and {second[0]} are "
                               f"{pair.distance() * self.dbu:.6g} um apart at {self._at_point(pair.bbox().center())}, "
                               f"under NW.b1 ({self.nw_b1:g} um)", [pair])
        self.notes["well spacing"].append(f"{len(levels)} well supplies compared at NW.b1 = {self.nw_b1:g} um")


# Output

def write_markers(path, deck):
    database = rdb.ReportDatabase("domains")
    database.top_cell_name = deck.top.name
    cell = database.create_cell(deck.top.name)
    categories = {check: database.create_category(check) for check in CHECKS + [BLOCK_CHECK]}
    dbu = deck.layout.dbu
    for finding in deck.findings:
        item = database.create_item(cell.rdb_id(), categories[finding.check].rdb_id())
        item.add_value(finding.message)
        for shape in finding.shapes:
            item.add_value(shape.to_dtype(dbu))
    database.save(str(path))


def report_lines(deck, gds, elapsed):
    lines = [f"domains deck on {deck.top.name} in {gds}",
             f"domains file {deck.domains.path}: {deck.cell.kind} cell, "
             f"{'row cell' if deck.cell.row else 'not a row cell'}, kit {KIT}", "", "read:"]
    lines += [f"  {item}" for item in deck.read]
    lines += ["", "substrate ties:"]
    lines += [f"  {line}" for line in deck.substrate_lines] or ["  none"]
    lines += ["", "ignored text:"]
    lines += [f"  {sum(texts.values())} on {name} ({where}): {', '.join(sorted(texts))}"
              for (name, where), texts in sorted(deck.ignored.items())] or ["  none"]
    lines += ["", "checks:"]
    counts = defaultdict(int)
    for finding in deck.findings:
        counts[finding.check] += 1
    for check in CHECKS + [BLOCK_CHECK]:
        if check in deck.not_applicable:
            lines.append(f"  {check:<14} not applicable ({deck.not_applicable[check]})")
        elif check in deck.ran:
            state = "clean" if not counts[check] else f"{counts[check]} found"
            notes = "; ".join(deck.notes[check])
            lines.append(f"  {check:<14} {state}" + (f" ({notes})" if notes else ""))
        elif check != BLOCK_CHECK:
            lines.append(f"  {check:<14} not run")
    lines += ["", "findings:"]
    lines += [f"  {finding.check}: {finding.message}" for finding in deck.findings] or ["  none"]
    lines += ["", "steps: " + ", ".join(f"{name} {seconds:.2f} s" for name, seconds in deck.steps)]
    lines += ["", f"result: {result(deck)} in {elapsed:.2f} s"]
    return lines


def result(deck):
    count = len(deck.findings)
    return "clean" if not count else f"{count} finding{'s' if count > 1 else ''}"


def run(gds, top_name, domains_path, out_dir, kept=None):
    # Run the deck and write its markers and report; give the exit code, and the deck to kept if given
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    report = out_dir / f"{top_name}.txt"
    markers = out_dir / f"{top_name}.lyrdb"

    # Remove the last run's files, so that a run that stops leaves none to be read as its own
    report.unlink(missing_ok=True)
    markers.unlink(missing_ok=True)
    start = time.perf_counter()
    try:
        domains = read(domains_path)
        layout = db.Layout()
        try:
            layout.read(str(gds))
        except RuntimeError as error:
            raise DeckError(f"cannot read {gds}: {error}") from error
        top = layout.cell(top_name)
        if top is None:
            raise DeckError(f"{gds} has no cell {top_name}")
        deck = Deck(layout, top, domains)
        deck.run()
        if kept is not None:
            kept.append(deck)
    except (DeckError, DomainsError, KitError, ExtractionError) as error:
        lines = [f"domains deck on {top_name} in {gds}", f"cannot run: {error}",
                 "result: not run, no check passed"]
        report.write_text("\n".join(lines) + "\n")
        print(f"{top_name}: domains deck cannot run: {error}", file=sys.stderr)
        return CANNOT_RUN
    except Exception:
        # Report a deck bug apart from a run that cannot start, with its traceback
        trace = traceback.format_exc()
        lines = [f"domains deck on {top_name} in {gds}", "internal error, a bug of the deck:", trace.rstrip(),
                 "result: internal error, no check passed"]
        report.write_text("\n".join(lines) + "\n")
        print(trace + f"{top_name}: domains deck internal error, report {report}", file=sys.stderr)
        return INTERNAL
    elapsed = time.perf_counter() - start
    report.write_text("\n".join(report_lines(deck, gds, elapsed)) + "\n")
    write_markers(markers, deck)

    # Print the verdict and each finding; the report holds the rest
    print(f"{top_name}: domains {result(deck)}, {len(deck.ran)} checks run in {elapsed:.2f} s, report {report}")
    for finding in deck.findings:
        print(f"  {finding.check}: {finding.message}")
    return FOUND if deck.findings else CLEAN


def main(argv=None, kept=None):
    parser = argparse.ArgumentParser(description="Check supply domains, well ties and well spacing of a layout")
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--domains", required=True)
    parser.add_argument("--out", default="build/domains")
    args = parser.parse_args(argv)

    # A crash is a run that did not happen, never a finding or a pass
    try:
        return run(args.gds, args.top, args.domains, args.out, kept)
    except Exception:
        traceback.print_exc()
        print(f"{args.top}: domains deck internal error", file=sys.stderr)
        return INTERNAL


if __name__ == "__main__":
    # Leave without freeing the deck's layout and netlist, which takes a third of a second on a chip
    kept = []
    code = main(kept=kept)
    sys.stdout.flush()
    sys.stderr.flush()
    os._exit(code)

# Domains deck

import argparse
import fnmatch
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
from .extract import CONDUCTORS, DIODES, WELLS, Extraction, ExtractionError, label_layers

CHECKS = ["lv exposure", "supply short", "rail use", "well tie", "well spacing"]
BLOCK_CHECK = "input domain"
TERMINALS = {"G": "gate", "S": "source", "D": "drain", "B": "bulk"}

# Exit codes
CLEAN, FOUND, CANNOT_RUN = 0, 1, 2


class DeckError(Exception):
    pass


@dataclass
class Label:
    text: str
    conductor: str
    layer: str
    x: int
    y: int
    net: int = None


@dataclass
class Finding:
    check: str
    message: str
    shapes: list = field(default_factory=list)


def inner_point(polygon):
    # Give a point inside a polygon; its first trapezoid is convex
    piece = polygon.decompose_trapezoids()[0]
    return piece.bbox().center()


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
        self.ignored = []
        self.notes = {check: [] for check in CHECKS + [BLOCK_CHECK]}
        self.ran = []
        self.not_applicable = {}
        self.rails = {}

    # Reading

    def run(self):
        self.nw_b1 = rule("NW_b1")
        self.read.append(f"rule NW_b1 = {self.nw_b1:g} um from the kit's rule values")
        self.extraction = Extraction(self.layout, self.top)
        self.nets = {net.cluster_id: net for net in self.extraction.nets()}
        self._recognition()
        self._labels()
        self._devices()
        self._outline()
        self._net_labels()
        self._soft_links()
        self._input_domains()
        self._propagate()
        self.check_lv_exposure()
        self.check_supply_short()
        self.check_rail_use()
        self.check_well_tie()
        self.check_well_spacing()
        return self.findings

    def _layers(self):
        # Give (index, kit layer name, conductor or None) of each layer in the layout
        conductors = {name: conductor for conductor, name in label_layers()}
        found = []
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            name = layer_name(info.layer, info.datatype) or f"{info.layer}/{info.datatype}"
            found.append((index, name, conductors.get(name)))
        return found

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
        # Read the named labels in one pass over all text, and list every other text as ignored
        self.labels = []
        named = self._named()
        unknown = []
        for index, kit_layer, conductor in self._layers():
            shapes = self.top.begin_shapes_rec(index)
            shapes.shape_flags = db.Shapes.STexts
            while not shapes.at_end():
                text = shapes.shape().text.transformed(shapes.trans())
                owner = None if shapes.cell_index() == self.top.cell_index() else shapes.cell().name
                shapes.next()
                name = named.get((owner, text.string))
                seen = (kit_layer, text.string)
                if owner is not None and name is None:
                    self.ignored.append((*seen, f"in {owner}, not named by the entry"))
                elif conductor is None:
                    self.ignored.append((*seen, "not a conductor layer"))
                elif conductor in WELLS and not self._is_well_port(name):
                    why = "a supply or pin, which ties a well only as a well port" if name else "not named by the entry"
                    self.ignored.append((*seen, f"on {conductor}, {why}"))
                elif name is None:
                    patterns = [pattern for pattern in self.cell.ignore if fnmatch.fnmatchcase(text.string, pattern)]
                    if patterns:
                        self.ignored.append((*seen, f"matches {patterns[0]} of the entry's ignore list"))
                    else:
                        unknown.append((text, kit_layer))
                else:
                    net = self.extraction.probe(conductor, text.x, text.y)
                    if net is None:
                        raise DeckError(f"label {name} on {kit_layer} at {self._at(text.x, text.y)} "
                                        f"lies on no {conductor}")
                    self.labels.append(Label(name, conductor, kit_layer, text.x, text.y, net.cluster_id))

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
        self.read.append(f"{len(self.labels)} labels on conductor layers: " + ", ".join(sorted(names)))

    def _devices(self):
        self.devices = self.extraction.devices()
        counts = defaultdict(int)
        for device in self.devices:
            counts[device.device_class().name] += 1
        self.device_counts = dict(counts)
        active = sum(count for model, count in counts.items() if model.endswith("mos") or model in DIODES)
        if self.cell.kind in ("function", "block") and active == 0:
            raise DeckError(f"{self.cell.name} is a {self.cell.kind} cell and yields no MOS and no diode")
        listed = ", ".join(f"{model} {count}" for model, count in sorted(counts.items())) or "none"
        self.read.append(f"devices: {listed}")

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
        for label in self.labels:
            supply = self.cell.supply_named(label.text)
            if supply is not None:
                self.net_supplies[label.net][label.text] = supply
            elif self._is_well_port(label.text):
                self.net_supplies[label.net][label.text] = self.cell.pins[label.text].domain
        self.sources = set(self.net_supplies)

    def _net_regions(self, name):
        # Give each net that has shapes on a layer its merged region there
        found = {}
        for net_id, net in self.nets.items():
            region = self.extraction.shapes(net, name)
            if not region.is_empty():
                found[net_id] = region.merged()
        return found

    def _soft_links(self):
        # Pair each substrate net with the ptap1 nets that tap it
        self.soft = defaultdict(set)
        taps = self._net_regions("ptap")
        for lower, substrate in self._net_regions("pwell").items():
            for upper, tap in taps.items():
                if not tap.interacting(substrate).is_empty():
                    self.soft[lower].add(upper)

    def _input_domains(self):
        # Seed each input at its domain; a block's input also takes the domains of the slice pins it feeds
        self.input_seeds = defaultdict(set)
        fed = self._slice_inputs() if self.cell.kind == "block" else defaultdict(list)
        for pin in self.cell.inputs:
            nets = {label.net: label for label in self.labels if label.text == pin.name}
            for net, label in nets.items():
                domains = [(f"{self.cell.name} {pin.name}", pin.domain)] if pin.domain else []
                domains += fed.get(net, [])
                if not domains:
                    raise DeckError(f"input {pin.name} has no domain: the file gives none and it feeds no "
                                    "slice input")
                levels = {supply.level for _, supply in domains}
                if len(levels) > 1:
                    listed = ", ".join(f"{where} {supply}" for where, supply in domains)
                    self._find(BLOCK_CHECK, f"input {pin.name} at {self._at(label.x, label.y)} has more than one "
                               f"domain: {listed}", self._net_shapes(net))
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
                            fed[net.cluster_id].append((f"{child.name} {text}", pins[text].domain))
        return fed

    # Propagation

    def _propagate(self):
        # Carry each supply over channels through unlabelled nets; supply nets never pass a level on
        neighbours = defaultdict(set)
        for device in self.devices:
            if device.device_class().name in DIODES:
                continue
            ends = ("S", "D") if device.device_class().name.endswith("mos") else ("A", "B")
            first, second = (device.net_for_terminal(end) for end in ends)
            if first is not None and second is not None:
                neighbours[first.cluster_id].add(second.cluster_id)
                neighbours[second.cluster_id].add(first.cluster_id)

        self.reach = defaultdict(set)
        for net, supplies in self.net_supplies.items():
            self.reach[net] = set(supplies.values())
        starts = [(net, supply) for net, supplies in self.net_supplies.items() for supply in supplies.values()]
        starts += [(net, supply) for net, supplies in self.input_seeds.items() for supply in supplies]
        for net, supply in starts:
            self.reach[net].add(supply)
            queue = [net]
            while queue:
                current = queue.pop()
                for other in neighbours[current]:
                    if other in self.sources or supply in self.reach[other]:
                        continue
                    self.reach[other].add(supply)
                    queue.append(other)

        # The substrate sits at every level of the ties that tap it
        for lower, uppers in self.soft.items():
            if lower not in self.sources:
                for upper in uppers:
                    self.reach[lower] |= self.reach[upper]

    # Helpers

    def _find(self, check, message, shapes=()):
        self.findings.append(Finding(check, message, list(shapes)))

    def _net_shapes(self, net_id, names=None):
        net = self.nets[net_id]
        found = []
        for name in names or (list(CONDUCTORS.values())):
            found += list(self.extraction.shapes(net, name).each())
        return found

    def _net_name(self, net_id):
        labels = sorted({label.text for label in self.labels if label.net == net_id})
        if labels:
            return "/".join(labels)
        for polygon in self._net_shapes(net_id):
            point = inner_point(polygon)
            return f"net at {self._at_point(point)}"
        return f"net {net_id}"

    def _at(self, x, y):
        return f"({x * self.dbu:.6g}, {y * self.dbu:.6g}) um"

    def _at_point(self, point):
        return self._at(point.x, point.y)

    def _highest(self, net_id):
        levels = self.reach.get(net_id, set())
        return max(levels, key=lambda supply: supply.volts) if levels else None

    def _terminal_shapes(self, device, terminal):
        terminal_id = device.device_class().terminal_id(terminal)
        found = []
        for region in self.extraction.l2n.shapes_of_terminal(device.terminal_ref(terminal_id)).values():
            found += list(region.each())
        return found

    # Checks

    def check_lv_exposure(self):
        self.ran.append("lv exposure")
        lv = [device for device in self.devices if device.device_class().name.startswith("sg13_lv")]
        for device in lv:
            exposed = []
            for terminal, word in TERMINALS.items():
                net = device.net_for_terminal(terminal)
                if net is None:
                    continue
                high = sorted(str(supply) for supply in self.reach.get(net.cluster_id, ()) if supply.kind == "VDDH")
                if high:
                    exposed.append(f"{word} on {self._net_name(net.cluster_id)} reaches {', '.join(high)}")
            if exposed:
                gate = self._terminal_shapes(device, "G")
                where = f"at {self._at_point(gate[0].bbox().center())}" if gate else "(no gate shape)"
                self._find("lv exposure", f"{device.device_class().name} {where}: " + "; ".join(exposed), gate)
        self.notes["lv exposure"].append(f"{len(lv)} lv devices")

    def check_supply_short(self):
        self.ran.append("supply short")
        for net, supplies in self.net_supplies.items():
            if len({supply.level for supply in supplies.values()}) > 1:
                listed = ", ".join(f"{label} as {supply}" for label, supply in sorted(supplies.items()))
                first = min((label for label in self.labels if label.net == net), key=lambda label: label.text)
                self._find("supply short", f"one net at {self._at(first.x, first.y)} carries {listed}",
                           self._net_shapes(net))
        self.notes["supply short"].append(f"{len(self.net_supplies)} labelled nets")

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
                self.rails[edge].setdefault(net.cluster_id, (db.Region(polygon) & strip).bbox().center())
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
                other = sorted(label for label, supply in supplies.items() if supply.level != rail.level)
                at = self._at_point(point)
                shapes = self._net_shapes(net, ["Metal1"])
                if not supplies:
                    self._find("rail use", f"the {edge} boundary rail at {at} carries no supply, where the entry "
                               f"gives {rail}", shapes)
                elif other:
                    self._find("rail use", f"{'/'.join(other)} on the {edge} boundary rail at {at}, where the "
                               f"entry gives {rail}", shapes)
            listed = ", ".join(self._net_name(net) for net in rails) or "no rail"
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

    def _p_regions(self):
        # Give each well net its P+ regions as (P+ net, kind, point), from the geometry gathered once
        found = defaultdict(list)
        for kind, (conductor, region) in self.extraction.plus.items():
            for polygon in region.merged().each():
                point = inner_point(polygon)
                plus = self.extraction.probe_region(conductor, point)
                well = self.extraction.probe_region("nwell", point)
                if plus is None or well is None:
                    raise DeckError(f"P+ of {kind} at {self._at_point(point)} has no net of its own or of its well")
                found[well.cluster_id].append((plus.cluster_id, kind, point))
        return found

    def check_well_tie(self):
        self.ran.append("well tie")
        wells = self._net_regions("nwell")
        tapped = set(self._net_regions("ntap"))
        p_regions = self._p_regions()
        for net, region in wells.items():
            ties = {supply.level: supply for supply in self.net_supplies.get(net, {}).values()}
            shapes = list(region.each())
            at = self._at_point(inner_point(shapes[0]))
            name = self._net_name(net)
            if not ties:
                if self.cell.kind == "fill":
                    self.notes["well tie"].append(f"NWell at {at} untied, left to the row (fill cell)")
                else:
                    why = "its ntap1 carries no supply" if net in tapped else "it has no ntap1 and no well port"
                    self._find("well tie", f"NWell at {at} is tied to no supply: {why}", shapes)
                continue
            if len(ties) > 1:
                listed = ", ".join(str(supply) for supply in ties.values())
                self._find("well tie", f"NWell at {at} is tied to {listed}", shapes)
                continue
            tie = next(iter(ties.values()))

            # Each P+ region against its well's tie
            plus_regions = p_regions.get(net, [])
            for plus, kind, point in plus_regions:
                high = self._highest(plus)
                if high is not None and high.volts > tie.volts:
                    self._find("well tie", f"P+ of {kind} at {self._at_point(point)} on {self._net_name(plus)} "
                               f"reaches {high}, above its well's tie {tie}",
                               self._net_shapes(plus, ["Metal1"]) or shapes)
            if self.cell.row:
                self._check_bands(name, tie, region, plus_regions)
        self.notes["well tie"].append(f"{len(wells)} NWell nets, "
                                      f"{sum(len(found) for found in p_regions.values())} P+ regions")
        self.wells = wells

    def _check_bands(self, name, tie, region, plus_regions):
        # On row cells each well polygon answers to its band: P+ not below it, and a well with no P+ tied to it
        for polygon in region.each():
            inside = [(plus, kind, point) for plus, kind, point in plus_regions if polygon.inside(point)]
            at = self._at_point(inner_point(polygon))
            for band_name, band in self._bands(polygon):
                wanted = ", ".join(str(supply) for supply in band.values())
                if not band:
                    self._find("well tie", f"NWell {name} in {band_name} at {at}: the cell has no supply for this "
                               "band", [polygon])
                    continue
                for plus, kind, point in inside:
                    high = self._highest(plus)
                    if high is not None and high.volts < max(supply.volts for supply in band.values()):
                        self._find("well tie", f"P+ of {kind} at {self._at_point(point)} on {self._net_name(plus)} "
                                   f"reaches at most {high}, below {wanted} of {band_name}",
                                   self._net_shapes(plus, ["Metal1"]) or [polygon])
                if not inside and tie.level not in band:
                    self._find("well tie", f"NWell {name} in {band_name} at {at} has no P+ and is tied to {tie}, "
                               f"not to {wanted}", [polygon])

    def check_well_spacing(self):
        self.ran.append("well spacing")
        by_level = defaultdict(db.Region)
        for net, region in self.wells.items():
            ties = {supply.level for supply in self.net_supplies.get(net, {}).values()}
            if len(ties) == 1:
                by_level[ties.pop()] += region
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
    lines += ["", "ignored text:"]
    grouped = defaultdict(list)
    for name, text, where in deck.ignored:
        grouped[(name, where)].append(text)
    lines += [f"  {len(texts)} on {name} ({where}): {', '.join(sorted(set(texts)))}"
              for (name, where), texts in sorted(grouped.items())] or ["  none"]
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
    lines += ["", f"result: {result(deck)} in {elapsed:.2f} s"]
    return lines


def result(deck):
    count = len(deck.findings)
    return "clean" if not count else f"{count} finding{'s' if count > 1 else ''}"


def run(gds, top_name, domains_path, out_dir):
    # Run the deck and write its markers and report; give the exit code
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
    except (DeckError, DomainsError, KitError, ExtractionError) as error:
        lines = [f"domains deck on {top_name} in {gds}", f"cannot run: {error}",
                 "result: not run, no check passed"]
        report.write_text("\n".join(lines) + "\n")
        print(f"{top_name}: domains deck cannot run: {error}", file=sys.stderr)
        return CANNOT_RUN
    elapsed = time.perf_counter() - start
    report.write_text("\n".join(report_lines(deck, gds, elapsed)) + "\n")
    write_markers(markers, deck)

    # Print the verdict and each finding; the report holds the rest
    print(f"{top_name}: domains {result(deck)}, {len(deck.ran)} checks run in {elapsed:.2f} s, report {report}")
    for finding in deck.findings:
        print(f"  {finding.check}: {finding.message}")
    return FOUND if deck.findings else CLEAN


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check supply domains, well ties and well spacing of a layout")
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--domains", required=True)
    parser.add_argument("--out", default="build/domains")
    args = parser.parse_args(argv)

    # A crash is a run that did not happen, never a finding or a pass
    try:
        return run(args.gds, args.top, args.domains, args.out)
    except Exception:
        traceback.print_exc()
        print(f"{args.top}: domains deck crashed", file=sys.stderr)
        return CANNOT_RUN


if __name__ == "__main__":
    sys.exit(main())

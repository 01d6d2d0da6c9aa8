# Cell descriptions

import itertools
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DOMAINS = ROOT / "cells" / "domains.toml"
CELLS = ROOT / "cells" / "cells.toml"
EXTRACTED = ROOT / "build" / "extracted"

SUPPLIES = ("VSS", "VDDL", "VDDH")
TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([!&|^()]))")


class CellError(Exception):
    pass


def evaluate(expression, values):
    # Evaluate a Liberty function of ! ^ & | and brackets, in that order of binding, for one input state
    words = []
    position = 0
    while position < len(expression):
        match = TOKEN.match(expression, position)
        if not match:
            if expression[position:].strip():
                raise CellError(f"cannot read the function '{expression}' at '{expression[position:]}'")
            break
        words.append(match.group(1) or match.group(2))
        position = match.end()
    place = 0

    def peek():
        return words[place] if place < len(words) else None

    def take():
        nonlocal place
        if place >= len(words):
            raise CellError(f"the function '{expression}' ends too soon")
        place += 1
        return words[place - 1]

    def atom():
        word = take()
        if word == "!":
            return not atom()
        if word == "(":
            value = either()
            if take() != ")":
                raise CellError(f"the function '{expression}' has an unclosed bracket")
            return value
        if word in "&|^)":
            raise CellError(f"the function '{expression}' has '{word}' where a name belongs")
        if word not in values:
            raise CellError(f"the function '{expression}' names {word}, which is no input")
        return bool(values[word])

    def exclusive():
        value = atom()
        while peek() == "^":
            take()
            value = value != atom()
        return value

    def both():
        value = exclusive()
        while peek() == "&":
            take()
            value = exclusive() and value
        return value

    def either():
        value = both()
        while peek() == "|":
            take()
            value = both() or value
        return value

    result = either()
    if place != len(words):
        raise CellError(f"cannot read the function '{expression}' at '{' '.join(words[place:])}'")
    return result


def names_in(expression):
    return sorted({match.group(1) for match in TOKEN.finditer(expression) if match.group(1)})


@dataclass(frozen=True)
class Arc:
    pin: str
    related: str
    sense: str
    side: tuple = ()

    @property
    def when(self):
        # Liberty's when for the side inputs, empty for a single input
        return "&".join(name if level else f"!{name}" for name, level in self.side)


@dataclass
class Cell:
    name: str
    ports: list
    inputs: dict
    outputs: dict
    supplies: dict
    wells: dict = field(default_factory=dict)
    function: dict = field(default_factory=dict)
    shifter: str = ""
    netlist: Path = None
    config: str = "signoff/iface.toml"
    isolation: dict = field(default_factory=dict)
    # Outputs that an enable can clamp, each with its enable
    clamps: dict = field(default_factory=dict)

    @property
    def logic(self):
        return bool(self.outputs)

    def states(self):
        # Every input state, inputs in their order
        names = list(self.inputs)
        return [dict(zip(names, levels)) for levels in itertools.product((0, 1), repeat=len(names))]

    def arcs(self):
        # Each output's arcs: every input and side state that turns it over, with its sense
        found = []
        for pin, expression in self.function.items():
            for related in self.inputs:
                others = [name for name in self.inputs if name != related]
                for levels in itertools.product((0, 1), repeat=len(others)):
                    side = dict(zip(others, levels))
                    low = evaluate(expression, side | {related: 0})
                    high = evaluate(expression, side | {related: 1})
                    if low != high:
                        sense = "positive_unate" if high else "negative_unate"
                        found.append(Arc(pin, related, sense, tuple(sorted(side.items()))))
        return found

    def hidden(self):
        # Each input and side state in which the input switches no output: energy that no arc carries
        found = []
        for related in self.inputs:
            others = [name for name in self.inputs if name != related]
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                if all(evaluate(expression, side | {related: 0}) == evaluate(expression, side | {related: 1})
                       for expression in self.function.values()):
                    found.append(Arc("", related, "", tuple(sorted(side.items()))))
        return found

    def node(self, port):
        # Net of a port in the benches
        if port in self.supplies:
            return self.supplies[port].lower()
        if port in self.wells:
            return self.wells[port].lower()
        return port.lower()


def subckt_ports(netlist, name):
    # Port order of a cell from the .subckt line of its netlist
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CellError(f"no netlist {netlist}; run signoff extract first")
    lines = netlist.read_text().splitlines()
    for k, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for more in lines[k + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return ports
    raise CellError(f"{netlist} has no .subckt {name}")


def from_schematic(name):
    # Describe a library cell from its committed schematic, whose ports are in the extracted order too
    return load(name, netlist=ROOT / "cells" / name / f"{name}.spice")


def load(name, cells_file=CELLS, domains_file=DOMAINS, extracted=EXTRACTED, netlist=None):
    # Describe one cell from the characterisation list and, for library cells, the domains file
    entries = tomllib.loads(Path(cells_file).read_text()).get("cells", {})
    domains = tomllib.loads(Path(domains_file).read_text())
    if name not in entries and name not in domains.get("cells", {}):
        raise CellError(f"{name} is neither in {cells_file} nor in {domains_file}")
    entry = entries.get(name, {})
    function = entry.get("function", {})
    netlist = Path(netlist) if netlist else Path(extracted) / f"{name}.spice"
    ports = subckt_ports(netlist, name)

    # Sort the ports into inputs, outputs, supplies and wells
    inputs, outputs, supplies, wells = {}, {}, {}, {}
    if "pins" in entry:
        for pin, domain in entry["pins"].items():
            (outputs if pin in function else inputs)[pin] = domain
        supplies = dict(entry.get("supplies", {}))
    else:
        cell = domains["cells"][name]
        labels = domains.get("supplies", {})
        for label in cell.get("supplies", []):
            supplies[label] = labels[label]["supply"]
        for pin, about in cell.get("pins", {}).items():
            direction = about["direction"]
            domain = labels[about["domain"]]["supply"] if about["domain"] in labels else about["domain"]
            if direction == "well":
                wells[pin] = domain
            elif direction == "output":
                outputs[pin] = domain
            else:
                inputs[pin] = domain

    # Check the description against the netlist and the function
    known = set(inputs) | set(outputs) | set(supplies) | set(wells)
    if sorted(known) != sorted(ports):
        raise CellError(f"{name}: ports {' '.join(ports)} in the netlist, {' '.join(sorted(known))} described")
    for pin in function:
        if pin not in outputs:
            raise CellError(f"{name}: the function names {pin}, which is no output")
    for pin in outputs:
        if pin not in function:
            raise CellError(f"{name}: output {pin} has no function")
        for used in names_in(function[pin]):
            if used not in inputs:
                raise CellError(f"{name}: the function of {pin} names {used}, which is no input")
    for domain in [*inputs.values(), *outputs.values(), *supplies.values(), *wells.values()]:
        if domain not in SUPPLIES:
            raise CellError(f"{name}: {domain} is no supply of the library")

    # An isolation cell names its data and enable inputs
    isolation = entry.get("isolation", {})
    if isolation:
        if sorted(isolation) != ["data", "enable"]:
            raise CellError(f"{name}: isolation gives {', '.join(sorted(isolation))}, not data and enable")
        for role, pin in isolation.items():
            if pin not in inputs:
                raise CellError(f"{name}: the isolation {role} pin {pin} is no input")
        if isolation["data"] == isolation["enable"]:
            raise CellError(f"{name}: the isolation data and enable pins are both {isolation['data']}")
    clamps = {pin: isolation["enable"] for pin in outputs} if isolation else {}
    return Cell(name, ports, inputs, outputs, supplies, wells, function, entry.get("shifter", ""), netlist,
                entry.get("config", "signoff/iface.toml"), isolation, clamps)

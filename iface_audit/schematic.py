# Schematic reader

import re
from dataclasses import dataclass
from pathlib import Path

SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}


class SchematicError(Exception):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    ng: int

    @property
    def finger(self):
        return self.w / self.ng


def _length(text, where):
    # Read a length in um from forms such as 1.5u, 450n or 0.45u
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([unm]?)", text.strip().lower())
    if not match:
        raise SchematicError(f"{where}: cannot read length {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def subckt_lines(path, subckt):
    # Give the number and words of each line inside one subcircuit; comments and blank lines are left out
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"no schematic at {path}")
    inside = seen = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1] == subckt
            seen = seen or inside
        elif head == ".ends":
            inside = False
        elif inside:
            yield number, words
    if not seen:
        raise SchematicError(f"{path} has no .subckt {subckt}")


def transistors(path, subckt):
    # Read the MOS devices of one subcircuit, by name
    path = Path(path)
    devices = {}
    for number, words in subckt_lines(path, subckt):
        if words[0].lower().startswith("m"):
            where = f"{path.name}:{number}"
            params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            if "m" in params:
                raise SchematicError(f"{where}: m= is not used in this library")
            if len(words) < 6 or "w" not in params or "l" not in params:
                raise SchematicError(f"{where}: device line needs four nodes, a model, w= and l=")
            devices[words[0]] = Transistor(
                words[0], *words[1:5], words[5], _length(params["w"], where),
                _length(params["l"], where), int(params.get("ng", "1")))
    if not devices:
        raise SchematicError(f"{path} has no devices in subcircuit {subckt}")
    return devices


def gates(devices, *names):
    # Give the (length, finger width) of every gate of the named devices, in order
    return [(devices[name].l, devices[name].finger) for name in names for _ in range(devices[name].ng)]

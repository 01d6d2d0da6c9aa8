# Domains file

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import KIT

SUPPLY_KINDS = ("VSS", "VDDL", "VDDH")
CELL_KINDS = ("function", "tie", "fill", "block")
DIRECTIONS = ("input", "output", "inout", "well")
EDGES = ("bottom", "top")


class DomainsError(Exception):
    pass


@dataclass(frozen=True)
class Supply:
    label: str
    kind: str
    volts: float

    @property
    def level(self):
        # Two supplies differ when their kind or voltage does
        return (self.kind, self.volts)

    def __str__(self):
        return f"{self.label} ({self.kind}, {self.volts:g} V)"


def split_name(name):
    # Split an entry name CELL/LABEL into (CELL, LABEL); a plain LABEL lies in the top cell
    if "/" in name:
        cell, text = name.split("/", 1)
        return cell, text
    return None, name


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    domain: Supply = None


@dataclass
class CellDomains:
    name: str
    kind: str
    row: bool
    supplies: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)
    rails: dict = field(default_factory=dict)
    ignore: tuple = ()

    @property
    def rail_supplies(self):
        # Give the rail supplies by label; a rail's label may be read though the cell lists no such supply
        return {supply.label: supply for supply in self.rails.values()}

    def supply_named(self, name):
        # Give the supply that a label names, from the cell's supplies or its rails
        return self.supplies.get(name) or self.rail_supplies.get(name)

    @property
    def inputs(self):
        return [pin for pin in self.pins.values() if pin.direction in ("input", "inout")]

    @property
    def wells(self):
        return [pin for pin in self.pins.values() if pin.direction == "well"]


@dataclass
class Domains:
    path: Path
    supplies: dict
    cells: dict

    def cell(self, name):
        if name not in self.cells:
            raise DomainsError(f"{self.path} gives no cell {name}")
        return self.cells[name]


def _table(value, where):
    if not isinstance(value, dict):
        raise DomainsError(f"{where} is not a table")
    return value


def _keys(table, allowed, where):
    unknown = sorted(set(table) - set(allowed))
    if unknown:
        raise DomainsError(f"{where} has unknown keys {', '.join(unknown)}")


def _supply(label, entry):
    where = f"supply {label}"
    _keys(_table(entry, where), ("supply", "volts"), where)
    kind, volts = entry.get("supply"), entry.get("volts")
    if kind not in SUPPLY_KINDS:
        raise DomainsError(f"{where}: supply {kind!r} is not one of {', '.join(SUPPLY_KINDS)}")
    if isinstance(volts, bool) or not isinstance(volts, (int, float)):
        raise DomainsError(f"{where}: volts {volts!r} is not a number")
    if (kind == "VSS") != (volts == 0):
        raise DomainsError(f"{where}: a {kind} supply at {volts} V")
    return Supply(label, kind, float(volts))


def _cell(name, entry, supplies):
    where = f"cell {name}"
    _keys(_table(entry, where), ("kind", "row", "supplies", "pins", "rails", "ignore"), where)
    kind = entry.get("kind")
    if kind not in CELL_KINDS:
        raise DomainsError(f"{where}: kind {kind!r} is not one of {', '.join(CELL_KINDS)}")
    row = entry.get("row", kind != "block")
    if not isinstance(row, bool) or (row and kind == "block"):
        raise DomainsError(f"{where}: row {row!r} does not suit a {kind} cell")
    labels = entry.get("supplies")
    if not isinstance(labels, list) or not labels:
        raise DomainsError(f"{where} lists no supplies")
    cell = CellDomains(name, kind, row, rails=_rails(entry.get("rails"), row, supplies, where),
                       ignore=_ignore(entry.get("ignore", []), where))
    for entry_name in labels:
        if not isinstance(entry_name, str):
            raise DomainsError(f"{where}: supply {entry_name!r} is not a name")
        _, label = split_name(entry_name)
        if label not in supplies:
            raise DomainsError(f"{where}: supply {label!r} is not in [supplies]")
        cell.supplies[entry_name] = supplies[label]
    by_label = {supply.label: supply for supply in cell.supplies.values()}

    # Pins, each with its direction and the supply of its domain
    for pin, value in _table(entry.get("pins", {}), f"{where} pins").items():
        pin_where = f"{where} pin {pin}"
        _keys(_table(value, pin_where), ("direction", "domain"), pin_where)
        direction, domain = value.get("direction"), value.get("domain")
        if direction not in DIRECTIONS:
            raise DomainsError(f"{pin_where}: direction {direction!r} is not one of {', '.join(DIRECTIONS)}")
        if split_name(pin)[1] in supplies:
            raise DomainsError(f"{pin_where} has the name of a supply")
        if domain is None:
            # A block input may take its domain from the slice pins it feeds
            if kind != "block" or direction not in ("input", "inout"):
                raise DomainsError(f"{pin_where} has no domain")
            cell.pins[pin] = Pin(pin, direction)
            continue
        if domain not in by_label:
            raise DomainsError(f"{pin_where}: domain {domain!r} is not a supply of the cell")
        cell.pins[pin] = Pin(pin, direction, by_label[domain])
    return cell


def _rails(value, row, supplies, where):
    # A row cell's entry gives the supply of each boundary rail; its label need not be among the cell's supplies
    if not row:
        if value is not None:
            raise DomainsError(f"{where}: rails given, but it is not a row cell")
        return {}
    if value is None:
        raise DomainsError(f"{where} is a row cell and gives no rails")
    _keys(_table(value, f"{where} rails"), EDGES, f"{where} rails")
    rails = {}
    for edge in EDGES:
        label = value.get(edge)
        if label not in supplies:
            raise DomainsError(f"{where}: {edge} rail {label!r} is not in [supplies]")
        rails[edge] = supplies[label]
    return rails


def _ignore(value, where):
    if not isinstance(value, list) or not all(isinstance(pattern, str) and pattern for pattern in value):
        raise DomainsError(f"{where}: ignore {value!r} is not a list of label names or patterns")
    return tuple(value)


def entry_text(name, kind, supplies, pins=(), row=None, rails=None, ignore=()):
    # Write one cell's entry; each pin is (name, direction, domain or None), rails are (bottom, top)
    lines = [f"[cells.{name}]", f'kind = "{kind}"']
    if row is not None:
        lines.append(f"row = {'true' if row else 'false'}")
    lines.append("supplies = [" + ", ".join(f'"{supply}"' for supply in supplies) + "]")
    if rails:
        lines.append(f'rails = {{bottom = "{rails[0]}", top = "{rails[1]}"}}')
    if ignore:
        lines.append("ignore = [" + ", ".join(f'"{pattern}"' for pattern in ignore) + "]")
    for pin, direction, domain in pins:
        fields = f'direction = "{direction}"' + (f', domain = "{domain}"' if domain else "")
        lines.append(f'pins."{pin}" = {{{fields}}}')
    return "\n".join(lines) + "\n"


def read(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DomainsError(f"cannot read domains file {path}: {error}") from error
    _keys(data, ("kit", "supplies", "cells"), str(path))
    if data.get("kit") != KIT:
        raise DomainsError(f"{path} names kit {data.get('kit')!r}; the deck reads {KIT} layouts only")
    supplies = {label: _supply(label, entry)
                for label, entry in _table(data.get("supplies", {}), "[supplies]").items()}
    if not supplies:
        raise DomainsError(f"{path} gives no supplies")
    cells = {name: _cell(name, entry, supplies) for name, entry in _table(data.get("cells", {}), "[cells]").items()}
    return Domains(path, supplies, cells)

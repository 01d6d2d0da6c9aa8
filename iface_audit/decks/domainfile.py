# Domains file

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import KIT

SUPPLY_KINDS = ("VSS", "VDDL", "VDDH")
CELL_KINDS = ("function", "tie", "fill", "block")
DIRECTIONS = ("input", "output", "inout", "well")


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
    _keys(_table(entry, where), ("kind", "row", "supplies", "pins"), where)
    kind = entry.get("kind")
    if kind not in CELL_KINDS:
        raise DomainsError(f"{where}: kind {kind!r} is not one of {', '.join(CELL_KINDS)}")
    row = entry.get("row", kind != "block")
    if not isinstance(row, bool) or (row and kind == "block"):
        raise DomainsError(f"{where}: row {row!r} does not suit a {kind} cell")
    labels = entry.get("supplies")
    if not isinstance(labels, list) or not labels:
        raise DomainsError(f"{where} lists no supplies")
    cell = CellDomains(name, kind, row)
    for label in labels:
        if label not in supplies:
            raise DomainsError(f"{where}: supply {label!r} is not in [supplies]")
        cell.supplies[label] = supplies[label]

    # Pins, each with its direction and the supply of its domain
    for pin, value in _table(entry.get("pins", {}), f"{where} pins").items():
        pin_where = f"{where} pin {pin}"
        _keys(_table(value, pin_where), ("direction", "domain"), pin_where)
        direction, domain = value.get("direction"), value.get("domain")
        if direction not in DIRECTIONS:
            raise DomainsError(f"{pin_where}: direction {direction!r} is not one of {', '.join(DIRECTIONS)}")
        if pin in supplies:
            raise DomainsError(f"{pin_where} has the name of a supply")
        if domain is None:
            # A block input may take its domain from the slice pins it feeds
            if kind != "block" or direction not in ("input", "inout"):
                raise DomainsError(f"{pin_where} has no domain")
            cell.pins[pin] = Pin(pin, direction)
            continue
        if domain not in cell.supplies:
            raise DomainsError(f"{pin_where}: domain {domain!r} is not a supply of the cell")
        cell.pins[pin] = Pin(pin, direction, cell.supplies[domain])
    return cell


def entry_text(name, kind, supplies, pins=(), row=None):
    # Write one cell's entry; each pin is (name, direction, domain or None)
    lines = [f"[cells.{name}]", f'kind = "{kind}"']
    if row is not None:
        lines.append(f"row = {'true' if row else 'false'}")
    lines.append("supplies = [" + ", ".join(f'"{supply}"' for supply in supplies) + "]")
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

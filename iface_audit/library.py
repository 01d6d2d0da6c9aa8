# Cell table

from dataclasses import dataclass, field
from pathlib import Path

from .decks.domainfile import read

ROOT = Path(__file__).resolve().parent.parent
DOMAINS_FILE = ROOT / "cells" / "domains.toml"

SUPPLY_USE = {"VSS": "GROUND", "VDDL": "POWER", "VDDH": "POWER"}

# LEF class of each kind of slice
LEF_CLASS = {"function": "CORE", "tap": "CORE WELLTAP", "end": "CORE WELLTAP", "fill": "CORE SPACER"}

# The row end is a tie cell with a frame of its own
END_CELLS = {"iface_end"}


@dataclass(frozen=True)
class CellInfo:
    kind: str
    inputs: dict = field(default_factory=dict)
    outputs: dict = field(default_factory=dict)

    @property
    def signals(self):
        return {**self.inputs, **self.outputs}

    @property
    def well_ports(self):
        # Slices without ties bring their wells and substrate out as ports
        return self.kind == "function"


def _cells():
    # Read each cell's kind and signal pins with their domains from the domains file
    table = {}
    for name, cell in read(DOMAINS_FILE).cells.items():
        kind = {"tie": "end" if name in END_CELLS else "tap"}.get(cell.kind, cell.kind)
        pins = cell.pins.values()
        table[name] = CellInfo(kind, inputs={pin.name: pin.domain.label for pin in pins if pin.direction == "input"},
                               outputs={pin.name: pin.domain.label for pin in pins if pin.direction == "output"})
    return table


CELLS = _cells()


class UnknownCell(KeyError):
    pass


def cell_info(name):
    if name not in CELLS:
        raise UnknownCell(f"unknown cell {name}: not in {DOMAINS_FILE.name}")
    return CELLS[name]

# Cell table

from dataclasses import dataclass, field

SUPPLY_USE = {"VSS": "GROUND", "VDDL": "POWER", "VDDH": "POWER"}

# LEF class of each kind of slice
LEF_CLASS = {"function": "CORE", "tap": "CORE WELLTAP", "end": "CORE WELLTAP", "fill": "CORE SPACER"}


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


# Inputs and outputs with the supply domain of each
CELLS = {
    "iface_lsup_1": CellInfo("function", inputs={"A": "VDDL"}, outputs={"X": "VDDH"}),
    "iface_tap": CellInfo("tap"),
    "iface_end": CellInfo("end"),
    "iface_fill_1": CellInfo("fill"),
    "iface_fill_2": CellInfo("fill"),
    "iface_fill_4": CellInfo("fill"),
}


class UnknownCell(KeyError):
    pass


def cell_info(name):
    if name not in CELLS:
        raise UnknownCell(f"unknown cell {name}: not in the cell table")
    return CELLS[name]

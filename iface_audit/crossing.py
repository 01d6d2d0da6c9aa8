# Crossing netlist of the routed block

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .decks.domainfile import entry_text, read
from .library import DOMAINS_FILE, UnknownCell, cell_info

ROOT = Path(__file__).resolve().parent.parent
TOP = "iface_routed"
DESCRIPTION = ROOT / "flow" / "routed" / "crossing.toml"


class CrossingError(Exception):
    pass


@dataclass(frozen=True)
class Isolation:
    # Isolation slices behind some bits of one cell's output, sharing one enable port
    cell: str
    behind: str
    output: str
    bits: tuple
    data: str
    enable: str


@dataclass(frozen=True)
class Crossing:
    bits: int
    isolation: Isolation = None


def _toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"no {what} at {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{path} is not TOML: {error}") from None


def row_cells(config):
    # Read the row cells of a signoff configuration, in its order
    settings = _toml(config, "configuration")
    names = settings.get("library", {}).get("cells")
    if not names:
        raise CrossingError(f"{config} lists no [library] cells")
    rows = {entry["name"]: entry.get("row", True) for entry in settings.get("cell", []) if "name" in entry}
    return [name for name in names if rows.get(name, True)]


def _info(name):
    try:
        return cell_info(name)
    except UnknownCell as error:
        raise CrossingError(str(error)) from None


def _isolation(entry, bits, where):
    # Check an isolation entry against the cells it names
    unknown = set(entry) - {"cell", "behind", "bits", "data", "enable"}
    if unknown:
        raise CrossingError(f"{where}: unknown key {', '.join(sorted(unknown))}")
    for key in ("cell", "behind", "bits", "data", "enable"):
        if key not in entry:
            raise CrossingError(f"{where} names no {key}")
    cell, behind = _info(entry["cell"]), _info(entry["behind"])
    if sorted(cell.inputs) != sorted({entry["data"], entry["enable"]}) or entry["data"] == entry["enable"]:
        raise CrossingError(f"{where}: data {entry['data']} and enable {entry['enable']} are not the inputs "
                            f"{', '.join(sorted(cell.inputs))} of {entry['cell']}")
    if len(cell.outputs) != 1 or len(behind.outputs) != 1:
        raise CrossingError(f"{where}: {entry['cell']} and {entry['behind']} need one output each")
    output = next(iter(behind.outputs))
    if behind.outputs[output] != cell.inputs[entry["data"]]:
        raise CrossingError(f"{where}: {entry['behind']} drives {output} on {behind.outputs[output]}, "
                            f"but {entry['cell']} takes {entry['data']} on {cell.inputs[entry['data']]}")
    chosen = entry["bits"]
    if not isinstance(chosen, list) or not chosen or len(set(chosen)) != len(chosen) \
            or not all(isinstance(bit, int) and 0 <= bit < bits for bit in chosen):
        raise CrossingError(f"{where}: bits must be distinct bits from 0 to {bits - 1}, not {chosen}")
    return Isolation(entry["cell"], entry["behind"], output, tuple(sorted(chosen)), entry["data"], entry["enable"])


def description(path=DESCRIPTION):
    # Read the block's bit count and its isolation
    data = _toml(path, "crossing description")
    unknown = set(data) - {"bits", "isolation"}
    if unknown:
        raise CrossingError(f"{path}: unknown key {', '.join(sorted(unknown))}")
    bits = data.get("bits")
    if not isinstance(bits, int) or bits < 1:
        raise CrossingError(f"{path}: bits must be a whole number of at least 1, not {bits!r}")
    isolation = _isolation(data["isolation"], bits, f"{path} [isolation]") if "isolation" in data else None
    return Crossing(bits, isolation)


def _short(name):
    return name.removeprefix("iface_")


def _plain(names, isolation):
    # The row cells with signal pins that get one instance a bit of their own
    plain = [name for name in names if _info(name).signals and not (isolation and name == isolation.cell)]
    if isolation:
        for name in (isolation.cell, isolation.behind):
            if name not in names:
                raise CrossingError(f"the isolation names {name}, which is no row cell of the block")
    return plain


def netlist(names, crossing=Crossing(8)):
    # Give each row cell one instance a bit, each pin its own bus, and the isolation its one enable port
    bits, isolation = crossing.bits, crossing.isolation
    ports, declarations, wires, instances = [], [], [], []
    for name in _plain(names, isolation):
        info = _info(name)
        short = _short(name)
        for pin in info.signals:
            direction = "input" if pin in info.inputs else "output"
            ports.append(f"{short}_{pin}")
            declarations.append(f"  {direction} [{bits - 1}:0] {short}_{pin};")
        for bit in range(bits):
            held = isolation and name == isolation.behind and bit in isolation.bits
            nets = {pin: f"{short}_{pin}[{bit}]" for pin in info.signals}
            if held:
                nets[isolation.output] = f"{short}_{isolation.output}_raw_{bit}"
                wires.append(f"  wire {nets[isolation.output]};")
            instances.append(f"  {name} {short}_{bit} ({', '.join(f'.{pin}({net})' for pin, net in nets.items())});")

            # Hold the bit's output behind the isolation slice
            if held:
                output = next(iter(_info(isolation.cell).outputs))
                instances.append(f"  {isolation.cell} {_short(isolation.cell)}_{bit} "
                                 f"(.{isolation.data}({nets[isolation.output]}), "
                                 f".{isolation.enable}({isolation.enable}), "
                                 f".{output}({short}_{isolation.output}[{bit}]));")
    if not instances:
        raise CrossingError("no row cell has a signal pin, so the block would be empty")
    if isolation:
        ports.append(isolation.enable)
        declarations.append(f"  input {isolation.enable};")
    return "\n".join([
        f"// {TOP}: {bits}-bit crossing of every row cell, written by iface_audit.crossing; do not edit",
        f"module {TOP} ({', '.join(ports)});",
        *declarations,
        *wires,
        "",
        *instances,
        "endmodule",
        "",
    ])


def domains_entry(names, crossing=Crossing(8)):
    # Give the block's domains entry: inputs take their domain from the slice pins they feed
    bits, isolation = crossing.bits, crossing.isolation
    supplies, pins = set(), []
    library = read(DOMAINS_FILE)
    for name in _plain(names, isolation) + ([isolation.cell] if isolation else []):
        supplies |= set(library.cell(name).supplies)
    for name in _plain(names, isolation):
        info = _info(name)
        short = _short(name)
        for bit in range(bits):
            pins += [(f"{short}_{pin}[{bit}]", "input", None) for pin in info.inputs]
            outputs = dict(info.outputs)
            if isolation and name == isolation.behind and bit in isolation.bits:
                outputs[isolation.output] = next(iter(_info(isolation.cell).outputs.values()))
            pins += [(f"{short}_{pin}[{bit}]", "output", domain) for pin, domain in outputs.items()]
    if isolation:
        pins.append((isolation.enable, "input", None))
    order = [supply for supply in library.supplies if supply in supplies]
    return f"\n# {TOP}, written by iface_audit.crossing; do not edit\n" + entry_text(TOP, "block", order, pins)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the routed block's crossing netlist")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "iface.toml"))
    parser.add_argument("--crossing", default=str(DESCRIPTION), help="bits and isolation of the block")
    parser.add_argument("--out", default=str(ROOT / "build" / "routed" / f"{TOP}.v"))
    parser.add_argument("--domains", help="also write the library's domains file with the block's entry here")
    args = parser.parse_args(argv)
    try:
        names = row_cells(args.config)
        crossing = description(args.crossing)
        text = netlist(names, crossing)
        entry = domains_entry(names, crossing) if args.domains else ""
    except CrossingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}: {text.count(' (.')} instances")

    if args.domains:
        domains = Path(args.domains)
        domains.write_text(DOMAINS_FILE.read_text() + entry)
        print(f"wrote {domains}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

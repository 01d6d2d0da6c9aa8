# Crossing netlist of the routed block

import argparse
import sys
import tomllib
from pathlib import Path

from .decks.domainfile import entry_text, read
from .library import DOMAINS_FILE, UnknownCell, cell_info

ROOT = Path(__file__).resolve().parent.parent
TOP = "iface_routed"
BITS = 8


class CrossingError(Exception):
    pass


def row_cells(config):
    # Read the row cells of a signoff configuration, in its order
    path = Path(config)
    if not path.is_file():
        raise CrossingError(f"no configuration at {path}")
    try:
        settings = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{path} is not TOML: {error}") from None
    names = settings.get("library", {}).get("cells")
    if not names:
        raise CrossingError(f"{path} lists no [library] cells")
    rows = {entry["name"]: entry.get("row", True) for entry in settings.get("cell", []) if "name" in entry}
    return [name for name in names if rows.get(name, True)]


def netlist(names, bits=BITS):
    # Give each row cell with signal pins one instance a bit, each pin its own bus
    ports, declarations, instances = [], [], []
    for name in names:
        try:
            info = cell_info(name)
        except UnknownCell as error:
            raise CrossingError(str(error)) from None
        if not info.signals:
            continue
        short = name.removeprefix("iface_")
        for pin in info.signals:
            direction = "input" if pin in info.inputs else "output"
            ports.append(f"{short}_{pin}")
            declarations.append(f"  {direction} [{bits - 1}:0] {short}_{pin};")
        for bit in range(bits):
            connections = ", ".join(f".{pin}({short}_{pin}[{bit}])" for pin in info.signals)
            instances.append(f"  {name} {short}_{bit} ({connections});")
    if not instances:
        raise CrossingError("no row cell has a signal pin, so the block would be empty")
    return "\n".join([
        f"// {TOP}: {bits}-bit crossing of every row cell, written by iface_audit.crossing; do not edit",
        f"module {TOP} ({', '.join(ports)});",
        *declarations,
        "",
        *instances,
        "endmodule",
        "",
    ])


def domains_entry(names, bits=BITS):
    # Give the block's domains entry: inputs take their domain from the slice pins they feed
    supplies, pins = set(), []
    library = read(DOMAINS_FILE)
    for name in names:
        info = cell_info(name)
        supplies |= set(library.cell(name).supplies)
        short = name.removeprefix("iface_")
        for bit in range(bits):
            pins += [(f"{short}_{pin}[{bit}]", "input", None) for pin in info.inputs]
            pins += [(f"{short}_{pin}[{bit}]", "output", domain) for pin, domain in info.outputs.items()]
    order = [supply for supply in library.supplies if supply in supplies]
    return f"\n# {TOP}, written by iface_audit.crossing; do not edit\n" + entry_text(TOP, "block", order, pins)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the routed block's crossing netlist")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "iface.toml"))
    parser.add_argument("--out", default=str(ROOT / "build" / "routed" / f"{TOP}.v"))
    parser.add_argument("--domains", help="also write the library's domains file with the block's entry here")
    args = parser.parse_args(argv)
    try:
        names = row_cells(args.config)
        text = netlist(names)
    except CrossingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}: {text.count(' (.')} instances")

    if args.domains:
        domains = Path(args.domains)
        domains.write_text(DOMAINS_FILE.read_text() + domains_entry(names))
        print(f"wrote {domains}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

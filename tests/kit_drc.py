# Kit DRC runner for test cases

import os
import re
import subprocess
from pathlib import Path

from iface_audit import frame
from iface_audit.kit import kit_root

FRONT_END = ["no_beol=true", "no_offgrid=true", "no_angle=true", "no_pin=true", "no_forbidden=true"]


def run(gds, top, work, front_end=True):
    # Run the kit's main deck, on the front-end layers alone unless asked, and count each rule's markers
    deck = kit_root() / "libs.tech" / "klayout" / "tech" / "drc" / "ihp-sg13g2.drc"
    report = Path(work) / f"{top}.lyrdb"
    command = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"topcell={top}",
               "-rd", f"report={report}", "-rd", "run_mode=deep", "-rd", "threads=1"]
    for option in FRONT_END if front_end else ():
        command += ["-rd", option]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=600,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    if result.returncode != 0 or not report.is_file():
        raise RuntimeError(f"kit DRC failed on {top}: {result.stderr[-2000:]}")
    counts = {}
    for rule in re.findall(r"<category>'([^<']+)'</category>", report.read_text()):
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def run_case(make, work):
    # Write one case's layout and run the kit's deck on it
    layout = frame.new_layout()
    cell = make(layout)
    gds = Path(work) / f"{cell.name}.gds"
    layout.write(str(gds))
    counts = run(gds, cell.name, work)
    print(f"{cell.name}: kit deck says {counts or 'nothing'}")
    return counts

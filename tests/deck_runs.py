# Domains deck runner for test cases

import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from iface_audit import frame

ROOT = Path(__file__).resolve().parent.parent


@dataclass
class Run:
    code: int
    findings: list
    report: str
    stderr: str

    @property
    def checks(self):
        return [check for check, _ in self.findings]


def run_deck(make, work, domains):
    # Write the case, then run the deck on it in its own process with the domains file given
    layout = frame.new_layout()
    cell = make(layout)
    gds = work / f"{cell.name}.gds"
    layout.write(str(gds))
    out = work / "domains"
    command = [sys.executable, "-m", "iface_audit.decks.domains", str(gds), cell.name,
               "--domains", str(domains), "--out", str(out)]
    print(f"{cell.name}: running the domains deck")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    print(f"{cell.name}: exit {result.returncode}")

    # Read each printed finding as (check, message)
    findings = [tuple(line.strip().split(": ", 1)) for line in result.stdout.splitlines() if line.startswith("  ")]
    report = out / f"{cell.name}.txt"
    return Run(result.returncode, findings, report.read_text() if report.is_file() else "", result.stderr)


def section(report, title):
    # Give the lines of one report section, up to the next blank line
    lines = report.splitlines()
    start = lines.index(f"{title}:") + 1
    end = lines.index("", start) if "" in lines[start:] else len(lines)
    return lines[start:end]


def devices(report):
    # Read the report's device counts, such as "devices: rppd 1, sg13_lv_nmos 1"
    line = next(line for line in section(report, "read") if line.strip().startswith("devices:"))
    listed = line.split(":", 1)[1].strip()
    if listed == "none":
        return {}
    return {model: int(count) for model, count in (item.split() for item in listed.split(", "))}


def ignored(report):
    # Give the texts of the report's ignored text section
    texts = set()
    for line in section(report, "ignored text"):
        texts |= set(line.split("): ", 1)[-1].split(", "))
    return texts

# Deck time beside the kit's DRC

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .kit import KIT, KitError, kit_root

FULL, QUARTER = "iface_chip", "iface_chip_quarter"

# Figures of the deck at chip scale
# Hold the generated chip to 0.07 of the kit's DRC, since a real chip ran slower per step than this one.
DECK_OVER_KIT_MOST = 0.07
FULL_OVER_QUARTER_MOST = 4.5

WALL = re.compile(r"Elapsed \(wall clock\) time \(h:mm:ss or m:ss\): (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)")
PEAK = re.compile(r"Maximum resident set size \(kbytes\): (\d+)")


class BenchError(Exception):
    pass


@dataclass
class Run:
    seconds: float
    megabytes: float


def parse_time(text):
    # Read wall time and peak memory from the report of /usr/bin/time -v
    wall, peak = WALL.search(text), PEAK.search(text)
    if wall is None or peak is None:
        raise BenchError("no wall time or peak memory in the output of /usr/bin/time -v")
    hours, minutes, seconds = wall.groups()
    return Run(int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds), int(peak.group(1)) / 1024)


def median(values):
    ordered = sorted(values)
    if not ordered:
        raise BenchError("no runs to take a median of")
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2


def verdict(value, most):
    return "met" if value <= most else "not met"


def timed(command, log, allowed):
    # Run one command under /usr/bin/time -v, keeping its output, and fail on an exit code it should not give
    with open(log, "w") as handle:
        result = subprocess.run(["/usr/bin/time", "-v", *command], stdout=handle, stderr=subprocess.STDOUT)
    text = Path(log).read_text()
    if result.returncode not in allowed:
        raise BenchError(f"{command[0]} exited {result.returncode}; see {log}")
    return parse_time(text)


def commands(folder, top):
    # Give the deck's and the kit DRC's command on one layout, each on one thread
    gds = folder / f"{top}.gds"
    if not gds.is_file():
        raise BenchError(f"{gds} is missing; write it with tests/cases/chip.py")
    deck = [sys.executable, "-m", "iface_audit.decks.domains", str(gds), top, "--domains",
            str(folder / "domains.toml"), "--out", str(folder / "deck")]
    kit_deck = kit_root() / "libs.tech" / "klayout" / "tech" / "drc" / f"{KIT}.drc"
    kit = ["klayout", "-b", "-r", str(kit_deck), "-rd", f"input={gds}", "-rd", f"topcell={top}",
           "-rd", "threads=1", "-rd", f"run_dir={folder / ('kit_drc_' + top)}",
           "-rd", f"report={folder / ('kit_drc_' + top + '.lyrdb')}"]
    return deck, kit


def measure(folder, top, runs):
    # Alternate the deck and the kit DRC, so that both see the same drift of the machine
    deck, kit = commands(folder, top)
    deck_runs, kit_runs = [], []
    for index in range(runs):
        print(f"{top}: run {index + 1} of {runs}: deck", flush=True)
        deck_runs.append(timed(deck, folder / f"{top}_deck_{index}.log", allowed=(0, 1)))
        print(f"{top}: run {index + 1} of {runs}: kit DRC", flush=True)
        kit_runs.append(timed(kit, folder / f"{top}_kit_{index}.log", allowed=(0,)))
    return ([median([run.seconds for run in found]) for found in (deck_runs, kit_runs)],
            [median([run.megabytes for run in found]) for found in (deck_runs, kit_runs)])


def table(results):
    # Give the report lines: times, memory and the figures against their limits
    (full_times, full_memory), (quarter_times, quarter_memory) = results[FULL], results[QUARTER]
    lines = [f"{'layout':<20}{'deck s':>9}{'kit s':>9}{'deck/kit':>10}{'deck MB':>9}{'kit MB':>9}"]
    for top, (times, memory) in results.items():
        lines.append(f"{top:<20}{times[0]:>9.2f}{times[1]:>9.2f}{times[0] / times[1]:>10.3f}"
                     f"{memory[0]:>9.0f}{memory[1]:>9.0f}")
    over_kit = full_times[0] / full_times[1]
    growth = full_times[0] / quarter_times[0]
    lines += ["", f"deck over kit DRC on {FULL}: {over_kit:.3f}, at most {DECK_OVER_KIT_MOST:g}: "
                  f"{verdict(over_kit, DECK_OVER_KIT_MOST)}",
              f"deck on {FULL} over deck on {QUARTER}: {growth:.2f}, at most {FULL_OVER_QUARTER_MOST:g}: "
              f"{verdict(growth, FULL_OVER_QUARTER_MOST)}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time the domains deck beside the kit's DRC on the chip-sized case")
    parser.add_argument("folder", help="folder holding the layouts and domains file that tests/cases/chip.py writes")
    parser.add_argument("--runs", type=int, default=3, help="runs of each command; the median is reported")
    args = parser.parse_args(argv)
    if args.runs < 1:
        parser.error("--runs must be at least 1")
    folder = Path(args.folder).resolve()
    try:
        results = {top: measure(folder, top, args.runs) for top in (FULL, QUARTER)}
    except (BenchError, KitError, OSError) as error:
        print(f"bench: cannot measure: {error}", file=sys.stderr)
        return 2
    lines = [f"medians of {args.runs} alternating whole-process runs, one thread each", ""] + table(results)
    (folder / "bench.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

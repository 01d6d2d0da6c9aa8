# ngspice runs and their output

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from iface_audit.kit import kit_root

# ngspice has no time-out of its own; a run is stopped past this many seconds of one core
CPU_SECONDS = 600

MODELS = ("cornerMOSlv.lib", "cornerMOShv.lib")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

ERROR = re.compile(r"^\s*(?:error\b|fatal\b)|error:|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|is not a valid .* line|unable to open|"
                   r"^undefined parameter|too (?:few|many) parameters for subcircuit|could not find a valid modelname",
                   re.IGNORECASE | re.MULTILINE)
PRINTED = re.compile(r"^\s*([A-Za-z_][\w.]*(?:\([^)]*\))?)\s*=\s*(\S+)\s*$")


class SpiceError(Exception):
    pass


def header(corner):
    # Load the kit's MOS models of the corner, as signoff does for every deck
    folder = kit_root() / "libs.tech" / "ngspice" / "models"
    lines = [f".lib {folder / name} mos_{corner['process']}" for name in MODELS]
    lines += [".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']} vddh={corner['vddh']}"]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def run(folder, deck):
    # Run one deck in its own folder with one thread, and fail on any error in its log
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(deck)
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    command = f"ulimit -t {CPU_SECONDS}; exec ngspice -b run.sp"
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["bash", "-c", command], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode} in {folder}")
    found = ERROR.search(text)
    if found:
        line = text[found.start():].split("\n", 1)[0].strip()
        raise SpiceError(f"ngspice reported '{line}' in {folder}")
    return text


def read_table(path):
    # Read a wrdata file written with one time column and vector names: {name: [values]}
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no waveform file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise SpiceError(f"waveform file {path} holds no data")
    names = lines[0]
    columns = [[] for _ in names]
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise SpiceError(f"{path} line {number} has {len(words)} values for {len(names)} names")
        for column, word in zip(columns, words):
            try:
                value = float(word)
            except ValueError:
                raise SpiceError(f"{path} line {number}: '{word}' is no number") from None
            if not math.isfinite(value):
                raise SpiceError(f"{path} line {number}: {word}")
            column.append(value)
    return dict(zip(names, columns))


def printed(text, names):
    # Read values that ngspice's print wrote as 'name = value', in order, for each name asked
    found = {name: [] for name in names}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1).lower() in found:
            try:
                value = float(match.group(2))
            except ValueError:
                raise SpiceError(f"ngspice printed '{line.strip()}'") from None
            if not math.isfinite(value):
                raise SpiceError(f"ngspice printed '{line.strip()}'")
            found[match.group(1).lower()].append(value)
    return found

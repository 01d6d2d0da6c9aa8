# Domains deck errors

import shutil
import subprocess
import sys
from pathlib import Path

from iface_audit.decks.domains import INTERNAL

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "check_raises.patch"


def test_a_deck_bug_is_an_internal_error_and_no_finding(tmp_path):
    # Apply the planted bug to a copy of the package and run the copy on a built cell
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "iface_audit", copy / "iface_audit", ignore=shutil.ignore_patterns("__pycache__"))
    print(f"applying {PATCH.name} to a copy")
    subprocess.run(["git", "apply", str(PATCH)], cwd=copy, check=True, timeout=60)
    out = tmp_path / "out"
    command = [sys.executable, "-m", "iface_audit.decks.domains", str(ROOT / "build" / "gds" / "iface_lsup_1.gds"),
               "iface_lsup_1", "--domains", str(ROOT / "cells" / "domains.toml"), "--out", str(out)]
    result = subprocess.run(command, cwd=copy, capture_output=True, text=True, timeout=300)
    print(f"exit {result.returncode}\n{result.stdout}{result.stderr}")
    assert result.returncode == INTERNAL
    assert "iface_lsup_1: domains deck internal error" in result.stderr

    # Check that the report holds the traceback down to the raise, and passes no check
    report = (out / "iface_lsup_1.txt").read_text()
    assert "internal error, a bug of the deck:" in report
    assert 'raise KeyError("deliberate test bug in check_well_spacing")' in report
    assert report.rstrip().endswith("result: internal error, no check passed")
    assert not (out / "iface_lsup_1.lyrdb").exists()

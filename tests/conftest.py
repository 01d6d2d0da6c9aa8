# Test setup

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

# The environment's PDK names another kit
os.environ["PDK"] = "ihp-sg13g2"

#!/usr/bin/env python3
"""Whole-circuit figures from osc.dat"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oscillator import osc  # noqa: E402

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
print(f"osc_post: reading {folder / 'osc.dat'}", file=sys.stderr)
osc.report(osc.analyse(folder / "osc.dat"))

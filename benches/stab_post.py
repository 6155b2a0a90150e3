#!/usr/bin/env python3
"""Phase margins from stab.dat"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oscillator import stability  # noqa: E402
from oscillator.waveform import read_table  # noqa: E402

LOOPS = ["follow", "invert", "convert", "refgen", "servo"]

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
print(f"stab_post: reading {folder / 'stab.dat'}", file=sys.stderr)
freq, columns = read_table(folder / "stab.dat", [f"{loop}_{part}" for loop in LOOPS for part in ("re", "im")])
margins = {}
for loop in LOOPS:
    closed = columns[f"{loop}_re"] + 1j * columns[f"{loop}_im"]
    margins[loop], crossing = stability.phase_margin(freq, stability.loop_gain(closed))
    print(f"pm_{loop}_deg = {margins[loop]:.6g}")
    print(f"fu_{loop}_mhz = {crossing / 1e6:.6g}")
print(f"pm_deg = {min(margins.values()):.6g}")

#!/usr/bin/env python3
"""Frequency drift with the code trimmed at 27 C and 3.3 V"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oscillator import bench, trim  # noqa: E402

header, netlist, folder = bench.environment()

# trim at 27 C and 3.3 V on this process corner
freq_mid, code = bench.trimmed(folder, header, netlist, temp=27, vdd=3.3)
print(f"drift: trimmed to code {code} from {freq_mid / 1e6:.4f} MHz", file=sys.stderr)

# hold the code at the row's temperature and supply
freq = bench.frequency(folder / "held", header, netlist, code)

print(f"code = {code}")
print(f"f_held_mhz = {freq / 1e6:.6g}")
print(f"dev_pct = {abs(trim.error_pct(freq)):.6g}")

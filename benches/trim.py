#!/usr/bin/env python3
"""One-step trim at the corner's own conditions"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oscillator import bench, trim  # noqa: E402

header, netlist, folder = bench.environment()

# measure at mid code, pick the code, verify
freq_mid, code = bench.trimmed(folder, header, netlist)
print(f"trim: {freq_mid / 1e6:.4f} MHz at code 16, code {code}", file=sys.stderr)
freq = bench.frequency(folder / f"code{code}", header, netlist, code)

print(f"f_mid_mhz = {freq_mid / 1e6:.6g}")
print(f"code = {code}")
print(f"f_trim_mhz = {freq / 1e6:.6g}")
print(f"err_pct = {abs(trim.error_pct(freq)):.6g}")

#!/usr/bin/env python3
"""B law of both integrators at the ends of the code range"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from oscillator import bench, loopmodel, modelrun, spice  # noqa: E402

# Code 0 and 31 hold the ends of the law and code 15 every binary group, so
# a wrong group shows at 15 or 31 and a wrong offset group at 0.
CODES = (0, 15, 16, 31)

header, netlist, folder = bench.environment()

try:
    codes = np.array(CODES)
    gains = modelrun.b_law(folder, header, netlist, codes)
    gain1, gain2 = gains[:, 0], gains[:, 1]
    first, first_code = loopmodel.b_law_error_pct(codes, gain1)
    second, second_code = loopmodel.b_law_error_pct(codes, gain2)
    match = loopmodel.match_pct(gain1, gain2)
except (spice.SimulationError, loopmodel.ModelError) as error:
    sys.exit(f"blaw: {error}")

worst, code = max((first, first_code), (second, second_code), key=lambda item: abs(item[0]))
print(f"err_pct = {abs(worst):.6g}")
print(f"err_signed_pct = {worst:.6g}")
print(f"err_code = {code}")
print(f"b1_err_pct = {first:.6g}")
print(f"b2_err_pct = {second:.6g}")
mid = CODES.index(16)
print(f"b1_code16 = {gain1[mid]:.6g}")
print(f"b2_code16 = {gain2[mid]:.6g}")
print(f"match_pct = {abs(match):.6g}")

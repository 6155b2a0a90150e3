#!/usr/bin/env python3
"""Offset servo range against its need at one corner"""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oscillator import bench, servo, spice  # noqa: E402

SAMPLES = 30

header, netlist, folder = bench.environment()

# The extracted core is one flat cell, so the need bench opens the servos in
# the schematic core, as make servo-range does, with signoff's dac, bias and
# refgen.
try:
    point = servo.corner_ratio(folder, header.read_text(), SAMPLES, netlist=netlist)
except (servo.ServoError, spice.SimulationError, OSError) as error:
    sys.exit(f"servorange: {error}")

for name in ("vctl", "need_i_ua", "need_q_ua", "range_i_ua", "range_q_ua", "sigma_i_ua", "sigma_q_ua",
             "ratio_i", "ratio_q"):
    print(f"{name} = {point[name]:.6g}")
used = resource.getrusage(resource.RUSAGE_CHILDREN)
print(f"servorange: {SAMPLES} samples, {used.ru_utime + used.ru_stime:.1f} s of ngspice CPU", file=sys.stderr)

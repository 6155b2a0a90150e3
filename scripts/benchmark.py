#!/usr/bin/env python3
"""Single-thread CPU time of one 100 us whole-circuit run at tt"""

import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oscillator import corners, spice  # noqa: E402

folder = corners.ROOT / "build" / "benchmark"
deck = corners.ROOT / "benches" / "osc.sp"
print("benchmark: one osc run at tt, ngspice on one thread")
start = time.monotonic()
spice.run(folder, "SPRY-QUADRATURE benchmark", corners.header("tt"), spice.body(deck))
wall = time.monotonic() - start
cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
print(f"osc_cpu_s = {cpu:.1f}")
print(f"osc_wall_s = {wall:.1f}")

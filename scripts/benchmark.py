#!/usr/bin/env python3
"""Single-thread CPU time of one 100 us whole-circuit run at tt on the extracted core"""

import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oscillator import corners, spice  # noqa: E402

folder = corners.ROOT / "build" / "benchmark"
deck = corners.ROOT / "benches" / "osc.sp"
extracted = corners.ROOT / "build" / "extracted" / "core_merged.spice"
if not extracted.is_file():
    sys.exit(f"benchmark: {extracted} is missing; run make layout first")
print("benchmark: one osc run at tt on the extracted core, ngspice on one thread")
start = time.monotonic()
spice.run(folder, "SPRY-QUADRATURE benchmark", corners.header("tt"), spice.body(deck, extracted))
wall = time.monotonic() - start
cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
print(f"osc_cpu_s = {cpu:.1f}")
print(f"osc_wall_s = {wall:.1f}")

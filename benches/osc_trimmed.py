#!/usr/bin/env python3
"""Whole-circuit figures at the code that the trim picks"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oscillator import bench, osc  # noqa: E402

header, netlist, folder = bench.environment()

freq_mid, code = bench.trimmed(folder, header, netlist)
print(f"osc_trimmed: code {code} from {freq_mid / 1e6:.4f} MHz at code 16", file=sys.stderr)
run = bench.simulate(folder / f"code{code}", header, netlist, code)

figures = osc.analyse(run / "osc.dat")
figures["code"] = code
osc.report(figures)

#!/usr/bin/env python3
"""Quadrature relation from integ.dat"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oscillator import openloop  # noqa: E402
from oscillator.waveform import read_table  # noqa: E402

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
print(f"integ_post: reading {folder / 'integ.dat'}", file=sys.stderr)
freq, columns = read_table(folder / "integ.dat", ["loop_re", "loop_im", "i_re", "i_im", "q_re", "q_im"])
loop = columns["loop_re"] + 1j * columns["loop_im"]
in_phase = columns["i_re"] + 1j * columns["i_im"]
quadrature = columns["q_re"] + 1j * columns["q_im"]
error, ratio, crossing = openloop.quadrature(freq, loop, in_phase, quadrature)
print(f"phase_err_deg = {error:.6g}")
print(f"iq_ratio = {ratio:.6g}")
print(f"f_unity_mhz = {crossing / 1e6:.6g}")

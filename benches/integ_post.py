#!/usr/bin/env python3
"""Quadrature relation from the integrator benches"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oscillator import openloop  # noqa: E402
from oscillator.waveform import read_table  # noqa: E402

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
print(f"integ_post: reading {folder}/integ1.dat, integ2a.dat and integ2b.dat", file=sys.stderr)
freq, first = read_table(folder / "integ1.dat", ["i_re", "i_im", "h1_re", "h1_im"])
freq_a, second = read_table(folder / "integ2a.dat", ["q_re", "q_im", "ya_re", "ya_im"])
freq_b, third = read_table(folder / "integ2b.dat", ["yb_re", "yb_im"])
if len(freq_a) != len(freq) or len(freq_b) != len(freq) or max(abs(freq_a - freq)) > 0 or max(abs(freq_b - freq)) > 0:
    sys.exit("integ_post: the three runs have different frequency axes")


def pair(columns, name):
    return columns[f"{name}_re"] + 1j * columns[f"{name}_im"]


error, ratio, where, mix = openloop.quadrature(
    freq, pair(first, "h1"), pair(second, "ya"), pair(third, "yb"), pair(first, "i"), pair(second, "q"))
print(f"phase_err_deg = {abs(error):.6g}")
print(f"phase_err_signed_deg = {error:.6g}")
print(f"iq_ratio = {ratio:.6g}")
print(f"f_osc_mhz = {where / 1e6:.6g}")
print(f"a2_mix = {mix:.6g}")

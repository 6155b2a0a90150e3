#!/usr/bin/env python3
"""Harmonic spectrum of the four outputs in the steady-state window of one osc run

Usage: scripts/plot_spectrum.py OSC_DAT PNG LABEL
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oscillator import measure, osc  # noqa: E402
from oscillator.waveform import read_table, window  # noqa: E402

if len(sys.argv) != 4:
    sys.exit(__doc__)
time, columns = read_table(sys.argv[1], osc.VECTORS)
steady = {name: window(time, columns[f"v({name})"], *osc.STEADY) for name in osc.OUTPUTS}
freq = measure.frequency(*window(time, columns["v(outip)"] - columns["v(outin)"], *osc.STEADY))
harmonics = np.arange(2, measure.HARMONICS + 1)

# harmonics relative to each output's fundamental
figure, axes = plt.subplots(figsize=(7, 3.6))
width = 0.2
for index, name in enumerate(osc.OUTPUTS):
    steady_time, value = steady[name]
    fundamental = abs(measure.tone(steady_time, value, freq))
    levels = [20 * np.log10(max(abs(measure.tone(steady_time, value, freq, k)) / fundamental, 1e-9))
              for k in harmonics]
    thd = measure.thd_pct(steady_time, value, freq)
    axes.bar(harmonics + (index - 1.5) * width, np.array(levels) + 120, width, bottom=-120,
             label=f"{name} (THD {thd:.2f} %)")
    print(f"plot_spectrum: {name} HD2 {levels[0]:.1f} dBc, HD3 {levels[1]:.1f} dBc, THD {thd:.3f} %")
axes.set_xticks(harmonics)
axes.set_xlabel(f"harmonic of {freq / 1e6:.3f} MHz")
axes.set_ylabel("dBc")
axes.set_ylim(-120, -20)
axes.legend(loc="upper right", fontsize=8)
axes.set_title(f"Output harmonics, 80 to 100 us after enable, {sys.argv[3]}")
figure.tight_layout()
figure.savefig(sys.argv[2], dpi=80)
print(f"plot_spectrum: wrote {sys.argv[2]}")

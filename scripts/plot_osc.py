#!/usr/bin/env python3
"""Start-up envelope and steady-state waveforms of one osc run

Usage: scripts/plot_osc.py OSC_DAT PNG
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

if len(sys.argv) != 3:
    sys.exit(__doc__)
time, columns = read_table(sys.argv[1], osc.VECTORS)
in_phase = columns["v(outip)"] - columns["v(outin)"]
quadrature = columns["v(outqp)"] - columns["v(outqn)"]
steady_time, steady_i = window(time, in_phase, *osc.STEADY)
freq = measure.frequency(steady_time, steady_i)

# envelopes from the enable edge
figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 6))
for name, signal in (("I", in_phase), ("Q", quadrature)):
    ends, values = measure.envelope(time, signal, freq, osc.EDGE)
    top.plot((ends - osc.EDGE) * 1e6, values * 1e3, label=f"{name} envelope")
top.axhspan(360, 440, color="0.9", label="amplitude limits")
top.set_xlabel("time from enable edge (us)")
top.set_ylabel("differential mVpp")
top.legend(loc="lower right")
top.set_title(f"Start-up at tt, extracted core ({freq / 1e6:.3f} MHz)")

# last three periods
span = 3.0 / freq
keep = time >= osc.STEADY[1] - span
for name in osc.OUTPUTS:
    bottom.plot((time[keep] - time[keep][0]) * 1e9, columns[f"v({name})"][keep], label=name)
bottom.set_xlabel("time (ns)")
bottom.set_ylabel("V")
bottom.legend(loc="upper right", ncol=4)
bottom.set_title("Steady state, end of the 100 us run")
figure.tight_layout()
figure.savefig(sys.argv[2], dpi=80)
print(f"plot_osc: wrote {sys.argv[2]}")

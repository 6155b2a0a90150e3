#!/usr/bin/env python3
"""Restart after en drops for 5 us in the middle of a run

Usage: scripts/en_toggle.py [CORNER]
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oscillator import corners, measure, osc, spice  # noqa: E402
from oscillator.waveform import read_table, window  # noqa: E402

OFF, ON = 40e-6, 45e-6
corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
folder = corners.ROOT / "build" / "review" / f"en_toggle-{corner}"
deck = corners.ROOT / "benches" / "osc.sp"

# run with en low from 40 to 45 us
print(f"en_toggle: en low from {OFF * 1e6:g} to {ON * 1e6:g} us at {corner}")
text = spice.body(deck, params={"toff": f"{OFF:g}", "ton": f"{ON:g}"})
spice.run(folder, "SPRY-QUADRATURE restart after en toggles", corners.header(corner), text)

# compare the envelope before the drop and at the end
time, columns = read_table(folder / "osc.dat", osc.VECTORS)
signal = columns["v(outip)"] - columns["v(outin)"]
before_time, before = window(time, signal, OFF - 10e-6, OFF)
after_time, after = window(time, signal, *osc.STEADY)
freq = measure.frequency(after_time, after)
print(f"before_mvpp = {1e3 * measure.peak_to_peak(before_time, before, freq):.4g}")
print(f"restart_mvpp = {1e3 * measure.peak_to_peak(after_time, after, freq):.4g}")
print(f"restart_freq_mhz = {freq / 1e6:.5g}")

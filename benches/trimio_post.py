#!/usr/bin/env python3
"""Phase and distortion that the squarer adds to the I pair"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oscillator import kick  # noqa: E402
from oscillator.waveform import read_table, window  # noqa: E402

CHANNELS = {"1m6": 1.6e6, "2m": 2.0e6, "2m9": 2.9e6}
WINDOW = (3e-6, 10e-6)

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
print(f"trimio_post: reading {folder / 'trimio.dat'}", file=sys.stderr)
names = [f"v({kind}{channel})" for channel in CHANNELS for kind in ("ip", "in", "ipr", "inr")]
time, columns = read_table(folder / "trimio.dat", names)

# each loaded pair against its unloaded twin, after the enable edge
for channel, freq in CHANNELS.items():
    loaded = columns[f"v(ip{channel})"] - columns[f"v(in{channel})"]
    reference = columns[f"v(ipr{channel})"] - columns[f"v(inr{channel})"]
    steady_time, steady_loaded = window(time, loaded, *WINDOW)
    _, steady_reference = window(time, reference, *WINDOW)
    phase, added = kick.load_effect(steady_time, steady_loaded, steady_reference, freq)
    print(f"kick_phase_{channel}_mdeg = {1e3 * phase:.6g}")
    print(f"kick_hd_{channel}_pct = {added:.6g}")

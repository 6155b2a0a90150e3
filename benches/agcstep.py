#!/usr/bin/env python3
"""AGC loop damping from the envelope's answer to a current step into vctl"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oscillator import bench, measure, osc  # noqa: E402
from oscillator.waveform import read_table, window  # noqa: E402

# A current into vctl must come back out of the error OTA once the loop has
# settled again, so the step acts as a step of the OTA's offset. 3 nA moved
# the envelope by 20 % at tt, so 0.5 nA keeps the answer small-signal. At
# slow the envelope still drifts 6 % from 20 to 30 us, so the step waits
# until 45 us.
STEP_AT = 45e-6
STEP_A = 0.5e-9
STOP = 85e-6

header, netlist, folder = bench.environment()

# settle, then step the current into vctl
at = osc.EDGE + STEP_AT
source = f"Istep 0 xdut.vctl pwl(0 0 {at:.9g} 0 {at + 10e-9:.9g} {STEP_A:g})"
run = bench.simulate(folder, header, netlist, 16, STOP, extra=source)

# fit the answer of each pair's envelope; the step's breakpoint can write a
# time point twice
time, columns = read_table(run / "osc.dat", ["v(outip)", "v(outin)", "v(outqp)", "v(outqn)"], repeats=True)
pairs = {"i": columns["v(outip)"] - columns["v(outin)"], "q": columns["v(outqp)"] - columns["v(outqn)"]}
margins = {}
for name, signal in pairs.items():
    steady_time, steady = window(time, signal, at - 10e-6, at)
    freq = measure.frequency(steady_time, steady)
    ends, values = measure.envelope(time, signal, freq, osc.EDGE)
    change, overshoot, zeta, natural = measure.step_response(ends, values, at)
    margins[name] = measure.phase_margin_deg(zeta)
    print(f"agcstep: {name} pair moved {100 * change:.3g} %, overshoot {overshoot:.3g} %, "
          f"damping {zeta:.3g}, natural frequency {natural / 1e3:.4g} kHz", file=sys.stderr)
    print(f"step_{name}_pct = {100 * change:.6g}")
    print(f"overshoot_{name}_pct = {overshoot:.6g}")
    print(f"zeta_{name} = {zeta:.6g}")
    print(f"fn_{name}_khz = {natural / 1e3:.6g}")

print(f"pm_deg = {min(margins.values()):.6g}")

"""Figures of a trim-search run: the code that the logic settles on and the frequency there."""

import numpy as np

from . import measure, trim
from .waveform import WaveformError, read_table, window

BITS = ["v(codel4)", "v(codel3)", "v(codel2)", "v(codel1)", "v(codel0)"]
VECTORS = ["v(outip)", "v(outin)", *BITS, "v(busy)", "v(done)", "v(fault)"]

# Frequency window after done: the AGC recovers from the last code step first.
SETTLE = 2e-6
LEAST_WINDOW = 8e-6


def first_rise(time, value, level, start=0.0):
    """Time of the first crossing of level upwards after start."""
    above = value >= level
    index = np.nonzero(~above[:-1] & above[1:] & (time[1:] > start))[0]
    if len(index) == 0:
        raise WaveformError(f"no rising crossing of {level:g} after {start:g} s")
    k = index[0]
    return time[k] + (level - value[k]) / (value[k + 1] - value[k]) * (time[k + 1] - time[k])


def logic_level(value, vddd):
    """0 or 1 from a logic voltage, which must lie within 20 % of a rail."""
    if value < 0.2 * vddd:
        return 0
    if value > 0.8 * vddd:
        return 1
    raise WaveformError(f"logic level {value:.3g} V is neither 0 nor 1 at vddd {vddd:g} V")


def code_at(time, bits, at, vddd):
    """Binary code from the five bit voltages, most significant first, at a time."""
    code = 0
    for value in bits:
        code = 2 * code + logic_level(float(np.interp(at, time, value)), vddd)
    return code


def analyse(path, vddd, start):
    """Code, frequency in Hz, error in percent and the time of done, from a run's table."""
    time, columns = read_table(path, VECTORS, repeats=True)
    done = first_rise(time, columns["v(done)"], vddd / 2, start)
    end = time[-1]
    if end - (done + SETTLE) < LEAST_WINDOW:
        raise WaveformError(f"done at {done * 1e6:.2f} us leaves less than {LEAST_WINDOW * 1e6:g} us to measure")
    if logic_level(columns["v(fault)"][-1], vddd) or logic_level(columns["v(busy)"][-1], vddd):
        raise WaveformError("the search ended with fault or busy high")

    # code held from done to the end
    codes = {code_at(time, [columns[name] for name in BITS], at, vddd) for at in (done + SETTLE, end)}
    if len(codes) != 1:
        raise WaveformError(f"the code moved after done: {sorted(codes)}")
    code = codes.pop()

    # frequency of the I pair after done
    steady_time, steady_i = window(time, columns["v(outip)"] - columns["v(outin)"], done + SETTLE, end)
    freq = measure.frequency(steady_time, steady_i)
    return {"code": code, "freq": freq, "err_pct": trim.error_pct(freq), "done": done}

"""Loop gain and phase margin from a closed-loop response."""

import numpy as np

from .openloop import at
from .waveform import WaveformError


def unity_crossing(freq, loop_gain):
    """Frequency where a loop gain's magnitude falls through one, exactly once."""
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain)
    if freq.ndim != 1 or freq.shape != loop_gain.shape or len(freq) < 3:
        raise WaveformError("loop response needs matching frequency and gain arrays")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop_gain))):
        raise WaveformError("NaN in the loop response")
    magnitude = np.log(np.abs(loop_gain))
    index = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if len(index) != 1:
        raise WaveformError(f"{len(index)} unity-gain crossings where one is needed")
    k = index[0]
    logf = np.log(freq[k:k + 2])
    fraction = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    return float(np.exp(logf[0] + fraction * (logf[1] - logf[0])))


def loop_gain(closed):
    """Loop gain T of a loop closed on a gate, from H = T/(1 + T) at the feedback node."""
    closed = np.asarray(closed)
    if np.any(closed == 1):
        raise WaveformError("closed-loop response of exactly one")
    return closed / (1 - closed)


def phase_margin(freq, loop):
    """Phase margin in degrees at the unity-gain crossing, and that frequency."""
    crossing = unity_crossing(freq, loop)
    angle = np.angle(at(freq, loop, crossing), deg=True)
    return 180.0 + angle if angle <= 0 else angle - 180.0, crossing

"""Loop gain and phase margin from a closed-loop response."""

import numpy as np

from .openloop import unity_crossing, at
from .waveform import WaveformError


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

"""What a load does to a sine, read against an unloaded twin of its source."""

import numpy as np

from . import measure
from .waveform import check_signal


def load_effect(time, loaded, reference, freq, harmonics=measure.HARMONICS):
    """Phase lead in degrees and added distortion in percent.

    The phase is that of loaded over reference at freq. The added distortion
    is the harmonic content (2 to 10) of loaded minus reference, over the
    fundamental of reference, so that harmonics the source already had cancel.
    """
    time, loaded = check_signal(time, loaded)
    _, reference = check_signal(time, reference)
    fundamental = abs(measure.tone(time, reference, freq))
    if not fundamental > 0:
        raise ValueError("the reference has no fundamental")
    phase = measure.lead_deg(time, reference, loaded, freq)
    difference = loaded - reference
    power = sum(abs(measure.tone(time, difference, freq, k)) ** 2 for k in range(2, harmonics + 1))
    return phase, 100.0 * np.sqrt(power) / fundamental

"""Quadrature relation read from the loop opened at R2's far end."""

import numpy as np

from .waveform import WaveformError


def unity_crossing(freq, loop_gain):
    """Frequency where the opened loop's gain magnitude falls through one.

    The oscillator runs where |L| = 1. With A2 fixed the opened loop's phase
    is nearly flat, so its zero crossing moves far with A2 and is not read.
    """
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


def at(freq, response, where):
    """Complex response interpolated at where (log frequency, real and imaginary parts)."""
    logf = np.log(np.asarray(freq, dtype=float))
    response = np.asarray(response)
    point = np.log(where)
    return complex(np.interp(point, logf, response.real), np.interp(point, logf, response.imag))


def quadrature(freq, loop_gain, in_phase, quadrature_phase, band=(1.4e6, 2.9e6)):
    """Phase error in degrees, I/Q ratio and frequency at the unity-gain crossing."""
    crossing = unity_crossing(freq, loop_gain)
    if not band[0] <= crossing <= band[1]:
        raise WaveformError(f"unity-gain crossing at {crossing / 1e6:.3f} MHz, outside the band")
    i_value = at(freq, in_phase, crossing)
    q_value = at(freq, quadrature_phase, crossing)
    lead = np.angle(q_value / i_value, deg=True)
    return abs(lead - 90.0), abs(i_value) / abs(q_value), crossing

"""Quadrature relation from AC benches of the two integrators."""

import numpy as np

from .waveform import WaveformError


def at(freq, response, where):
    """Complex response interpolated at where (log frequency, real and imaginary parts)."""
    logf = np.log(np.asarray(freq, dtype=float))
    response = np.asarray(response)
    point = np.log(where)
    return complex(np.interp(point, logf, response.real), np.interp(point, logf, response.imag))


def check(freq, *responses):
    """Raise unless every response is a finite array on the same frequency axis."""
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or len(freq) < 3 or np.any(np.diff(freq) <= 0):
        raise WaveformError("frequency axis must rise and hold three points or more")
    for response in responses:
        response = np.asarray(response)
        if response.shape != freq.shape:
            raise WaveformError("a response differs from the frequency axis in length")
        if not np.all(np.isfinite(response)):
            raise WaveformError("NaN in a response")
    return freq


def oscillation(freq, forward, admittance_a, admittance_b, band):
    """Frequency and A2 mix at which the closed loop oscillates.

    forward is integrator 1 from R1's far end to outin, and admittance_a and
    _b are integrator 2's inverse response (R2's far end over z2) at two
    settings of A2. The inverse is affine in A2 through the conductance at z2,
    so the loop gain is one where forward = a + t (b - a) for a real t, which
    is the A2 that the AGC settles at.
    """
    freq = check(freq, forward, admittance_a, admittance_b)
    forward = np.asarray(forward)
    step = np.asarray(admittance_b) - np.asarray(admittance_a)
    if np.any(np.abs(step) == 0):
        raise WaveformError("the two A2 settings give the same integrator 2")
    mix = (forward - np.asarray(admittance_a)) / step
    inside = (freq >= band[0]) & (freq <= band[1])
    logf = np.log(freq[inside])
    imaginary = mix.imag[inside]
    index = np.nonzero(np.sign(imaginary[:-1]) * np.sign(imaginary[1:]) < 0)[0]
    if len(index) != 1:
        raise WaveformError(f"{len(index)} oscillation points between {band[0] / 1e6:g} and "
                            f"{band[1] / 1e6:g} MHz where one is needed")
    k = index[0]
    fraction = imaginary[k] / (imaginary[k] - imaginary[k + 1])
    where = float(np.exp(logf[k] + fraction * (logf[k + 1] - logf[k])))
    return where, at(freq, mix, where).real


def quadrature(freq, forward, admittance_a, admittance_b, in_phase, quadrature_phase,
               band=(1.4e6, 2.9e6)):
    """Signed phase error in degrees, I/Q ratio, frequency and A2 mix.

    in_phase is the I pair over R1's far end, which stands for z2 in the loop,
    and quadrature_phase the Q pair over z2. The error is the lead of Q over I
    less 90 degrees, so both buffer lags cancel as they do in the loop.
    """
    check(freq, in_phase, quadrature_phase)
    where, mix = oscillation(freq, forward, admittance_a, admittance_b, band)
    i_value = at(freq, in_phase, where)
    q_value = at(freq, quadrature_phase, where)
    if i_value == 0 or q_value == 0:
        raise WaveformError("zero response at the oscillation frequency")
    error = np.angle(q_value / i_value, deg=True) - 90.0
    error = (error + 180.0) % 360.0 - 180.0
    return error, abs(i_value) / abs(q_value), where, mix

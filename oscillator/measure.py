"""Steady-state and start-up figures of a quadrature oscillator."""

import numpy as np
from scipy.optimize import least_squares

from .waveform import WaveformError, check_signal, resample, uniform

HARMONICS = 10


def frequency(time, value, least_cycles=4):
    """Frequency from the rising crossings of the mean, linearly interpolated."""
    time, value = check_signal(time, value)
    centred = value - np.mean(value)
    below = centred[:-1] < 0
    above = centred[1:] >= 0
    index = np.nonzero(below & above)[0]
    if len(index) < least_cycles + 1:
        raise WaveformError(f"{max(len(index) - 1, 0)} cycles where {least_cycles} are needed")
    fraction = -centred[index] / (centred[index + 1] - centred[index])
    crossings = time[index] + fraction * (time[index + 1] - time[index])
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def whole_cycles(time, value, freq, points=256):
    """Uniform samples, points a period, over the last whole periods of the span."""
    time, value = check_signal(time, value)
    period = 1.0 / freq
    cycles = int(np.floor((time[-1] - time[0]) / period * (1 - 1e-9)))
    if cycles < 2:
        raise WaveformError("less than two periods in the window")
    count = cycles * points
    grid = time[-1] - cycles * period + np.arange(count) * (period / points)
    return grid, resample(time, value, grid)


def tone(time, value, freq, harmonic=1):
    """Complex amplitude (peak volts and phase) of a harmonic of freq.

    The window is a whole number of periods of freq itself, so that the
    fundamental stays orthogonal to every harmonic.
    """
    grid, samples = whole_cycles(time, value, freq)
    samples = samples - np.mean(samples)
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * harmonic * freq * grid))


def lead_deg(time, lagging, leading, freq):
    """Phase by which leading leads lagging, in degrees within (-180, 180]."""
    angle = np.angle(tone(time, leading, freq) / tone(time, lagging, freq), deg=True)
    return 180.0 if angle == -180.0 else angle


def quadrature_error_deg(time, in_phase, quadrature, freq):
    """Signed departure from a 90 degree lead of quadrature over in_phase."""
    return lead_deg(time, in_phase, quadrature, freq) - 90.0


def mean_level(time, value, freq):
    """Mean over the last whole periods of freq, the DC part of a sine."""
    _, samples = whole_cycles(time, value, freq)
    return float(np.mean(samples))


def peak_to_peak(time, value, freq):
    """Median of the peak-to-peak value over each whole period."""
    grid, samples = whole_cycles(time, value, freq)
    cycles = samples.reshape(-1, 256)
    return float(np.median(cycles.max(axis=1) - cycles.min(axis=1)))


def thd_pct(time, value, freq, harmonics=HARMONICS):
    """Total harmonic distortion in percent, harmonics 2 to 10."""
    fundamental = abs(tone(time, value, freq))
    if fundamental <= 0:
        raise WaveformError("no fundamental")
    power = sum(abs(tone(time, value, freq, k)) ** 2 for k in range(2, harmonics + 1))
    return 100.0 * np.sqrt(power) / fundamental


def envelope(time, value, freq, start):
    """Peak-to-peak value in each period from start on: (period ends, values)."""
    time, value = check_signal(time, value)
    period = 1.0 / freq
    count = int(np.floor((time[-1] - start) / period))
    if count < 2:
        raise WaveformError("less than two periods after the start")
    grid, samples = uniform(time, value, 256 * freq)
    ends, values = [], []
    for k in range(count):
        keep = (grid >= start + k * period) & (grid < start + (k + 1) * period)
        if not np.any(keep):
            raise WaveformError("an empty period in the envelope")
        ends.append(start + (k + 1) * period)
        values.append(samples[keep].max() - samples[keep].min())
    return np.array(ends), np.array(values)


def settling(ends, values, final_start, edge):
    """Settling time, ringing in percent and peak envelope over the final value.

    final_start is where the steady-state window begins; its mean envelope is
    the final value, and its peak-to-peak share of that mean is the ringing.
    The settling time is the last period end, counted from edge, at which the
    envelope lay outside 10 % of the final value, overshoot included.
    """
    ends = np.asarray(ends)
    values = np.asarray(values)
    final = values[ends > final_start]
    if len(final) < 2:
        raise WaveformError("no envelope in the steady-state window")
    mean = float(np.mean(final))
    if mean <= 0:
        raise WaveformError("no oscillation in the steady-state window")
    outside = np.nonzero(np.abs(values - mean) > 0.1 * mean)[0]
    t90 = (ends[outside[-1]] - edge) if len(outside) else 0.0
    ring = 100.0 * (final.max() - final.min()) / mean
    return t90, ring, float(values.max()) / mean


def dip(ends, values, final_start):
    """Lowest envelope after its peak, over the final value.

    The final value is the mean envelope from final_start on, as in settling.
    """
    ends = np.asarray(ends)
    values = np.asarray(values)
    final = values[ends > final_start]
    if len(final) < 2:
        raise WaveformError("no envelope in the steady-state window")
    mean = float(np.mean(final))
    if mean <= 0:
        raise WaveformError("no oscillation in the steady-state window")
    return float(values[int(np.argmax(values)):].min()) / mean


def phase_margin_deg(zeta):
    """Phase margin of a two-pole loop whose closed-loop poles have damping zeta.

    The same relation holds for an integrator with a pole and for two
    integrators with a zero, so it serves a PI-controlled envelope loop.
    """
    if not 0 < zeta <= 1:
        raise WaveformError(f"damping {zeta} outside (0, 1]")
    return float(np.degrees(np.arctan(2 * zeta / np.sqrt(np.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2))))


def step_response(ends, values, step, settle=1e-6):
    """Damping of the envelope's answer to a small step injected at step.

    The envelope from step + settle on is fitted with final + exp(-s t)
    (a cos(w t) + b sin(w t)), the response of the loop's dominant pole pair.
    Returns the relative change of the final value, the overshoot in percent
    of that change, the damping and the natural frequency in Hz.
    """
    ends = np.asarray(ends)
    values = np.asarray(values)
    before = values[(ends > step - 10e-6) & (ends <= step)]
    after = ends > step + settle
    if len(before) < 4 or np.count_nonzero(after) < 20:
        raise WaveformError("too few periods before or after the step")
    start = float(np.mean(before))
    if np.ptp(before) > 0.01 * start:
        raise WaveformError(f"the envelope moved {100 * np.ptp(before) / start:.3g} % in the 10 us before the step")
    time = ends[after] - step
    level = values[after] / start - 1.0
    final_guess = float(np.mean(level[-len(level) // 5:]))
    if abs(final_guess) < 0.005:
        raise WaveformError(f"the envelope moved {100 * final_guess:.3g} % after the step, too little to read")

    def model(params, t):
        final, decay, omega, a, b = params
        return final + np.exp(-decay * t) * (a * np.cos(omega * t) + b * np.sin(omega * t))

    # fit from several natural frequencies and keep the best
    best = None
    span = time[-1]
    for cycles in (0.25, 0.5, 1, 2, 4, 8):
        omega = 2 * np.pi * cycles / span
        guess = [final_guess, omega, omega, -final_guess, 0.0]
        fit = least_squares(lambda params: model(params, time) - level, guess,
                            bounds=([-1, 0, 0, -2, -2], [1, 1e8, 1e8, 2, 2]))
        if best is None or fit.cost < best.cost:
            best = fit
    final, decay, omega, _, _ = best.x
    residual = np.sqrt(np.mean(best.fun ** 2))
    if residual > 0.1 * abs(final):
        raise WaveformError(f"the step response fits a pole pair only to {100 * residual / abs(final):.3g} % of its step")
    natural = np.hypot(decay, omega)
    if natural <= 0:
        raise WaveformError("the step response has no decay")
    zeta = min(decay / natural, 1.0)
    overshoot = 100.0 * max((level.max() - final) / final if final > 0 else (level.min() - final) / final, 0.0)
    return float(final), float(overshoot), float(zeta), float(natural / (2 * np.pi))


def worst(figures):
    """The largest of named figures, as (name, value)."""
    if not figures:
        raise ValueError("no figures to pick from")
    for name, value in figures.items():
        if not np.isfinite(value):
            raise WaveformError(f"{name} is not a number")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]

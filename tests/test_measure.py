"""Measurement code against signals with known answers."""

import numpy as np
import pytest
from scipy import signal

from oscillator import measure
from oscillator.waveform import WaveformError, check_signal

F0 = 2.013e6


def sampled(freq=F0, cycles=40, points=400, jitter=True):
    """Time axis with uneven steps, as a transient run gives."""
    count = int(cycles * points)
    step = np.full(count, 1.0 / (freq * points))
    if jitter:
        step *= 1.0 + 0.4 * np.sin(np.arange(count) * 0.37)
    return np.concatenate([[0.0], np.cumsum(step)])


def sine(time, amplitude=0.1, phase_deg=0.0, third=0.0, freq=F0, offset=1.35):
    angle = 2 * np.pi * freq * time + np.radians(phase_deg)
    return offset + amplitude * np.sin(angle) + third * amplitude * np.sin(3 * angle + 0.3)


def test_frequency_off_bin():
    time = sampled()
    found = measure.frequency(time, sine(time))
    assert abs(found / F0 - 1) < 5e-4


def test_frequency_half():
    time = sampled()
    found = measure.frequency(time, sine(time, freq=F0 / 2))
    assert abs(found / (F0 / 2) - 1) < 5e-4


@pytest.mark.parametrize("level", [0.005, 0.02])
def test_thd_known_third(level):
    time = sampled()
    found = measure.thd_pct(time, sine(time, third=level), F0)
    assert found == pytest.approx(100 * level, rel=0.05)


def test_thd_not_doubled():
    time = sampled()
    assert measure.thd_pct(time, sine(time, third=0.01), F0) < 1.5


@pytest.mark.parametrize("lead", [91.5, 88.2])
def test_phase_known_lead(lead):
    time = sampled()
    in_phase = sine(time)
    quadrature = sine(time, phase_deg=lead)
    error = measure.quadrature_error_deg(time, in_phase, quadrature, F0)
    assert error == pytest.approx(lead - 90.0, abs=0.02)


def test_phase_swapped_pair_fails():
    time = sampled()
    in_phase = sine(time)
    quadrature = sine(time, phase_deg=91.5)
    swapped = measure.quadrature_error_deg(time, quadrature, in_phase, F0)
    assert abs(swapped) > 170


def test_phase_two_unequal_errors():
    time = sampled()
    small = measure.quadrature_error_deg(time, sine(time), sine(time, phase_deg=90.7), F0)
    large = measure.quadrature_error_deg(time, sine(time), sine(time, phase_deg=92.4), F0)
    assert small == pytest.approx(0.7, abs=0.02)
    assert large == pytest.approx(2.4, abs=0.02)


def test_peak_to_peak():
    time = sampled()
    assert measure.peak_to_peak(time, sine(time, amplitude=0.2), F0) == pytest.approx(0.4, rel=2e-3)


def test_envelope_start_and_ring():
    time = sampled(cycles=200, points=100)
    edge = 3e-6
    growth = 1.0 - np.exp(-np.clip(time - edge, 0, None) / 8e-6)
    value = 1.35 + 0.1 * growth * np.sin(2 * np.pi * F0 * time)
    ends, values = measure.envelope(time, value, F0, edge)
    t90, ring, peak = measure.settling(ends, values, time[-1] - 20e-6, edge)
    assert t90 == pytest.approx(8e-6 * np.log(10), rel=0.05)
    assert ring < 0.5
    assert peak == pytest.approx(1.0, abs=0.01)


def test_overshoot_counts_in_settling():
    time = sampled(cycles=200, points=100)
    edge = 3e-6
    after = np.clip(time - edge, 0, None)
    # envelope jumps to 1.8 times final and decays back with 10 us
    scale = np.where(time > edge, 1.0 + 0.8 * np.exp(-after / 10e-6), 0.0)
    value = 1.35 + 0.1 * scale * np.sin(2 * np.pi * F0 * time)
    ends, values = measure.envelope(time, value, F0, edge)
    t90, _, peak = measure.settling(ends, values, time[-1] - 20e-6, edge)
    assert t90 == pytest.approx(10e-6 * np.log(8), rel=0.05)
    assert peak == pytest.approx(1.8, rel=0.02)


def test_dip_after_the_peak():
    time = sampled(cycles=200, points=100)
    edge = 3e-6
    after = np.clip(time - edge, 0, None)
    # overshoot to 1.6, undershoot to about 0.78 near 8 us, then final
    scale = np.where(time > edge, 1.0 + 0.6 * np.exp(-after / 8e-6) * np.cos(2 * np.pi * after / 16e-6), 0.0)
    value = 1.35 + 0.1 * scale * np.sin(2 * np.pi * F0 * time)
    ends, values = measure.envelope(time, value, F0, edge)
    low = measure.dip(ends, values, time[-1] - 20e-6)
    grid = np.linspace(0, 40e-6, 40001)
    lowest = (1.0 + 0.6 * np.exp(-grid / 8e-6) * np.cos(2 * np.pi * grid / 16e-6)).min()
    assert low == pytest.approx(lowest, abs=0.01)
    assert low < 0.9


def test_dip_of_a_monotone_start_is_one():
    time = sampled(cycles=200, points=100)
    edge = 3e-6
    growth = 1.0 - np.exp(-np.clip(time - edge, 0, None) / 8e-6)
    value = 1.35 + 0.1 * growth * np.sin(2 * np.pi * F0 * time)
    ends, values = measure.envelope(time, value, F0, edge)
    assert measure.dip(ends, values, time[-1] - 20e-6) == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("offset", [0.017, -0.043])
def test_mean_level_of_offset_sine(offset):
    time = sampled()
    value = sine(time, amplitude=0.2, offset=offset) + 0.01 * np.sin(2 * np.pi * 2 * F0 * time)
    assert measure.mean_level(time, value, F0) == pytest.approx(offset, abs=1e-5)


@pytest.mark.parametrize("order", [("a", "b", "c", "d"), ("d", "c", "b", "a")])
def test_worst_of_four(order):
    values = {"a": 0.31, "b": 0.72, "c": 0.55, "d": 0.18}
    figures = {name: values[name] for name in order}
    assert measure.worst(figures) == ("b", 0.72)


def test_worst_refuses_nan():
    with pytest.raises(WaveformError):
        measure.worst({"a": 0.3, "b": float("nan")})


@pytest.mark.parametrize("bad", [
    (np.array([0.0, 1.0]), np.array([1.0, 2.0])),
    (np.linspace(0, 1, 50), np.full(50, np.nan)),
    (np.linspace(0, 1, 50)[::-1], np.zeros(50)),
    (np.linspace(0, 1, 50), np.zeros(49)),
])
def test_bad_signals_fail(bad):
    with pytest.raises(WaveformError):
        check_signal(*bad)


def test_flat_signal_has_no_frequency():
    time = sampled()
    with pytest.raises(WaveformError):
        measure.frequency(time, np.full_like(time, 1.35))


def envelope_loop(zeta, natural_hz, step_size, zero=True, cycles=160):
    """Sine whose envelope answers a step at 30 us as a PI-controlled loop does."""
    time = sampled(cycles=cycles, points=100)
    omega = 2 * np.pi * natural_hz
    numerator = [2 * zeta * omega, omega ** 2] if zero else [omega ** 2]
    system = signal.lti(numerator, [1, 2 * zeta * omega, omega ** 2])
    grid = np.linspace(0, time[-1], 20001)
    _, answer = signal.step(system, T=grid)
    scale = 1.0 + step_size * np.interp(time - 30e-6, grid, answer, left=0.0)
    value = 1.35 + 0.1 * scale * np.sin(2 * np.pi * F0 * time)
    return measure.envelope(time, value, F0, 0.0)


@pytest.mark.parametrize("zeta, margin", [(0.35, 38.6), (0.7, 65.2)])
@pytest.mark.parametrize("zero", [True, False])
def test_step_damping_and_margin(zeta, margin, zero):
    ends, values = envelope_loop(zeta, 50e3, 0.04, zero)
    final, overshoot, found, natural = measure.step_response(ends, values, 30e-6)
    assert final == pytest.approx(0.04, rel=0.03)
    assert found == pytest.approx(zeta, abs=0.03)
    assert natural == pytest.approx(50e3, rel=0.05)
    assert measure.phase_margin_deg(found) == pytest.approx(margin, abs=2.5)
    assert overshoot > 0


def test_step_down_reads_the_same_damping():
    ends, values = envelope_loop(0.5, 40e3, -0.03)
    final, _, found, _ = measure.step_response(ends, values, 30e-6)
    assert final == pytest.approx(-0.03, rel=0.03)
    assert found == pytest.approx(0.5, abs=0.03)


def test_no_step_fails():
    ends, values = envelope_loop(0.5, 40e3, 0.0)
    with pytest.raises(WaveformError):
        measure.step_response(ends, values, 30e-6)


def test_unsettled_envelope_before_the_step_fails():
    time = sampled(cycles=160, points=100)
    scale = 1.0 + 0.2 * np.exp(-time / 15e-6)
    value = 1.35 + 0.1 * scale * np.sin(2 * np.pi * F0 * time)
    ends, values = measure.envelope(time, value, F0, 0.0)
    with pytest.raises(WaveformError):
        measure.step_response(ends, values, 30e-6)


def test_margin_of_known_dampings():
    assert measure.phase_margin_deg(0.5) == pytest.approx(51.8, abs=0.1)
    assert measure.phase_margin_deg(1.0) == pytest.approx(76.3, abs=0.1)
    with pytest.raises(WaveformError):
        measure.phase_margin_deg(0.0)

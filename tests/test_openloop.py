"""Quadrature relation of two synthetic integrators, read at the oscillation point."""

import numpy as np
import pytest
from scipy.optimize import brentq

from oscillator import openloop
from oscillator.waveform import WaveformError

TAU1 = 1 / (2 * np.pi * 1.8e6)
TAU2 = 1 / (2 * np.pi * 1.8e6)
LOSS = 0.02
DELAY = 1.0e-9
BUFFER = 3e-9


def integrators(loss=LOSS, delay=DELAY, lag_i=BUFFER, lag_q=BUFFER, tau1=TAU1):
    """Both benches of a loop whose integrator 1 has a loss and a delay.

    Integrator 2's conductance is left free: the benches give it at two
    settings, and the closed loop picks the one that cancels the rest.
    """
    freq = np.geomspace(1e6, 4e6, 601)
    omega = 2 * np.pi * freq
    z1 = np.exp(-1j * omega * delay) / (1j * omega * tau1 + loss)
    forward = -z1
    in_phase = 2 * z1 * np.exp(-1j * omega * lag_i)
    quadrature = 2 * np.exp(-1j * omega * lag_q) * np.ones_like(freq)
    admittance_a = 1j * omega * TAU2 - 0.05
    admittance_b = 1j * omega * TAU2 + 0.08
    return freq, forward, admittance_a, admittance_b, in_phase, quadrature


def expected(loss=LOSS, delay=DELAY, tau1=TAU1):
    """Oscillation frequency and lead error of the same loop, solved directly."""
    def imaginary(freq):
        omega = 2 * np.pi * freq
        return (-np.exp(-1j * omega * delay) / (1j * omega * tau1 + loss)).imag - omega * TAU2
    freq = brentq(imaginary, 1e6, 4e6)
    omega = 2 * np.pi * freq
    error = np.degrees(omega * delay) - np.degrees(np.arctan(loss / (omega * tau1)))
    return freq, error


def test_frequency_and_error_at_the_oscillation_point():
    error, ratio, where, _ = openloop.quadrature(*integrators())
    freq, lead_error = expected()
    assert where == pytest.approx(freq, rel=1e-4)
    assert error == pytest.approx(lead_error, abs=0.01)


def test_equal_integrators_give_unit_ratio_at_1_8_mhz():
    error, ratio, where, mix = openloop.quadrature(*integrators(loss=0.0, delay=0.0))
    assert where == pytest.approx(1.8e6, rel=1e-4)
    assert ratio == pytest.approx(1.000, abs=1e-3)
    assert error == pytest.approx(0.0, abs=0.01)
    assert mix == pytest.approx(0.05 / 0.13, abs=1e-3)


@pytest.mark.parametrize("lag_deg", [0.5, 1.7])
def test_known_buffer_lag_moves_the_figure_by_that_lag(lag_deg):
    base, _, where, _ = openloop.quadrature(*integrators())
    extra = np.radians(lag_deg) / (2 * np.pi * where)
    slower_i, _, _, _ = openloop.quadrature(*integrators(lag_i=BUFFER + extra))
    slower_q, _, _, _ = openloop.quadrature(*integrators(lag_q=BUFFER + extra))
    assert slower_i - base == pytest.approx(lag_deg, abs=0.01)
    assert slower_q - base == pytest.approx(-lag_deg, abs=0.01)


def test_swapped_outputs_read_large_error():
    freq, forward, a, b, in_phase, quadrature = integrators()
    error, _, _, _ = openloop.quadrature(freq, forward, a, b, quadrature, in_phase)
    assert abs(error) > 170


def test_no_oscillation_in_band_fails():
    with pytest.raises(WaveformError):
        openloop.quadrature(*integrators(tau1=TAU1 / 4))


def test_nan_response_fails():
    freq, forward, a, b, in_phase, quadrature = integrators()
    in_phase[10] = np.nan
    with pytest.raises(WaveformError):
        openloop.quadrature(freq, forward, a, b, in_phase, quadrature)


def test_equal_a2_settings_fail():
    freq, forward, a, _, in_phase, quadrature = integrators()
    with pytest.raises(WaveformError):
        openloop.quadrature(freq, forward, a, a, in_phase, quadrature)

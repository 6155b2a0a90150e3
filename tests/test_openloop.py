"""Quadrature relation of a synthetic two-integrator loop opened at R2."""

import numpy as np
import pytest

from oscillator import openloop
from oscillator.waveform import WaveformError

CROSSING = 1.8e6
LOSS = 0.02
DELAY = 1.0e-9


def opened_loop(loss1=LOSS, conductance2=-LOSS, delay=DELAY, crossing=CROSSING):
    """Source at R2's far end drives integrator 2 (Q), then integrator 1 (I).

    Integrator 2 carries a negative conductance of the same size as
    integrator 1's loss, so |I| = |Q| exactly where |L| = 1, while the
    opened loop's phase there is not zero.
    """
    freq = np.geomspace(0.5e6, 8e6, 801)
    omega = 2 * np.pi * freq
    tau = np.sqrt(1 - loss1 ** 2) / (2 * np.pi * crossing)
    quadrature = -1.0 / (1j * omega * tau + conductance2)
    in_phase = quadrature * np.exp(-1j * omega * delay) / (1j * omega * tau + loss1)
    return freq, -in_phase, in_phase, quadrature, tau


def expected_error(tau):
    omega = 2 * np.pi * CROSSING
    return np.degrees(omega * DELAY) - np.degrees(np.arctan(LOSS / (omega * tau)))


def test_ratio_and_phase_at_unity_gain():
    freq, loop, in_phase, quadrature, tau = opened_loop()
    error, ratio, crossing = openloop.quadrature(freq, loop, in_phase, quadrature)
    assert crossing == pytest.approx(CROSSING, rel=2e-3)
    assert ratio == pytest.approx(1.000, abs=2e-3)
    assert error == pytest.approx(abs(expected_error(tau)), abs=0.02)


def test_phase_of_loop_is_not_zero_there():
    freq, loop, in_phase, quadrature, _ = opened_loop()
    crossing = openloop.unity_crossing(freq, loop)
    assert abs(np.angle(openloop.at(freq, loop, crossing), deg=True)) > 1.0


def test_swapped_outputs_read_large_error():
    freq, loop, in_phase, quadrature, _ = opened_loop()
    error, _, _ = openloop.quadrature(freq, loop, quadrature, in_phase)
    assert error > 170


def test_no_crossing_in_band_fails():
    freq, loop, in_phase, quadrature, _ = opened_loop(crossing=4.0e6)
    with pytest.raises(WaveformError):
        openloop.quadrature(freq, loop, in_phase, quadrature)


def test_nan_response_fails():
    freq, loop, in_phase, quadrature, _ = opened_loop()
    loop[10] = np.nan
    with pytest.raises(WaveformError):
        openloop.quadrature(freq, loop, in_phase, quadrature)

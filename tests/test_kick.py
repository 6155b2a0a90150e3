"""Phase and distortion of a loaded sine against its unloaded twin."""

import numpy as np
import pytest

from oscillator import kick
from oscillator.waveform import WaveformError

F0 = 2.0e6


def sampled(cycles=14, points=400):
    count = cycles * points
    step = np.full(count, 1.0 / (F0 * points)) * (1.0 + 0.4 * np.sin(np.arange(count) * 0.37))
    return np.concatenate([[0.0], np.cumsum(step)])


def pair(time, lead_deg=0.0, third=0.0):
    angle = 2 * np.pi * F0 * time
    reference = 0.2 * np.sin(angle) + 0.002 * np.sin(2 * angle)
    loaded = 0.2 * np.sin(angle + np.radians(lead_deg)) + 0.002 * np.sin(2 * angle) + third * 0.2 * np.sin(3 * angle)
    return reference, loaded


@pytest.mark.parametrize("lead", [0.004, -0.011])
def test_known_phase(lead):
    time = sampled()
    reference, loaded = pair(time, lead_deg=lead)
    phase, added = kick.load_effect(time, loaded, reference, F0)
    assert phase == pytest.approx(lead, abs=2e-4)
    assert added < 1e-4


def test_swapped_twins_flip_the_sign():
    time = sampled()
    reference, loaded = pair(time, lead_deg=0.02)
    phase, _ = kick.load_effect(time, reference, loaded, F0)
    assert phase == pytest.approx(-0.02, abs=2e-4)


def test_added_third_alone():
    # the source's own second harmonic is common to both and must not count
    time = sampled()
    reference, loaded = pair(time, third=3e-4)
    _, added = kick.load_effect(time, loaded, reference, F0)
    assert added == pytest.approx(0.03, rel=0.03)


def test_garbled_input_fails():
    time = sampled()
    reference, loaded = pair(time)
    loaded[100] = np.nan
    with pytest.raises(WaveformError):
        kick.load_effect(time, loaded, reference, F0)
    with pytest.raises(WaveformError):
        kick.load_effect(time, loaded[:-3], reference, F0)


def test_flat_reference_fails():
    time = sampled()
    with pytest.raises((ValueError, WaveformError)):
        kick.load_effect(time, np.zeros_like(time), np.zeros_like(time), F0)

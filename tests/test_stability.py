"""Phase margin from a closed-loop response."""

import numpy as np
import pytest

from oscillator import stability
from oscillator.waveform import WaveformError


def two_pole(gain, first, second):
    freq = np.geomspace(1e3, 1e10, 1401)
    s = 2j * np.pi * freq
    loop = gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))
    return freq, loop


def exact_margin(freq, loop):
    index = np.argmin(abs(np.abs(loop) - 1))
    return 180 + np.angle(loop[index], deg=True)


@pytest.mark.parametrize("second", [20e6, 80e6])
def test_margin_of_two_pole_loop(second):
    freq, loop = two_pole(1000, 10e3, second)
    closed = loop / (1 + loop)
    margin, crossing = stability.phase_margin(freq, stability.loop_gain(closed))
    assert margin == pytest.approx(exact_margin(freq, loop), abs=0.5)
    assert 1e6 < crossing < 1e8


def test_low_margin_is_not_read_high():
    freq, loop = two_pole(1000, 10e3, 2e6)
    closed = loop / (1 + loop)
    margin, _ = stability.phase_margin(freq, stability.loop_gain(closed))
    assert margin < 30


def test_no_crossing_fails():
    freq, loop = two_pole(0.5, 10e3, 20e6)
    with pytest.raises(WaveformError):
        stability.phase_margin(freq, stability.loop_gain(loop / (1 + loop)))

"""Trim rule at the edges of the trim range."""

import pytest

from oscillator import trim

# frequency at code 16, code found, frequency after trim
CASES = [
    (1.60e6, 31, 1.60e6 * 81 / 66),
    (1.64e6, 30, 1.64e6 * 80 / 66),
    (2.00e6, 16, 2.00e6),
    (2.50e6, 3, 2.50e6 * 53 / 66),
    (2.70e6, 0, 2.70e6 * 50 / 66),
]


@pytest.mark.parametrize("freq_mid, code, after", CASES)
def test_trim_code(freq_mid, code, after):
    assert trim.trim_code(freq_mid) == code
    assert trim.predicted(freq_mid, code) == pytest.approx(after)


def test_clamped_errors():
    assert trim.error_pct(trim.predicted(1.60e6, trim.trim_code(1.60e6))) == pytest.approx(-1.818, abs=0.01)
    assert trim.error_pct(trim.predicted(2.70e6, trim.trim_code(2.70e6))) == pytest.approx(2.273, abs=0.01)
    assert abs(trim.error_pct(trim.predicted(1.64e6, 30))) < 1.0
    assert abs(trim.error_pct(trim.predicted(2.50e6, 3))) < 1.0


def test_no_wrap_past_31():
    assert trim.trim_code(1.5e6) == 31


@pytest.mark.parametrize("bad", [0.0, -1.0, float("nan"), float("inf")])
def test_bad_frequency_fails(bad):
    with pytest.raises(ValueError):
        trim.trim_code(bad)

"""One-step trim from the frequency at the mid code."""

import math

OFFSET = 50
MID_CODE = 16
UNITS_AT_MID = OFFSET + MID_CODE
TARGET_HZ = 2.0e6
LAST_CODE = 31


def trim_code(freq_mid):
    """Code that brings freq_mid (measured at code 16) nearest the target.

    B is linear in (50 + code), so the frequency at a code is
    freq_mid (50 + code)/66. The result is clamped to the 5-bit range.
    """
    if not (math.isfinite(freq_mid) and freq_mid > 0):
        raise ValueError(f"no trim from a frequency of {freq_mid!r}")
    code = math.floor(UNITS_AT_MID * TARGET_HZ / freq_mid + 0.5) - OFFSET
    return min(max(code, 0), LAST_CODE)


def predicted(freq_mid, code):
    """Frequency at code if the B law is exactly linear."""
    return freq_mid * (OFFSET + code) / UNITS_AT_MID


def error_pct(freq):
    """Departure from the 2 MHz target in percent."""
    return 100.0 * (freq / TARGET_HZ - 1.0)

"""Code, frequency and error from a trim-search run."""

import numpy as np
import pytest

from oscillator import search
from oscillator.waveform import WaveformError, read_table

VDDD = 1.2


def table(path, freq=1.98e6, code=19, done_at=100e-6, stop=120e-6, late_code=None, fault=0.0):
    """A run's table: the I pair at freq, the code's bits and done rising at done_at."""
    time = np.linspace(0.0, stop, 60001)
    angle = 2 * np.pi * freq * time
    columns = {
        "v(outip)": 1.35 + 0.1 * np.sin(angle),
        "v(outin)": 1.35 - 0.1 * np.sin(angle),
    }
    for position, name in enumerate(search.BITS):
        bit = (code >> (4 - position)) & 1
        value = np.full_like(time, VDDD * bit)
        if late_code is not None:
            late = (late_code >> (4 - position)) & 1
            value[time > done_at + 5e-6] = VDDD * late
        columns[name] = value
    columns["v(busy)"] = np.where(time < done_at, VDDD, 0.0)
    columns["v(done)"] = np.where(time < done_at, 0.0, VDDD)
    columns["v(fault)"] = np.full_like(time, fault)
    names = list(columns)
    data = np.column_stack([time] + [columns[name] for name in names])
    lines = [" ".join(["time"] + names)] + [" ".join(f"{v:.9e}" for v in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("freq", [1.98e6, 2.031e6])
def test_frequency_and_error(tmp_path, freq):
    result = search.analyse(table(tmp_path / "run.dat", freq=freq), VDDD, 33e-6)
    assert result["freq"] == pytest.approx(freq, rel=1e-4)
    assert result["err_pct"] == pytest.approx(100 * (freq / 2e6 - 1), abs=0.01)
    assert result["done"] == pytest.approx(100e-6, abs=5e-9)


@pytest.mark.parametrize("code", [19, 25, 16])
def test_code_most_significant_first(tmp_path, code):
    result = search.analyse(table(tmp_path / "run.dat", code=code), VDDD, 33e-6)
    assert result["code"] == code


def test_code_moving_after_done_fails(tmp_path):
    with pytest.raises(WaveformError):
        search.analyse(table(tmp_path / "run.dat", code=19, late_code=18), VDDD, 33e-6)


def test_fault_fails(tmp_path):
    with pytest.raises(WaveformError):
        search.analyse(table(tmp_path / "run.dat", fault=VDDD), VDDD, 33e-6)


def test_done_too_late_fails(tmp_path):
    with pytest.raises(WaveformError):
        search.analyse(table(tmp_path / "run.dat", done_at=115e-6), VDDD, 33e-6)


def test_done_never_rises_fails(tmp_path):
    with pytest.raises(WaveformError):
        search.analyse(table(tmp_path / "run.dat", done_at=130e-6), VDDD, 33e-6)


def test_level_between_rails_fails():
    with pytest.raises(WaveformError):
        search.logic_level(0.6, VDDD)
    assert search.logic_level(0.1, VDDD) == 0
    assert search.logic_level(1.1, VDDD) == 1


def test_first_rise_interpolates():
    time = np.linspace(0, 1e-6, 101)
    value = np.clip((time - 0.3e-6) / 0.1e-6, 0, 1) * VDDD
    assert search.first_rise(time, value, VDDD / 2, 0.0) == pytest.approx(0.35e-6, rel=1e-6)


def test_missing_and_garbled_tables_fail():
    for name in ("missing_vector.dat", "garbled.dat", "empty.dat"):
        with pytest.raises(WaveformError):
            search.analyse(f"tests/cases/{name}", VDDD, 33e-6)


def test_repeated_time_point_keeps_the_later_sample(tmp_path):
    path = table(tmp_path / "run.dat")
    lines = path.read_text().splitlines()
    fields = lines[30000].split()
    fields[1] = "1.5"
    lines.insert(30001, " ".join(fields))
    path.write_text("\n".join(lines) + "\n")
    time, columns = read_table(path, ["v(outip)"], repeats=True)
    assert np.all(np.diff(time) > 0)
    assert columns["v(outip)"][29999] == pytest.approx(1.5)
    with pytest.raises(WaveformError):
        read_table(path, ["v(outip)"])

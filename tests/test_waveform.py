"""Reading ngspice tables, good and broken."""

from pathlib import Path

import pytest

from oscillator.waveform import WaveformError, read_table

CASES = Path(__file__).parent / "cases"


def test_good_table(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text("time v(outip) v(outin)\n0 1.35 1.35\n1e-9 1.36 1.34\n")
    time, columns = read_table(path, ["v(outip)", "v(outin)"])
    assert list(time) == [0.0, 1e-9]
    assert columns["v(outin)"][1] == pytest.approx(1.34)


@pytest.mark.parametrize("name", ["truncated", "empty", "nan", "garbled", "backwards", "missing_vector"])
def test_broken_tables_fail(name):
    with pytest.raises(WaveformError):
        read_table(CASES / f"{name}.dat", ["v(outip)", "v(outin)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_table(tmp_path / "none.dat", ["v(outip)"])

"""Whole-run figures from a synthetic ngspice table."""

import numpy as np
import pytest

from oscillator import osc

FREQ = 2.017e6
LEAD = 91.3


def write_run(path, amplitude=0.1, third=0.004):
    """Four outputs that start at the edge and settle, as wrdata writes them."""
    time = np.arange(0, osc.EDGE + 100e-6 + 1e-9, 2e-9)
    time[1:-1] += 0.3e-9 * np.sin(np.arange(1, len(time) - 1) * 0.7)
    grow = 1 - np.exp(-np.clip(time - osc.EDGE, 0, None) / 6e-6)
    angle = 2 * np.pi * FREQ * time
    columns = {}
    for name, phase, sign in (("outip", 0.0, 1), ("outin", 0.0, -1), ("outqp", LEAD, 1), ("outqn", LEAD, -1)):
        wave = np.sin(angle + np.radians(phase)) + third * np.sin(3 * (angle + np.radians(phase)))
        columns[f"v({name})"] = 1.35 + sign * amplitude * grow * wave
    columns["v(vcm)"] = np.full_like(time, 1.35)
    columns["v(vdd)"] = np.full_like(time, 3.3)
    columns["v(iref)"] = np.full_like(time, 1.0)
    columns["i(vdd)"] = np.full_like(time, -800e-6)
    columns["i(vvref)"] = np.zeros_like(time)
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(names) + "\n")
        for row in zip(time, *(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    path = tmp_path_factory.mktemp("osc") / "osc.dat"
    write_run(path)
    return osc.analyse(path)


def test_frequency(figures):
    assert figures["freq_mhz"] == pytest.approx(FREQ / 1e6, rel=5e-4)


def test_phase_error(figures):
    assert figures["phase_err_signed_deg"] == pytest.approx(LEAD - 90, abs=0.03)


def test_differential_amplitude(figures):
    assert figures["amp_i_mvpp"] == pytest.approx(400, rel=0.01)
    assert figures["amp_q_mvpp"] == pytest.approx(400, rel=0.01)


def test_thd_and_start(figures):
    assert figures["thd_pct"] == pytest.approx(0.4, rel=0.05)
    assert figures["t90_us"] == pytest.approx(6 * np.log(10), rel=0.05)
    assert figures["ring_pct"] < 0.5


def test_power(figures):
    assert figures["power_mw"] == pytest.approx(3.3 * 0.8 + 0.01, rel=1e-3)


def test_offsets_and_peak(figures):
    assert abs(figures["offset_i_mv"]) < 0.5
    assert abs(figures["offset_q_mv"]) < 0.5
    assert figures["peak_ratio"] == pytest.approx(1.0, abs=0.02)
    assert figures["dip_ratio"] == pytest.approx(1.0, abs=0.02)

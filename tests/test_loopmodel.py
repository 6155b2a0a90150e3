"""Parameters of the loop model from synthetic block benches with known answers."""

import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from oscillator import loopmodel
from oscillator.loopmodel import ModelError
from oscillator.waveform import WaveformError

CASES = Path(__file__).parent / "cases"


# tables and printed values

def test_ac_table_reads_real_and_imaginary_parts():
    freq, columns = loopmodel.read_columns(CASES / "ac_table.dat", ["v(z1)", "i(vz1)"], True)
    assert list(freq) == [1e6, 2e6]
    assert columns["i(vz1)"][1] == pytest.approx(-2e-8 - 2.8e-5j)
    assert columns["v(z1)"][0] == pytest.approx(1.0)


@pytest.mark.parametrize("name", ["ac_unpaired", "ac_garbled", "empty"])
def test_broken_ac_tables_fail(name):
    with pytest.raises(WaveformError):
        loopmodel.read_columns(CASES / f"{name}.dat", ["v(z1)", "i(vz1)"], True)


def test_missing_vector_fails():
    with pytest.raises(WaveformError):
        loopmodel.read_columns(CASES / "ac_table.dat", ["v(z2)"], True)


def test_printed_values():
    log = "b1_low = 9.8e-01\nnoise\nb2_low = 9.7e-01\n"
    assert loopmodel.printed(log, ["b1_low", "b2_low"]) == {"b1_low": 0.98, "b2_low": 0.97}


@pytest.mark.parametrize("log", ["b1_low = 1\n", "b1_low = 1\nb1_low = 2\nb2_low = 1\n", "b1_low = nan\nb2_low = 1\n"])
def test_missing_twice_or_unparsed_values_fail(log):
    with pytest.raises(ModelError):
        loopmodel.printed(log, ["b1_low", "b2_low"])


def test_a2_points():
    vctl, a2, y2 = loopmodel.a2_points((CASES / "a2_points.log").read_text())
    assert list(vctl) == [0.6, 0.7, 0.8, 0.9, 1.0]
    assert a2[2] == pytest.approx(1.87325 - 0.106397j)
    assert y2[0] == pytest.approx(2.5039e-5 + 3.09428e-5j)


def test_too_few_a2_points_fail():
    log = "\n".join((CASES / "a2_points.log").read_text().splitlines()[:3])
    with pytest.raises(ModelError):
        loopmodel.a2_points(log)


# single laws

def test_delay_recovers_gain_and_delay():
    omega = 2 * math.pi * 2e6
    gain, delay = loopmodel.delay(0.98 * loopmodel.allpass(4e-9, omega), omega)
    assert gain == pytest.approx(0.98, rel=1e-9)
    assert delay == pytest.approx(4e-9, rel=1e-9)
    assert abs(loopmodel.allpass(4e-9, 3 * omega)) == pytest.approx(1.0)


def test_a_lead_is_no_delay():
    with pytest.raises(ModelError):
        loopmodel.delay(1 + 0.05j, 2 * math.pi * 2e6)


def test_a2_law_fit():
    law = {"k": 5.8, "v0": 0.7, "s": 0.1, "m": 0.24}
    vctl = np.linspace(0.6, 1.3, 8)
    fitted, worst = loopmodel.fit_a2_law(vctl, loopmodel.a2_law(vctl, **law))
    assert worst < 1e-6
    assert loopmodel.a2_law(0.85, **fitted) == pytest.approx(loopmodel.a2_law(0.85, **law), rel=1e-5)


def test_a2_phase_fit():
    omega = 2 * math.pi * 2e6
    real = np.array([1.2, 1.6, 2.0, 2.4, 2.8])
    a2 = real - 1j * omega * (2.7e-9 * real + 3.3e-9)
    tau, tauf = loopmodel.fit_a2_phase(a2, omega)
    assert tau == pytest.approx(2.7e-9, rel=1e-6)
    assert tauf == pytest.approx(3.3e-9, rel=1e-6)


def test_a2_phase_holds_at_the_settled_a2_and_ignores_the_knee():
    omega = 2 * math.pi * 2e6
    a2 = np.array([0.1 - 0.02j, 1.0 - 0.126j, 1.9 - 0.106j, 2.6 - 0.134j, 3.1 - 0.157j, 3.6 - 0.176j])
    tau, tauf = loopmodel.fit_a2_phase(a2, omega, near=1.7)
    assert tau > 0
    assert -omega * (tau * 1.7 + tauf) == pytest.approx(np.interp(1.7, a2.real, a2.imag), rel=1e-9)
    with pytest.raises(ModelError):
        loopmodel.fit_a2_phase(a2[:3], omega)


def test_limit_fit():
    x = np.linspace(-0.4, 0.4, 17)
    sweeps = [(x, loopmodel.limit(x, gain, 0.3, 1.6, 0.6)) for gain in (1.2, 2.4, 3.5)]
    fitted, worst = loopmodel.fit_limit(sweeps)
    assert worst < 1e-6
    assert fitted["vneg"] == pytest.approx(0.6, rel=1e-4)
    assert fitted["kpair"] == pytest.approx(0.3, rel=1e-4)


def test_limit_sweep_without_zero_fails():
    x = np.linspace(0.05, 0.4, 8)
    with pytest.raises(ModelError):
        loopmodel.fit_limit([(x, 2 * x)])


def test_rectifier_fit_and_its_zero():
    x = np.linspace(0, 0.16, 41)
    reading = loopmodel.soft_max(np.vstack([x, x, -x, -x]), 0.82, 0.048)
    assert reading[0] == pytest.approx(0.0, abs=1e-15)
    fitted, worst = loopmodel.fit_rectifier(x, reading)
    assert fitted["grect"] == pytest.approx(0.82, rel=1e-4)
    assert fitted["vsm"] == pytest.approx(0.048, rel=1e-4)


def test_soft_max_reads_the_largest_phase():
    # a large level dominates whatever the others are, less vsm ln 4
    levels = np.array([[0.5], [0.0], [-0.2], [0.1]])
    assert loopmodel.soft_max(levels, 1.0, 0.01)[0] == pytest.approx(0.5 - 0.01 * math.log(4), abs=1e-6)


def test_ota_fit_and_sign():
    error = np.linspace(-0.07, 0.04, 23)
    current = 0.13e-6 * np.tanh(0.84e-6 * error / 0.13e-6)
    fitted, _ = loopmodel.fit_ota(error, current)
    assert fitted["gm"] == pytest.approx(0.84e-6, rel=1e-3)
    assert fitted["itail"] == pytest.approx(0.13e-6, rel=1e-3)
    with pytest.raises(ModelError):
        loopmodel.fit_ota(error, -current)


def test_attack_and_boost_fit():
    delta = np.linspace(-0.036, 0.068, 27)
    current = loopmodel.attack_boost(delta, 0.62e-6, 0.04)
    assert current[0] > 0 > current[-1]
    fitted, worst = loopmodel.fit_attack(delta, current)
    assert fitted["iattack"] == pytest.approx(0.62e-6, rel=1e-3)
    assert fitted["vn"] == pytest.approx(0.04, rel=1e-3)


def test_clamp_fit_and_a_sweep_that_never_clamps():
    vctl = np.arange(0.5, 1.1, 0.01)
    current = loopmodel.clamp_current(vctl, 21e-6, 0.89, 0.006)
    fitted, _ = loopmodel.fit_clamp(vctl, current)
    assert fitted["vk"] == pytest.approx(0.89, abs=1e-4)
    assert fitted["gk"] == pytest.approx(21e-6, rel=1e-3)
    with pytest.raises(ModelError):
        loopmodel.fit_clamp(vctl, 1e-9 * np.ones_like(vctl))


# B law

CODES = np.arange(32)


def test_linear_b_law_has_no_error():
    error, _ = loopmodel.b_law_error_pct(CODES, 0.98 * (50 + CODES) / 66)
    assert error == pytest.approx(0.0, abs=1e-12)


def test_one_unit_short_in_the_bit3_group():
    units = 50 + CODES - ((CODES // 8) % 2)
    error, code = loopmodel.b_law_error_pct(CODES, units / 66)
    assert code == 8
    assert error == pytest.approx(100 * (57 / 58 - 1), rel=1e-9)


def test_worst_b_law_error_in_both_orders():
    gains = (50 + CODES) / 66
    high = gains.copy()
    high[3] *= 1.004
    high[30] *= 0.993
    error, code = loopmodel.b_law_error_pct(CODES, high)
    assert (code, error) == (30, pytest.approx(-0.7, rel=1e-9))
    low = gains.copy()
    low[3] *= 1.007
    low[30] *= 0.996
    error, code = loopmodel.b_law_error_pct(CODES, low)
    assert (code, error) == (3, pytest.approx(0.7, rel=1e-9))


@pytest.mark.parametrize("codes, gains", [(np.array([0, 15, 31]), np.array([0.75, 0.98, 1.2])),
                                          (np.array([0, 16, 31]), np.array([0.75, -0.98, 1.2])),
                                          (np.array([0, 16, 31]), np.array([0.75, np.nan, 1.2]))])
def test_b_law_without_a_good_code_16_fails(codes, gains):
    with pytest.raises(ModelError):
        loopmodel.b_law_error_pct(codes, gains)


def test_match_picks_the_worst_in_both_orders():
    assert loopmodel.match_pct([1.0, 1.01, 0.995], [1.0, 1.0, 1.0]) == pytest.approx(1.0)
    assert loopmodel.match_pct([1.0, 1.005, 0.99], [1.0, 1.0, 1.0]) == pytest.approx(-1.0)


# the whole extraction on a synthetic loop

OMEGA_POINT = 2 * math.pi * loopmodel.POINT_HZ
LAW = {"k": 5.8, "v0": 0.7, "s": 0.1, "m": 0.24}
TAU_A, TAUF_A = 2.7e-9, 3.3e-9
R, RP1, RP2, CLEAD, UNIT = 30e3, 790.0, 810.0, 144e-15, 556e-15
B1, TAU1, B2, TAU2 = 0.985, 3.4e-9, 0.984, 3.2e-9
GZ1, CZ1, GZ2, CZ2 = -4e-8, 135e-15, -2e-7, 160e-15
BUFFERS = (1.006, 8e-9, 1.026, 17e-9)


def passive_columns(freq):
    omega = 2 * np.pi * freq
    return {"i(vpr)": -np.ones_like(omega) / R + 0j, "i(vprf)": -np.ones_like(omega) / 51e3 + 0j,
            "i(vprz)": -np.ones_like(omega) / 244e3 + 0j, "i(vpc)": -1j * omega * UNIT,
            "i(vpl)": -1j * omega * CLEAD, "i(vpcf)": -1j * omega * 3e-12, "i(vpcl)": -1j * omega * 24e-12}


def synthetic_core(bench_vctl=0.8):
    """Bench tables of a loop made exactly of the model's own elements."""
    freq = np.geomspace(1e4, 4e6, 801)
    omega = 2 * np.pi * freq
    c = 4 * UNIT
    kp, taup, kn, taun = BUFFERS
    plus = kp * loopmodel.allpass(taup, omega)
    minus = kn * loopmodel.allpass(taun, omega)
    zero = np.zeros_like(omega, dtype=complex)
    one = np.ones_like(omega, dtype=complex)

    # z1 driven, R2 from outin
    outin = -minus
    branch2 = loopmodel.branch(R, 0.0, RP2, omega)
    input2 = outin * branch2
    drive_z1 = {"v(vcm)": zero, "v(z1)": one, "i(vz1)": -(GZ1 + 1j * omega * (c + CZ1)),
                "v(outip)": plus, "v(outin)": outin, "v(r2)": outin, "v(p2)": input2 * RP2,
                "i(vjoin2)": input2, "i(vz2)": B2 * loopmodel.allpass(TAU2, omega) * input2}
    drive_z1.update(passive_columns(freq))

    # z2 driven, R1 joined
    a2 = loopmodel.a2_model(bench_vctl, LAW, TAU_A, TAUF_A, omega)
    branch1 = loopmodel.branch(R, CLEAD, RP1, omega)
    load = GZ2 + 1j * omega * (c + CZ2) + (1 - a2) / R + branch1
    drive_z2 = {"v(vcm)": zero, "v(z2)": one, "i(vz2)": -load, "v(xcore.w2)": a2, "v(outqp)": plus,
                "v(outqn)": -minus, "v(r1)": one, "v(p1)": branch1 * RP1, "i(vjoin1)": branch1,
                "i(vz1)": B1 * loopmodel.allpass(TAU1, omega) * branch1}

    # A2 points at 2 MHz and the limit sweeps
    vctl = np.round(np.arange(0.6, 1.31, 0.1), 3)
    a2_points = loopmodel.a2_model(vctl, LAW, TAU_A, TAUF_A, OMEGA_POINT)
    base = GZ2 + 1j * OMEGA_POINT * (c + CZ2) + loopmodel.branch(R, CLEAD, RP1, OMEGA_POINT)
    points = (vctl, a2_points, base + (1 - a2_points) / R)
    x = np.linspace(-0.4, 0.4, 17)
    sweeps = [(x, loopmodel.limit(x, loopmodel.a2_law(v, **LAW), 0.3, 1.6, 0.6)) for v in (0.7, 0.9, 1.2)]
    return freq, drive_z1, drive_z2, points, sweeps


def expected_oscillation():
    """Frequency and A2 of the synthetic loop, solved without the extraction."""
    c = 4 * UNIT
    kp, taup, kn, taun = BUFFERS

    def parts(freq, vctl):
        omega = 2 * math.pi * freq
        forward = (B1 * loopmodel.allpass(TAU1, omega) * loopmodel.branch(R, CLEAD, RP1, omega)
                   / (GZ1 + 1j * omega * (c + CZ1)) * (-kn) * loopmodel.allpass(taun, omega)
                   * B2 * loopmodel.allpass(TAU2, omega) * loopmodel.branch(R, 0.0, RP2, omega))
        load = (GZ2 + 1j * omega * (c + CZ2) + loopmodel.branch(R, CLEAD, RP1, omega)
                + (1 - loopmodel.a2_model(vctl, LAW, TAU_A, TAUF_A, omega)) / R)
        return load - forward

    def vctl_at(freq):
        return brentq(lambda v: parts(freq, v).real, 0.0, 5.0)

    freq = brentq(lambda f: parts(f, vctl_at(f)).imag, 1.2e6, 3.0e6)
    return freq, vctl_at(freq)


def test_assembly_recovers_the_synthetic_loop():
    loop, first, second, stage, kit, figures = loopmodel.assemble(*synthetic_core()[:4], 0.8,
                                                                  synthetic_core()[4])
    freq, vctl = expected_oscillation()
    assert figures["f_linear_hz"] == pytest.approx(freq, rel=2e-4)
    assert figures["vctl_linear_v"] == pytest.approx(vctl, abs=2e-3)
    assert loop["r1"] == pytest.approx(R, rel=1e-6)
    assert loop["c1"] == pytest.approx(4 * UNIT, rel=1e-9)
    assert loop["clead"] == pytest.approx(CLEAD, rel=1e-9)
    assert first["b"] == pytest.approx(B1, rel=1e-4)
    assert second["b"] == pytest.approx(B2, rel=1e-4)
    assert first["delay"] == pytest.approx(TAU1, rel=1e-3)
    assert first["rp"] == pytest.approx(RP1, rel=1e-6)
    assert second["rp"] == pytest.approx(RP2, rel=1e-6)
    assert first["cz"] == pytest.approx(CZ1, rel=1e-3)
    assert second["cz"] == pytest.approx(CZ2, rel=2e-2)
    assert first["kn"] == pytest.approx(BUFFERS[2], rel=1e-4)
    assert first["delayn"] == pytest.approx(BUFFERS[3], rel=1e-3)
    assert stage["tau"] == pytest.approx(TAU_A, rel=1e-3)
    assert stage["vneg"] == pytest.approx(0.6, rel=1e-3)


def test_an_admittance_that_never_crosses_gives_no_oscillation():
    freq, drive_z1, drive_z2, points, sweeps = synthetic_core()
    drive_z2 = dict(drive_z2, **{"i(vz2)": drive_z2["i(vz2)"] - 1j * 1e-3})
    with pytest.raises(ModelError):
        loopmodel.assemble(freq, drive_z1, drive_z2, points, 0.8, sweeps)


def test_agc_parameters_from_synthetic_sweeps():
    kit = {"r_zero": 244e3, "r_filter": 51e3, "c_filter": 3e-12, "c_loop": 24e-12}
    x = np.linspace(0, 0.16, 41)
    rs = loopmodel.soft_max(np.vstack([x, x, -x, -x]), 0.82, 0.048) - 0.0356
    into_cz = loopmodel.attack_boost(rs, 0.62e-6, 0.04)
    ota = 0.13e-6 * np.tanh(0.84e-6 * (-rs) / 0.13e-6)
    rectifier = (x, rs, rs, -ota - into_cz, into_cz * kit["r_zero"])
    vctl = np.arange(0.5, 1.1, 0.01)
    current = loopmodel.clamp_current(vctl, 21e-6, 0.89, 0.006)
    clamp_rs = -0.0356 + 7.7e3 * current
    clamp = (vctl, clamp_rs, clamp_rs + current * kit["r_filter"])
    values = {"margin_mv": 35.6, "preset_v": 0.854}
    control, _ = loopmodel.agc_parameters(rectifier, clamp, values, kit)
    assert control["vsm"] == pytest.approx(0.048, rel=1e-3)
    assert control["gm"] == pytest.approx(0.84e-6, rel=1e-3)
    assert control["iattack"] == pytest.approx(0.62e-6, rel=1e-3)
    assert control["vk"] == pytest.approx(0.89, abs=1e-3)
    assert control["rrect"] == pytest.approx(7.7e3, rel=1e-3)
    assert control["margin"] == pytest.approx(0.0356)

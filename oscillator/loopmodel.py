"""Parameters of the Verilog-A loop model from the block benches."""

import math
import re
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from .waveform import WaveformError

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
POINT = re.compile(r"^a2_point\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")

UNIT_CAPS = 4
CODE_UNITS = 50
MID_CODE = 16


class ModelError(ValueError):
    """A block bench that gives no model parameter."""


def read_columns(path, names, complex_values=False):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    Returns the scale (frequency or swept value) and the named columns. In
    an AC table every vector takes two columns, its real and imaginary parts.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such table")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise WaveformError(f"{path}: empty table")
    header = lines[0].split()
    width = 2 if complex_values else 1
    if (len(header) - 1) % width:
        raise WaveformError(f"{path}: header {header} does not pair its columns")
    vectors = header[1::width]
    if complex_values and header[2::2] != vectors:
        raise WaveformError(f"{path}: header {header} is not an AC table")
    missing = [name for name in names if name not in vectors]
    if missing:
        raise WaveformError(f"{path}: vectors {missing} missing from header {header}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: unparsable line {line[:60]!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: NaN or infinite values")

    columns = {}
    for name in names:
        index = 1 + width * vectors.index(name)
        columns[name] = data[:, index] + 1j * data[:, index + 1] if complex_values else data[:, index]
    return data[:, 0], columns


def printed(log, names):
    """Values that ngspice printed as name = value; every name must appear once."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match and match[1] in names:
            if match[1] in found:
                raise ModelError(f"{match[1]} printed twice")
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"the bench printed no {', '.join(missing)}")
    for name, value in found.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is not a number")
    return found


def a2_points(log):
    """A2 and the admittance at z2 over vctl: arrays vctl, a2, y2 (complex)."""
    rows = []
    for line in log.splitlines():
        match = POINT.match(line.strip())
        if match:
            try:
                rows.append([float(value) for value in match.groups()])
            except ValueError:
                raise ModelError(f"unparsable A2 point {line.strip()!r}") from None
    if len(rows) < 4:
        raise ModelError(f"{len(rows)} A2 points where four or more are needed")
    rows = np.array(rows)
    if not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) <= 0):
        raise ModelError("A2 points must be finite and rise in vctl")
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 2], rows[:, 3] + 1j * rows[:, 4]


def at(freq, response, where):
    """Complex response at where, interpolated on log frequency."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= where <= freq[-1]:
        raise ModelError(f"{where / 1e6:.4g} MHz lies outside the sweep")
    point = np.log(where)
    response = np.asarray(response)
    logf = np.log(freq)
    return complex(np.interp(point, logf, response.real), np.interp(point, logf, response.imag))


def delay(value, omega):
    """Gain k and delay d with value = k (1 - j omega d/2) / (1 + j omega d/2)."""
    angle = np.angle(value)
    if not -math.pi < angle <= 0:
        raise ModelError(f"a phase of {math.degrees(angle):.2f} deg is no delay")
    return abs(value), 2 * math.tan(-angle / 2) / omega


def allpass(delay_s, omega):
    """Response of the model's delay section."""
    half = 0.5j * omega * delay_s
    return (1 - half) / (1 + half)


# Laws of the A2 stage

def a2_law(vctl, k, v0, s, m):
    """A2 against vctl as the model computes it."""
    control = 0.5 * (vctl - v0 + np.sqrt((vctl - v0) ** 2 + s * s))
    return k * np.sqrt(control) / (1 + m * np.sqrt(control))


def fit_a2_law(vctl, a2, least=1.0):
    """k, v0, s and m of the A2 law, fitted where A2 is at least least."""
    vctl = np.asarray(vctl, dtype=float)
    a2 = np.asarray(a2, dtype=float)
    keep = a2 >= least
    if keep.sum() < 4:
        raise ModelError(f"{keep.sum()} A2 points at or above {least} where four are needed")
    start = [a2[keep][-1] / math.sqrt(max(vctl[keep][-1] - vctl[keep][0] + 0.1, 0.1)),
             vctl[keep][0] - 0.05, 0.05, 0.2]
    result = least_squares(lambda p: a2_law(vctl[keep], *p) - a2[keep], start,
                           bounds=([0.01, -1.0, 1e-3, 0.0], [1e3, 3.0, 1.0, 100.0]))
    if not result.success:
        raise ModelError(f"A2 law fit failed: {result.message}")
    worst = float(np.max(np.abs(result.fun)))
    return dict(zip(("k", "v0", "s", "m"), result.x)), worst


def fit_a2_phase(a2, omega, near=None, steep=1.5):
    """tau and tauf with imag(A2) = -omega (tau real(A2) + tauf).

    The slope comes from the points with A2 of steep or more, since the
    stage is slow near its knee, and it is never negative. With near, tauf
    puts the line through the measured phase interpolated at that A2, so that
    the model holds exactly where the loop settles.
    """
    a2 = np.asarray(a2)
    a2 = a2[np.argsort(a2.real)]
    upper = a2[a2.real >= steep]
    if len(upper) < 2:
        raise ModelError(f"fewer than two A2 points of {steep} or more for the phase of A2")
    slope, intercept = np.polyfit(upper.real, -upper.imag / omega, 1)
    tau = max(float(slope), 0.0)
    if near is None:
        return tau, float(np.mean(-upper.imag / omega - tau * upper.real))
    if not a2.real[0] <= near <= a2.real[-1]:
        raise ModelError(f"A2 of {near:.3f} lies outside the A2 points")
    return tau, float(-np.interp(near, a2.real, a2.imag) / omega - tau * near)


def limit(x, gain, kpair, vpos, vneg):
    """w - vcm against z - vcm at a DC gain, with the pair and swing limits."""
    vpair = kpair * gain + 1e-3
    pair = gain * vpair * np.tanh(np.asarray(x) / vpair)
    return np.where(pair > 0, vpos * np.tanh(pair / vpos), vneg * np.tanh(pair / vneg))


def fit_limit(sweeps):
    """kpair, vpos and vneg from DC sweeps [(z - vcm, w - vcm), ...] at several vctl.

    Each sweep's gain is fitted with the limits, from its slope at zero.
    Returns the parameters and the worst residual in volts.
    """
    prepared = []
    for x, y in sweeps:
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
        order = np.argsort(x)
        x, y = x[order], y[order]
        zero = int(np.argmin(np.abs(x)))
        if abs(x[zero]) > 1e-6 or zero == 0 or zero == len(x) - 1:
            raise ModelError("a limit sweep must pass through zero with points on both sides")
        y = y - y[zero]
        gain = (y[zero + 1] - y[zero - 1]) / (x[zero + 1] - x[zero - 1])
        if gain <= 0:
            raise ModelError("a limit sweep with no positive gain")
        prepared.append((x, y, gain))
    gains = [gain for _, _, gain in prepared]

    def residual(p):
        return np.concatenate([limit(x, gain, *p[:3]) - y for (x, y, _), gain in zip(prepared, p[3:])])

    # a few fixed starts, because the upper limit is often barely reached
    best = None
    lower = [0.01, 0.05, 0.05] + [0.5 * gain for gain in gains]
    upper = [5.0, 5.0, 5.0] + [2.0 * gain for gain in gains]
    for start in ([0.1, 0.5, 0.5], [0.3, 1.5, 0.5], [1.0, 1.5, 0.5], [0.3, 3.0, 1.0]):
        result = least_squares(residual, start + gains, bounds=(lower, upper))
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise ModelError("A2 limit fit failed from every start")
    return dict(zip(("kpair", "vpos", "vneg"), best.x[:3])), float(np.max(np.abs(best.fun)))


# Laws of the AGC

def soft_max(levels, grect, vsm):
    """Rectifier reading, zero when every level is zero."""
    levels = np.asarray(levels, dtype=float)
    return grect * vsm * np.log(np.mean(np.exp(levels / vsm), axis=0))


def fit_rectifier(x, reading):
    """grect and vsm from a sweep with two outputs at +x and two at -x.

    reading is the rectifier's level less its level at x = 0.
    """
    x = np.asarray(x, dtype=float)
    reading = np.asarray(reading, dtype=float)
    if len(x) < 4 or abs(x[0]) > 1e-9:
        raise ModelError("the rectifier sweep must start at zero and hold four points")

    def residual(p):
        return soft_max(np.vstack([x, x, -x, -x]), *p) - reading

    result = least_squares(residual, [0.8, 0.04], bounds=([0.1, 1e-3], [2.0, 1.0]))
    if not result.success:
        raise ModelError(f"rectifier fit failed: {result.message}")
    return dict(zip(("grect", "vsm"), result.x)), float(np.max(np.abs(result.fun)))


def fit_ota(error, current):
    """gm and itail with current = itail tanh(gm error / itail)."""
    error = np.asarray(error, dtype=float)
    current = np.asarray(current, dtype=float)
    if error.min() >= 0 or error.max() <= 0:
        raise ModelError("the OTA sweep must cross zero error")
    slope = np.polyfit(error, current, 1)[0]
    if slope <= 0:
        raise ModelError("the OTA current falls with its error")

    def residual(p):
        return (p[1] * np.tanh(p[0] * error / p[1]) - current) / np.max(np.abs(current))

    result = least_squares(residual, [slope, 2 * np.max(np.abs(current))],
                           bounds=([1e-9, 1e-9], [1e-3, 1e-3]), x_scale=[slope, np.max(np.abs(current))])
    if not result.success:
        raise ModelError(f"OTA fit failed: {result.message}")
    return dict(zip(("gm", "itail"), result.x)), float(np.max(np.abs(result.fun)))


def attack_boost(delta, iattack, vn, ratio=1.2, share=1 / 3):
    """Current into the loop capacitor: boost less attack, against rf - rp."""
    rp_side = iattack / (1 + np.exp(-np.asarray(delta, dtype=float) / vn))
    rf_side = iattack - rp_side
    attack = share * np.maximum(0.5 * rp_side - 0.5 * ratio * rf_side, 0)
    boost = np.maximum(0.5 * rf_side - 0.5 * ratio * rp_side, 0)
    return boost - attack


def fit_attack(delta, current, ratio=1.2, share=1 / 3):
    """iattack and vn of the attack and boost pair."""
    delta = np.asarray(delta, dtype=float)
    current = np.asarray(current, dtype=float)
    if current.max() <= 0 or current.min() >= 0:
        raise ModelError("the sweep shows no boost or no attack")
    scale = np.max(np.abs(current))

    def residual(p):
        return (attack_boost(delta, p[0], p[1], ratio, share) - current) / scale

    result = least_squares(residual, [4 * scale, 0.03], bounds=([1e-9, 1e-3], [1e-4, 0.5]),
                           x_scale=[scale, 0.01])
    if not result.success:
        raise ModelError(f"attack fit failed: {result.message}")
    return dict(zip(("iattack", "vn"), result.x)), float(np.max(np.abs(result.fun)))


def clamp_current(vctl, gk, vk, sk):
    """Current that the clamp puts into rf."""
    excess = np.asarray(vctl, dtype=float) - vk
    return gk * 0.5 * (excess + np.sqrt(excess ** 2 + sk ** 2))


def fit_clamp(vctl, current, top=3e-6):
    """gk, vk and sk of the clamp, fitted up to a current of top."""
    vctl = np.asarray(vctl, dtype=float)
    current = np.asarray(current, dtype=float)
    keep = current <= top
    if keep.sum() < 5 or current[keep].max() < 0.2 * top:
        raise ModelError("the clamp sweep does not reach the clamp")
    rising = vctl[keep][np.argmax(current[keep] > 0.2 * top)]

    def residual(p):
        return (clamp_current(vctl[keep], *p) - current[keep]) / top

    result = least_squares(residual, [top / 0.1, rising, 0.02], bounds=([1e-7, 0.0, 1e-3], [1e-2, 3.0, 0.5]),
                           x_scale=[top / 0.1, 0.1, 0.01])
    if not result.success:
        raise ModelError(f"clamp fit failed: {result.message}")
    return dict(zip(("gk", "vk", "sk"), result.x)), float(np.max(np.abs(result.fun))) * top


# B law

def b_law_error_pct(codes, gains):
    """Worst departure in percent of B(code)/B(16) from (50 + code)/66."""
    codes = np.asarray(codes)
    gains = np.asarray(gains, dtype=float)
    if codes.shape != gains.shape or MID_CODE not in codes:
        raise ModelError("the B law needs a gain at every code, code 16 among them")
    if not np.all(np.isfinite(gains)) or np.any(gains <= 0):
        raise ModelError("a B that is not a positive number")
    mid = gains[list(codes).index(MID_CODE)]
    law = (CODE_UNITS + codes) / (CODE_UNITS + MID_CODE)
    error = 100 * (gains / mid / law - 1)
    worst = int(np.argmax(np.abs(error)))
    return float(error[worst]), int(codes[worst])


def match_pct(first, second):
    """Worst departure in percent of first/second from one, signed."""
    ratio = 100 * (np.asarray(first, dtype=float) / np.asarray(second, dtype=float) - 1)
    if not np.all(np.isfinite(ratio)):
        raise ModelError("a B that is not a number")
    return float(ratio[int(np.argmax(np.abs(ratio)))])


# Assembly of the model from the block benches

CORE_Z1 = ["v(vcm)", "v(z1)", "i(vz1)", "v(outip)", "v(outin)", "v(r2)", "v(p2)", "i(vjoin2)", "i(vz2)",
           "i(vpr)", "i(vprf)", "i(vprz)", "i(vpc)", "i(vpl)", "i(vpcf)", "i(vpcl)"]
CORE_Z2 = ["v(vcm)", "v(z2)", "i(vz2)", "v(xcore.w2)", "v(outqp)", "v(outqn)", "v(r1)", "v(p1)", "i(vjoin1)", "i(vz1)"]
POINT_HZ = 2.0e6
LOW_HZ = 1.0e4


def passives(freq, drive):
    """Kit values of the core's and the AGC's passives from their own sources."""
    omega = 2 * math.pi * POINT_HZ

    def resistance(name):
        return -1.0 / at(freq, drive[name], LOW_HZ).real

    def capacitance(name):
        return -at(freq, drive[name], POINT_HZ).imag / omega

    values = {"r_chain": resistance("i(vpr)"), "r_filter": resistance("i(vprf)"), "r_zero": resistance("i(vprz)"),
              "c_unit": capacitance("i(vpc)"), "c_lead": capacitance("i(vpl)"), "c_filter": capacitance("i(vpcf)"),
              "c_loop": capacitance("i(vpcl)")}
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"{name} of {value!r} is no passive value")
    return values


def branch(r, c_lead, rp, omega):
    """Admittance of R with its lead capacitor into the integrator's rp."""
    return 1.0 / (1.0 / (1.0 / r + 1j * omega * c_lead) + rp)


def a2_model(vctl, law, tau, tauf, omega):
    """The model's A2 at vctl and omega."""
    return a2_law(vctl, **law) / (1 + 1j * omega * tau) - 1j * omega * tauf


def assemble(freq, drive_z1, drive_z2, points, bench_vctl, sweeps):
    """Loop parameters from the core's block benches.

    drive_z1 and drive_z2 are the AC tables with z1 and z2 driven, points
    the A2 points (vctl, A2, admittance at z2) at 2 MHz, and sweeps the DC
    transfers of the A2 stage. The parameters are taken at the frequency
    and vctl at which the measured loop oscillates.
    """
    freq = np.asarray(freq, dtype=float)
    kit = passives(freq, drive_z1)
    c1 = c2 = UNIT_CAPS * kit["c_unit"]
    r3 = kit["r_chain"]

    # integrator 1 seen from z2, integrator 2 seen from outin
    v1 = drive_z1["v(z1)"] - drive_z1["v(vcm)"]
    v2 = drive_z2["v(z2)"] - drive_z2["v(vcm)"]
    outin = drive_z1["v(outin)"] - drive_z1["v(vcm)"]
    input1 = drive_z2["i(vjoin1)"]
    input2 = drive_z1["i(vjoin2)"]
    gain1 = drive_z2["i(vz1)"] / input1
    gain2 = drive_z1["i(vz2)"] / input2
    y_r1 = input1 / v2
    y_r2 = input2 / outin
    y_z1 = -drive_z1["i(vz1)"] / v1
    y_z2 = -drive_z2["i(vz2)"] / v2
    w_plus = (drive_z1["v(outip)"] - drive_z1["v(vcm)"]) / v1
    w_minus = -outin / v1
    r1 = at(freq, (drive_z2["v(r1)"] - drive_z2["v(p1)"]) / input1, LOW_HZ).real
    r2 = at(freq, (drive_z1["v(r2)"] - drive_z1["v(p2)"]) / input2, LOW_HZ).real
    rp1_curve = ((drive_z2["v(p1)"] - drive_z2["v(vcm)"]) / input1).real
    rp2_curve = ((drive_z1["v(p2)"] - drive_z1["v(vcm)"]) / input2).real

    # A2 law and its phase
    vctl, a2, y_points = points
    law, law_error = fit_a2_law(vctl, a2.real)
    a2_bench = complex(np.interp(bench_vctl, vctl, a2.real), np.interp(bench_vctl, vctl, a2.imag))
    tau_a, tauf_a = fit_a2_phase(a2, 2 * math.pi * POINT_HZ)

    # oscillation point: A2 moves the admittance at z2 by its own step over R3
    omega = 2 * math.pi * freq
    forward = gain1 * y_r1 * (-w_minus) * y_r2 * gain2 / y_z1
    step = (1 - 1j * omega * tau_a) / r3
    where, a2_shift = oscillation_with_step(freq, forward, y_z2, step)
    step_there = at(freq, step, where)
    settled_a2 = a2_bench.real + a2_shift
    if not a2.real[0] < settled_a2 < a2.real[-1]:
        raise ModelError(f"the loop settles at A2 = {settled_a2:.3f}, outside the bench's range")
    settled_vctl = float(np.interp(settled_a2, a2.real, vctl))
    tau_a, tauf_a = fit_a2_phase(a2, 2 * math.pi * POINT_HZ, near=settled_a2)

    # vctl at which the fitted law gives that A2, so that the law's error stays out of gz2
    low, high = vctl[0] - 0.5, vctl[-1] + 0.5
    if not a2_law(low, **law) < settled_a2 < a2_law(high, **law):
        raise ModelError(f"the A2 law does not reach {settled_a2:.3f}")
    law_vctl = brentq(lambda value: a2_law(value, **law) - settled_a2, low, high)
    w = 2 * math.pi * where

    # integrators at the oscillation point
    rp1 = float(np.interp(where, freq, rp1_curve))
    rp2 = float(np.interp(where, freq, rp2_curve))
    b1, delay1 = delay(at(freq, gain1 * y_r1, where) / branch(r1, kit["c_lead"], rp1, w), w)
    b2, delay2 = delay(at(freq, gain2 * y_r2, where) / branch(r2, 0.0, rp2, w), w)
    kp1, delayp1 = delay(at(freq, w_plus, where), w)
    kn1, delayn1 = delay(at(freq, w_minus, where), w)
    kp2, delayp2 = delay(at(freq, (drive_z2["v(outqp)"] - drive_z2["v(vcm)"]) / v2, where), w)
    kn2, delayn2 = delay(at(freq, -(drive_z2["v(outqn)"] - drive_z2["v(vcm)"]) / v2, where), w)
    load1 = at(freq, y_z1, where)
    cz1 = load1.imag / w - c1

    # z2 at the settled A2, less what the model puts there itself
    load2 = (at(freq, y_z2, where) - a2_shift * step_there
             - (1 - a2_model(law_vctl, law, tau_a, tauf_a, w)) / r3
             - branch(r1, kit["c_lead"], rp1, w))
    cz2 = load2.imag / w - c2

    # output limit of the A2 stage
    limits, limit_error = fit_limit(sweeps)

    loop = {"c1": c1, "c2": c2, "r1": r1, "r2": r2, "r3": r3, "clead": kit["c_lead"]}
    first = {"b": b1, "delay": delay1, "rp": rp1, "gz": load1.real, "cz": cz1,
             "kp": kp1, "delayp": delayp1, "kn": kn1, "delayn": delayn1}
    second = {"b": b2, "delay": delay2, "rp": rp2, "gz": load2.real, "cz": cz2,
              "kp": kp2, "delayp": delayp2, "kn": kn2, "delayn": delayn2}
    stage = dict(law, tau=tau_a, tauf=tauf_a, **limits)
    for name, value in {"cz1": cz1, "cz2": cz2}.items():
        if value < 0:
            raise ModelError(f"{name} comes out negative ({value * 1e15:.1f} fF)")
    figures = {"f_linear_hz": where, "vctl_linear_v": settled_vctl, "vctl_law_v": law_vctl, "a2_linear": settled_a2,
               "a2_law_error": law_error, "a2_limit_error_v": limit_error}
    return loop, first, second, stage, kit, figures


def oscillation_with_step(freq, forward, admittance, step, band=(1.0e6, 3.5e6)):
    """Frequency and real A2 shift x at which forward = admittance - x step."""
    freq = np.asarray(freq, dtype=float)
    difference = np.asarray(admittance) - np.asarray(forward)
    step = np.asarray(step)
    if difference.shape != freq.shape or step.shape != freq.shape:
        raise ModelError("responses differ from the frequency axis in length")
    balance = difference.imag - difference.real * step.imag / step.real
    inside = (freq >= band[0]) & (freq <= band[1])
    logf = np.log(freq[inside])
    balance = balance[inside]
    crossing = np.nonzero(np.sign(balance[:-1]) * np.sign(balance[1:]) < 0)[0]
    if len(crossing) != 1:
        raise ModelError(f"{len(crossing)} oscillation points between {band[0] / 1e6:g} and "
                         f"{band[1] / 1e6:g} MHz where one is needed")
    k = crossing[0]
    fraction = balance[k] / (balance[k] - balance[k + 1])
    where = float(np.exp(logf[k] + fraction * (logf[k + 1] - logf[k])))
    shift = at(freq, difference, where).real / at(freq, step, where).real
    return where, shift


def agc_parameters(rectifier, clamp, values, kit):
    """AGC parameters from the rectifier and clamp sweeps and the printed levels.

    rectifier holds x, rs, rf (both less rp), the current through the held
    vctl and cz - vctl; clamp holds vctl, rs and rf (less rp).
    """
    x, rs, rf, held, loop_voltage = rectifier
    margin = values["margin_mv"] * 1e-3
    law, rect_error = fit_rectifier(x, rs - rs[0])

    # error OTA and the attack and boost pair, from one sweep
    into_cz = loop_voltage / kit["r_zero"]
    ota = -held - into_cz
    gains, ota_error = fit_ota(-rf, ota)
    pair, pair_error = fit_attack(rf, into_cz)

    # clamp current into rf, and the rectifier's own resistance under it
    vctl, clamp_rs, clamp_rf = clamp
    current = (clamp_rf - clamp_rs) / kit["r_filter"]
    clamp_law, clamp_error = fit_clamp(vctl, current)
    small = (current > 0.1e-6) & (current < 2e-6)
    if small.sum() < 2:
        raise ModelError("too few clamp points for the rectifier's resistance")
    rrect = float(np.polyfit(current[small], clamp_rs[small], 1)[0])
    if rrect <= 0:
        raise ModelError("the rectifier's resistance comes out negative")

    parameters = {"grect": law["grect"], "vsm": law["vsm"], "margin": margin, "rrect": rrect,
                  "rfilter": kit["r_filter"], "cfilter": kit["c_filter"], "gm": gains["gm"],
                  "itail": gains["itail"], "iattack": pair["iattack"], "vn": pair["vn"],
                  "gk": clamp_law["gk"], "vk": clamp_law["vk"], "sk": clamp_law["sk"],
                  "rzero": kit["r_zero"], "cloop": kit["c_loop"], "vpreset": values["preset_v"]}
    figures = {"rect_error_v": rect_error, "ota_error": ota_error, "pair_error": pair_error,
               "clamp_error_a": clamp_error}
    return parameters, figures

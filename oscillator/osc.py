"""Figures of one whole-circuit transient run."""

import numpy as np

from . import measure
from .waveform import read_table, window

# Enable edge and steady-state window of benches/osc.sp, seconds
EDGE = 3e-6
STEADY = (EDGE + 80e-6, EDGE + 100e-6)
IREF = 10e-6

VECTORS = ["v(outip)", "v(outin)", "v(outqp)", "v(outqn)", "v(vcm)", "v(vdd)", "v(iref)", "i(vdd)", "i(vvref)"]
OUTPUTS = ["outip", "outin", "outqp", "outqn"]


def analyse(path):
    """Read a run's table and return its figures by name."""
    time, columns = read_table(path, VECTORS)
    out = {name: columns[f"v({name})"] for name in OUTPUTS}
    in_phase = out["outip"] - out["outin"]
    quadrature = out["outqp"] - out["outqn"]

    # steady-state window
    steady_time, steady_i = window(time, in_phase, *STEADY)
    _, steady_q = window(time, quadrature, *STEADY)
    freq = measure.frequency(steady_time, steady_i)
    figures = {"freq_mhz": freq / 1e6}

    # quadrature and amplitude
    error = measure.quadrature_error_deg(steady_time, steady_i, steady_q, freq)
    figures["phase_err_deg"] = abs(error)
    figures["phase_err_signed_deg"] = error
    figures["amp_i_mvpp"] = 1e3 * measure.peak_to_peak(steady_time, steady_i, freq)
    figures["amp_q_mvpp"] = 1e3 * measure.peak_to_peak(steady_time, steady_q, freq)

    # distortion of each single-ended output
    thd = {}
    for name in OUTPUTS:
        steady_time, steady_value = window(time, out[name], *STEADY)
        thd[name] = measure.thd_pct(steady_time, steady_value, freq)
        figures[f"thd_{name}_pct"] = thd[name]
    figures["thd_pct"] = measure.worst(thd)[1]

    # start-up and settling of both envelopes
    t90, ring, peak, low = {}, {}, {}, {}
    for name, signal in (("i", in_phase), ("q", quadrature)):
        ends, values = measure.envelope(time, signal, freq, EDGE)
        t90[name], ring[name], peak[name] = measure.settling(ends, values, STEADY[0], EDGE)
        low[name] = -measure.dip(ends, values, STEADY[0])
    figures["t90_us"] = 1e6 * measure.worst(t90)[1]
    figures["ring_pct"] = measure.worst(ring)[1]
    figures["peak_ratio"] = measure.worst(peak)[1]
    figures["dip_ratio"] = -measure.worst(low)[1]

    # differential DC offset of each pair
    steady_time, steady_i = window(time, in_phase, *STEADY)
    _, steady_q = window(time, quadrature, *STEADY)
    figures["offset_i_mv"] = 1e3 * measure.mean_level(steady_time, steady_i, freq)
    figures["offset_q_mv"] = 1e3 * measure.mean_level(steady_time, steady_q, freq)

    # supply and reference power
    _, vdd = window(time, columns["v(vdd)"], *STEADY)
    steady_time, idd = window(time, -columns["i(vdd)"], *STEADY)
    _, viref = window(time, columns["v(iref)"], *STEADY)
    _, ivref = window(time, -columns["i(vvref)"], *STEADY)
    supply = np.trapezoid(vdd * idd, steady_time) / (steady_time[-1] - steady_time[0])
    reference = np.trapezoid(viref * IREF + 1.2 * ivref, steady_time) / (steady_time[-1] - steady_time[0])
    figures["idd_ua"] = 1e6 * np.trapezoid(idd, steady_time) / (steady_time[-1] - steady_time[0])
    figures["power_mw"] = 1e3 * (supply + reference)

    # signal on vcm
    steady_time, vcm = window(time, columns["v(vcm)"], *STEADY)
    figures["vcm_2mhz_mv"] = 1e3 * abs(measure.tone(steady_time, vcm, freq))
    return figures


def report(figures):
    """Print figures as name = value lines."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

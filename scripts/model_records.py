#!/usr/bin/env python3
"""Long records of the Verilog-A loop model, from block benches on the extracted core

Usage: scripts/model_records.py agc|codes|temp
agc    the AGC settling over 1 ms at tt, slow and fast
codes  the frequency at codes 0 to 31 at tt, with B from a block bench at each code
temp   the frequency from -40 to 125 C at tt and 3.3 V with the code trimmed at 27 C held
Each writes its table to build/model/ and prints its figures. codes and temp
also run the whole circuit on transistors at three of their points.
"""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oscillator import bench, corners, loopmodel, measure, modelrun, spice, trim  # noqa: E402
from oscillator.waveform import WaveformError, read_table  # noqa: E402

EXTRACTED = corners.ROOT / "build" / "extracted" / "core_merged.spice"
OUT = corners.ROOT / "build" / "model"
TEMPERATURES = (-40, -20, 0, 27, 50, 75, 100, 125)
CHECKED_CODES = (0, 16, 31)
CHECKED_TEMPERATURES = (-40, 27, 125)
AGC_STOP = 1e-3


def prepare(name, corner):
    """Run folder and header of one record at one corner."""
    folder = OUT / name / corner.replace("/", "_")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "corner.sp"
    header.write_text(corners.header(corner))
    return folder, header


def model_at(folder, header, code=trim.MID_CODE, temp=None, vdd=None):
    """Loop model from block benches at one condition."""
    core = modelrun.core_benches(folder / "core", header, EXTRACTED, code, temp, vdd)
    agc = modelrun.agc_benches(folder / "agc", header, EXTRACTED, temp, vdd)
    return modelrun.parameters(core, agc)


def write_table(path, names, rows):
    """Whitespace table with a header line, one row a line."""
    lines = [" ".join(names)] + [" ".join(f"{value:.9g}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"model_records: wrote {path}", flush=True)


def transistors(folder, header, cases):
    """45 us whole-circuit runs at (code, temp) cases, two at a time; frequencies in Hz."""
    def run(case):
        code, temp = case
        name = f"code{code}" if temp is None else f"code{code}_t{temp}"
        vdd = None if temp is None else 3.3
        return bench.frequency(folder / "transistors" / name, header, EXTRACTED, code, temp, vdd)

    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(run, cases))


def agc_record():
    """Envelope and vctl over 1 ms from the enable edge at each corner."""
    summary = []
    for corner in ("tt", "slow", "fast"):
        folder, header = prepare("agc", corner)
        model = model_at(folder, header)
        run = modelrun.run_loop(folder / "loop", model, AGC_STOP)
        stamp, columns = read_table(run / "loop.dat", modelrun.LOOP_VECTORS)
        in_phase = columns["v(outip)"] - columns["v(outin)"]
        final_start = modelrun.EDGE + AGC_STOP - 100e-6
        figures = modelrun.loop_figures(run, final_start, modelrun.EDGE + AGC_STOP)
        ends, values = measure.envelope(stamp, in_phase, figures["freq"], modelrun.EDGE)
        t90, ring, peak = measure.settling(ends, values, final_start, modelrun.EDGE)
        vctl = np.interp(ends, stamp, columns["v(vctl)"])
        write_table(OUT / f"agc_{corner}.dat", ["time_us", "envelope_mvpp", "vctl_v"],
                    zip((ends - modelrun.EDGE) * 1e6, values * 1e3, vctl))

        # drift of the envelope over the second half of the record
        half = ends > modelrun.EDGE + AGC_STOP / 2
        drift = 100 * (values[half][-1] / values[half][0] - 1)
        summary.append((corner, figures["freq"] / 1e6, figures["amp_i"] * 1e3, t90 * 1e6, peak, ring, drift,
                        figures["vctl"]))
    print("corner f_mhz amp_mvpp t90_us peak_ratio ring_last100us_pct drift_half_ms_pct vctl_v")
    for row in summary:
        print("{} {:.5f} {:.1f} {:.1f} {:.2f} {:.4f} {:+.4f} {:.4f}".format(*row))


def codes_record():
    """Frequency of the model at every code, with B from a block bench at each code."""
    folder, header = prepare("codes", "tt")
    model = model_at(folder, header)
    codes = np.arange(32)

    # B at every code, two runs at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        gains = list(pool.map(lambda code: modelrun.b_law(folder / "blaw", header, EXTRACTED, [code])[0], codes))
    gains = np.array(gains)
    mid = gains[trim.MID_CODE]

    # the loop at each code, B scaled from its code-16 value
    rows = []
    for code in codes:
        scaled = {name: dict(values) for name, values in model.items()}
        scaled["integrator1"]["b"] *= gains[code, 0] / mid[0]
        scaled["integrator2"]["b"] *= gains[code, 1] / mid[1]
        figures = modelrun.loop_figures(modelrun.run_loop(folder / "loop" / f"code{code}", scaled))
        rows.append((code, figures["freq"], gains[code, 0], gains[code, 1]))
    rows = np.array(rows)
    freq = rows[:, 1]
    law = freq[trim.MID_CODE] * (trim.OFFSET + codes) / trim.UNITS_AT_MID
    error = 100 * (freq / law - 1)
    write_table(OUT / "codes_tt.dat", ["code", "f_model_hz", "b1", "b2", "law_error_pct"],
                np.column_stack([rows, error]))

    # the whole circuit at three codes
    checked = transistors(folder, header, [(code, None) for code in CHECKED_CODES])
    write_table(OUT / "codes_transistors_tt.dat", ["code", "f_transistor_hz", "f_model_hz"],
                [(code, value, freq[code]) for code, value in zip(CHECKED_CODES, checked)])
    for code, value in zip(CHECKED_CODES, checked):
        print(f"code {code}: transistors {value / 1e6:.5f} MHz ({value / checked[1]:.4f} of code 16), "
              f"model {freq[code] / 1e6:.5f} MHz ({freq[code] / freq[16]:.4f}), "
              f"model off by {100 * (freq[code] / value - 1):+.2f} %")

    b_error = max((loopmodel.b_law_error_pct(codes, gains[:, k]) for k in (0, 1)), key=lambda item: abs(item[0]))
    steps = 100 * (freq[1:] / freq[:-1] - 1)
    print(f"f_code0_mhz = {freq[0] / 1e6:.5f}")
    print(f"f_code16_mhz = {freq[16] / 1e6:.5f}")
    print(f"f_code31_mhz = {freq[31] / 1e6:.5f}")
    print(f"span = {freq[31] / freq[16]:.4f} / {freq[0] / freq[16]:.4f} of code 16")
    print(f"f_law_error_pct = {error[np.argmax(np.abs(error))]:+.4f} at code {int(np.argmax(np.abs(error)))}")
    print(f"b_law_error_pct = {b_error[0]:+.4f} at code {b_error[1]}")
    print(f"step_pct = {steps.min():.3f} to {steps.max():.3f}")


def temp_record():
    """Frequency from -40 to 125 C at tt and 3.3 V with the code trimmed at 27 C held."""
    folder, header = prepare("temp", "tt")
    model = model_at(folder / "trim", header, trim.MID_CODE, 27, 3.3)
    freq_mid = modelrun.loop_figures(modelrun.run_loop(folder / "trim" / "loop", model))["freq"]
    code = trim.trim_code(freq_mid)
    print(f"model_records: {freq_mid / 1e6:.5f} MHz at code 16 and 27 C, code {code} held", flush=True)

    rows = []
    for temp in TEMPERATURES:
        case = folder / f"t{temp}"
        model = model_at(case, header, code, temp, 3.3)
        figures = modelrun.loop_figures(modelrun.run_loop(case / "loop", model))
        rows.append((temp, figures["freq"], trim.error_pct(figures["freq"]), code, figures["amp_i"] * 1e3,
                     model["integrator1"]["b"], model["integrator1"]["rp"], model["integrator1"]["cz"] * 1e15))
        print(f"model_records: {temp} C {figures['freq'] / 1e6:.5f} MHz", flush=True)
    write_table(OUT / "temp_tt.dat", ["temp_c", "f_model_hz", "dev_pct", "code", "amp_mvpp", "b1", "rp1_ohm", "cz1_ff"],
                rows)
    rows = np.array(rows)

    # the whole circuit at three temperatures with the same code
    checked = transistors(folder, header, [(code, temp) for temp in CHECKED_TEMPERATURES])
    model_freq = [rows[TEMPERATURES.index(temp), 1] for temp in CHECKED_TEMPERATURES]
    write_table(OUT / "temp_transistors_tt.dat", ["temp_c", "f_transistor_hz", "f_model_hz"],
                zip(CHECKED_TEMPERATURES, checked, model_freq))
    for temp, value, model_value in zip(CHECKED_TEMPERATURES, checked, model_freq):
        print(f"{temp} C: transistors {value / 1e6:.5f} MHz, model {model_value / 1e6:.5f} MHz, "
              f"model off by {100 * (model_value / value - 1):+.2f} %")
    print(f"code = {code}")
    print(f"dev_pct = {rows[:, 2].min():+.3f} to {rows[:, 2].max():+.3f}")
    print(f"f_span_mhz = {rows[:, 1].min() / 1e6:.5f} to {rows[:, 1].max() / 1e6:.5f}")


RECORDS = {"agc": agc_record, "codes": codes_record, "temp": temp_record}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in RECORDS:
        sys.exit(__doc__)
    if not EXTRACTED.is_file():
        sys.exit(f"model_records: {EXTRACTED} is missing; run make layout first")
    modelrun.standalone(OUT / "spice")
    start = time.time()
    try:
        RECORDS[sys.argv[1]]()
    except (spice.SimulationError, loopmodel.ModelError, WaveformError, ValueError) as error:
        sys.exit(f"model_records: {sys.argv[1]} FAILED after {time.time() - start:.0f} s: {error}")
    print(f"model_records: {sys.argv[1]} took {time.time() - start:.0f} s")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Frequency of the loop model against code and temperature

Usage: scripts/plot_model.py RECORDS_DIR DOC_DIR
Reads the tables of make model-codes and make model-temp (codes_tt.dat,
temp_tt.dat and their transistor checks) and writes freq_code.png and
freq_temp.png.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oscillator import loopmodel, trim  # noqa: E402

if len(sys.argv) != 3:
    sys.exit(__doc__)
records, doc = Path(sys.argv[1]), Path(sys.argv[2])

# frequency against code, with the linear law through code 16
codes, columns = loopmodel.read_columns(records / "codes_tt.dat", ["f_model_hz", "law_error_pct"])
freq = columns["f_model_hz"] / 1e6
law = freq[trim.MID_CODE] * (trim.OFFSET + codes) / trim.UNITS_AT_MID
figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True, height_ratios=[2, 1])
top.plot(codes, freq, "o", markersize=4, label="model, tt")
top.plot(codes, law, "-", linewidth=1, label="(50 + code)/66 of code 16")
checked, measured = loopmodel.read_columns(records / "codes_transistors_tt.dat", ["f_transistor_hz"])
top.plot(checked, measured["f_transistor_hz"] / 1e6, "x", color="k", label="transistors, extracted core, tt")
top.set_ylabel("frequency (MHz)")
top.set_title("Frequency against code, model at tt")
top.legend(loc="upper left")
bottom.plot(codes, columns["law_error_pct"], "o-", markersize=3)
bottom.axhline(0, color="0.5", linewidth=0.8)
bottom.set_xlabel("code")
bottom.set_ylabel("model from law (%)")
figure.tight_layout()
figure.savefig(doc / "freq_code.png", dpi=100)
print(f"plot_model: wrote {doc / 'freq_code.png'}")

# frequency against temperature with the code held
temps, columns = loopmodel.read_columns(records / "temp_tt.dat", ["f_model_hz", "dev_pct", "code"])
held = int(columns["code"][0])
figure, axis = plt.subplots(figsize=(6, 3.5))
axis.plot(temps, columns["f_model_hz"] / 1e6, "o-", markersize=4, label=f"model, tt, 3.3 V, code {held} held")
checked, measured = loopmodel.read_columns(records / "temp_transistors_tt.dat", ["f_transistor_hz"])
axis.plot(checked, measured["f_transistor_hz"] / 1e6, "x", color="k", label="transistors, extracted core")
axis.axhspan(trim.TARGET_HZ * 0.96 / 1e6, trim.TARGET_HZ * 1.04 / 1e6, color="0.92", label="2 MHz +/- 4 %")
axis.set_xlabel("temperature (C)")
axis.set_ylabel("frequency (MHz)")
axis.set_title("Frequency against temperature, model at tt")
axis.legend(loc="lower left")
figure.tight_layout()
figure.savefig(doc / "freq_temp.png", dpi=100)
print(f"plot_model: wrote {doc / 'freq_temp.png'}")

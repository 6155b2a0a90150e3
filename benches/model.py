#!/usr/bin/env python3
"""Verilog-A loop model against the transistors at one corner"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oscillator import bench, loopmodel, modelrun, spice, trim  # noqa: E402
from oscillator.waveform import WaveformError  # noqa: E402

header, netlist, folder = bench.environment()

try:
    # block benches of the core and the AGC on transistors
    core = modelrun.core_benches(folder / "core", header, netlist)
    agc = modelrun.agc_benches(folder / "agc", header, netlist)
    model = modelrun.parameters(core, agc)

    # the model loop from its own start-up
    loop = modelrun.loop_figures(modelrun.run_loop(folder / "loop", model))

    # the whole circuit on transistors at code 16
    run = bench.simulate(folder / "transistor", header, netlist, trim.MID_CODE, bench.FREQUENCY_STOP)
    transistor = modelrun.transistor_figures(run)
except (spice.SimulationError, loopmodel.ModelError, WaveformError) as error:
    sys.exit(f"model: {error}")

first, second, stage = model["integrator1"], model["integrator2"], model["gain2"]
figures = model["figures"]
settled_a2 = float(loopmodel.a2_law(loop["vctl"], stage["k"], stage["v0"], stage["s"], stage["m"]))
report = {
    "freq_err_pct": 100 * abs(loop["freq"] / transistor["freq"] - 1),
    "f_model_mhz": loop["freq"] / 1e6,
    "f_transistor_mhz": transistor["freq"] / 1e6,
    "f_linear_mhz": figures["f_linear_hz"] / 1e6,
    "b1": first["b"],
    "b2": second["b"],
    "b1_delay_ns": first["delay"] * 1e9,
    "b2_delay_ns": second["delay"] * 1e9,
    "w1_delay_ns": first["delayn"] * 1e9,
    "rp1_ohm": first["rp"],
    "rp2_ohm": second["rp"],
    "rz1_mohm": 1e-6 / first["gz"],
    "rz2_mohm": 1e-6 / second["gz"],
    "cz1_ff": first["cz"] * 1e15,
    "cz2_ff": second["cz"] * 1e15,
    "c1_ff": model["loop"]["c1"] * 1e15,
    "r1_ohm": model["loop"]["r1"],
    "r2_ohm": model["loop"]["r2"],
    "r3_ohm": model["loop"]["r3"],
    "a2_k": stage["k"],
    "a2_v0_v": stage["v0"],
    "a2_law_error": figures["a2_law_error"],
    "a2_limit_error_mv": figures["a2_limit_error_v"] * 1e3,
    "a2_vpos_v": stage["vpos"],
    "a2_vneg_v": stage["vneg"],
    "a2_linear": figures["a2_linear"],
    "a2_model": settled_a2,
    "vctl_linear_v": figures["vctl_linear_v"],
    "vctl_model_v": loop["vctl"],
    "amp_model_mvpp": loop["amp_i"] * 1e3,
    "amp_transistor_mvpp": transistor["amp_i"] * 1e3,
    "phase_model_deg": loop["phase"],
}
for name, value in report.items():
    print(f"{name} = {value:.6g}")

"""Block benches of the loop model and runs of the Verilog-A loop."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import bench, corners, loopmodel, measure, spice
from .waveform import read_table, window

CORE_DECK = corners.ROOT / "benches" / "model_core.sp"
AGC_DECK = corners.ROOT / "benches" / "model_agc.sp"
LOOP_DECK = corners.ROOT / "benches" / "model_loop.sp"
BLAW_DECK = corners.ROOT / "benches" / "blaw_core.sp"
OSDI = corners.ROOT / "build" / "models" / "quadrature_loop.osdi"

BENCH_VCTL = 0.8
LIMIT_VCTL = ("0.7", "0.9", "1.2")
EDGE = 3e-6
LOOP_VECTORS = ["v(outip)", "v(outin)", "v(outqp)", "v(outqn)", "v(vctl)", "v(z1)", "v(z2)", "v(w2)"]
NODE = re.compile(r"^\s*(\S+) = ([-+0-9.eE]+)\s*$")


def standalone(folder):
    """Load the kit's models and the loop model in runs made outside signoff."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not OSDI.is_file():
        raise spice.SimulationError(f"{OSDI} is missing; run make model")
    corners.spiceinit(folder)
    init = folder / ".spiceinit"
    init.write_text(init.read_text() + f"osdi '{OSDI}'\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)


def nodesets(log):
    """.nodeset lines for every circuit node that an op run printed."""
    lines = []
    for line in log.splitlines():
        match = NODE.match(line)
        if match and "#" not in match[1] and not match[1].startswith(("n.", "@")):
            lines.append(f".nodeset v({match[1]})={match[2]}")
    if not lines:
        raise spice.SimulationError("the operating point printed no node voltages")
    return "\n".join(lines)


def from_operating_point(folder, title, header, text):
    """Run a deck twice: its operating point first, then the deck from there.

    Every analysis of the second run starts from the nodesets of the first,
    which spares the extracted core a gmin stepping at each one.
    """
    circuit, control = text.split(".control", 1)
    op = spice.run(Path(folder) / "op", title, header,
                   circuit + ".control\nop\nset width=400\nprint all\n.endc\n.end\n")
    return spice.run(folder, title, header, f"{circuit}\n{nodesets(op)}\n.control{control}")


def core_benches(folder, header, netlist, code=16, temp=None, vdd=None):
    """AC and DC benches of the core; returns the tables and the log."""
    folder = Path(folder)
    text = spice.body(CORE_DECK, netlist, {"code": code})
    head = f".include {header}\n{bench.conditions(temp, vdd)}"
    print(f"model: core benches at code {code} in {folder}", file=sys.stderr, flush=True)
    log = from_operating_point(folder, "SPRY-QUADRATURE loop model, block benches of the core", head, text)
    bench.check_conditions(log, temp, vdd)
    freq, drive_z1 = loopmodel.read_columns(folder / "drive_z1.dat", loopmodel.CORE_Z1, True)
    freq_z2, drive_z2 = loopmodel.read_columns(folder / "drive_z2.dat", loopmodel.CORE_Z2, True)
    if len(freq_z2) != len(freq) or np.any(freq_z2 != freq):
        raise loopmodel.ModelError("the two AC runs have different frequency axes")
    sweeps = []
    for value in LIMIT_VCTL:
        parts = [loopmodel.read_columns(folder / f"limit_{side}_{value}.dat", ["zin", "win"])[1]
                 for side in ("up", "down")]
        sweeps.append((np.concatenate([part["zin"] for part in parts]),
                       np.concatenate([part["win"] for part in parts])))
    return {"freq": freq, "z1": drive_z1, "z2": drive_z2, "points": loopmodel.a2_points(log),
            "sweeps": sweeps, "log": log}


def agc_benches(folder, header, netlist, temp=None, vdd=None):
    """DC benches of the AGC; returns its sweeps and printed levels."""
    folder = Path(folder)
    text = spice.body(AGC_DECK, netlist)
    head = f".include {header}\n{bench.conditions(temp, vdd)}"
    print(f"model: AGC benches in {folder}", file=sys.stderr, flush=True)
    log = from_operating_point(folder, "SPRY-QUADRATURE loop model, block benches of the AGC", head, text)
    bench.check_conditions(log, temp, vdd)
    values = loopmodel.printed(log, ["vcm_v", "vcmp_v", "vcmn_v", "margin_mv", "preset_v"])
    x, rectifier = loopmodel.read_columns(folder / "rectifier.dat", ["rs", "rf", "i_vctl", "v_loop"])
    _, clamp = loopmodel.read_columns(folder / "clamp.dat", ["vc", "rs", "rf"])
    return {"rectifier": (x, rectifier["rs"], rectifier["rf"], rectifier["i_vctl"], rectifier["v_loop"]),
            "clamp": (clamp["vc"], clamp["rs"], clamp["rf"]), "values": values}


def parameters(core, agc):
    """Every parameter of the loop model, and the figures of its extraction."""
    loop, first, second, stage, kit, figures = loopmodel.assemble(
        core["freq"], core["z1"], core["z2"], core["points"], BENCH_VCTL, core["sweeps"])
    control, agc_figures = loopmodel.agc_parameters(agc["rectifier"], agc["clamp"], agc["values"], kit)
    loop["vcm"] = agc["values"]["vcm_v"]
    figures.update(agc_figures)
    return {"loop": loop, "integrator1": first, "integrator2": second, "gain2": stage, "control": control,
            "figures": figures}


def cards(model):
    """Parameter lines and model cards of the loop deck."""
    loop = " ".join(f"{name}={value:.9g}" for name, value in model["loop"].items())
    lines = [f".param {loop}"]
    kinds = {"integrator1": "integrator", "integrator2": "integrator", "gain2": "a2stage", "control": "agc"}
    for name, kind in kinds.items():
        values = " ".join(f"{key}={value:.9g}" for key, value in model[name].items())
        lines.append(f".model {name} {kind} {values}")
    return "\n".join(lines) + "\n"


def run_loop(folder, model, stop=45e-6):
    """Run the Verilog-A loop from the enable edge; returns the run folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "loop_parameters.spice").write_text(cards(model))
    text = spice.body(LOOP_DECK, None, {"tstop": f"{{tedge+{stop * 1e6:g}u}}"})
    print(f"model: Verilog-A loop for {stop * 1e6:g} us in {folder}", file=sys.stderr, flush=True)
    spice.run(folder, "SPRY-QUADRATURE loop model from the enable edge", "", text)
    return folder


def loop_figures(folder, start=EDGE + 30e-6, stop=EDGE + 45e-6):
    """Frequency, amplitudes and settled vctl and A2 input of a loop run."""
    time, columns = read_table(Path(folder) / "loop.dat", LOOP_VECTORS)
    steady_time, in_phase = window(time, columns["v(outip)"] - columns["v(outin)"], start, stop)
    _, quadrature = window(time, columns["v(outqp)"] - columns["v(outqn)"], start, stop)
    freq = measure.frequency(steady_time, in_phase)
    _, vctl = window(time, columns["v(vctl)"], start, stop)
    return {"freq": freq,
            "amp_i": measure.peak_to_peak(steady_time, in_phase, freq),
            "amp_q": measure.peak_to_peak(steady_time, quadrature, freq),
            "vctl": measure.mean_level(steady_time, vctl, freq),
            "phase": measure.quadrature_error_deg(steady_time, in_phase, quadrature, freq)}


def transistor_figures(folder, start=bench.FREQUENCY_WINDOW[0], stop=bench.FREQUENCY_WINDOW[1]):
    """Frequency and I amplitude of a whole-circuit run."""
    time, columns = read_table(Path(folder) / "osc.dat", ["v(outip)", "v(outin)"])
    steady_time, in_phase = window(time, columns["v(outip)"] - columns["v(outin)"], start, stop)
    freq = measure.frequency(steady_time, in_phase)
    return {"freq": freq, "amp_i": measure.peak_to_peak(steady_time, in_phase, freq)}


def b_law(folder, header, netlist, codes, temp=None, vdd=None):
    """B of both integrators at each code (codes x 2), from DC steps at their far ends."""
    folder = Path(folder)
    gains = []
    for code in codes:
        text = spice.body(BLAW_DECK, netlist, {"code": code})
        head = f".include {header}\n{bench.conditions(temp, vdd)}"
        print(f"model: B at code {code} in {folder}", file=sys.stderr, flush=True)
        log = spice.run(folder / f"code{code}", "SPRY-QUADRATURE B of both integrators at one code", head, text)
        bench.check_conditions(log, temp, vdd)
        values = loopmodel.printed(log, ["b1_low", "b2_low"])
        gains.append([values["b1_low"], values["b2_low"]])
    return np.array(gains)

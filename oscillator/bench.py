"""Runs of the whole circuit that signoff's command benches make."""

import os
import sys
from pathlib import Path

from . import corners, measure, osc, spice, trim
from .waveform import read_table, window

OSC_DECK = corners.ROOT / "benches" / "osc.sp"
TITLE = "SPRY-QUADRATURE whole circuit from the enable edge"

# Frequency runs stop 45 us after the edge and read the last 15 us, after the
# envelope has settled within 10 % (by 30 us at every corner).
FREQUENCY_STOP = 45e-6
FREQUENCY_WINDOW = (osc.EDGE + 30e-6, osc.EDGE + 45e-6)


def environment():
    """Header, netlist and run folder that signoff gives a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as missing:
        sys.exit(f"bench: {missing} is not set; run this through signoff")


def conditions(temp=None, vdd=None):
    """Own temperature and supply, written after the corner's header."""
    lines = []
    if temp is not None:
        lines.append(f".temp {temp}")
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    return "\n".join(lines)


def check_conditions(log, temp, vdd):
    """Confirm from the log that the run took the temperature and supply asked for."""
    values = {}
    for line in log.splitlines():
        name, _, value = line.partition("=")
        if name.strip() in ("run_temp", "run_vdd"):
            values[name.strip()] = float(value)
    if set(values) != {"run_temp", "run_vdd"}:
        raise spice.SimulationError("the run printed no run_temp and run_vdd")
    if temp is not None and abs(values["run_temp"] - float(temp)) > 1e-6:
        raise spice.SimulationError(f"run at {values['run_temp']} C, not {temp} C")
    if vdd is not None and abs(values["run_vdd"] - float(vdd)) > 1e-6:
        raise spice.SimulationError(f"run at {values['run_vdd']} V, not {vdd} V")
    return values


def simulate(folder, header, netlist, code, stop=None, temp=None, vdd=None, extra=""):
    """Run the osc deck at a code, with extra netlist lines; returns the run folder."""
    params = {"code": code}
    if stop is not None:
        params["tstop"] = f"{{tedge+{stop * 1e6:g}u}}"
    text = extra + "\n" + spice.body(OSC_DECK, netlist, params)
    head = f".include {header}\n{conditions(temp, vdd)}"
    log = spice.run(folder, TITLE, head, text)
    values = check_conditions(log, temp, vdd)
    print(f"bench: code {code} at {values['run_temp']:g} C, {values['run_vdd']:g} V in {folder}",
          file=sys.stderr, flush=True)
    return Path(folder)


def frequency(folder, header, netlist, code, temp=None, vdd=None):
    """Steady frequency in Hz of a 45 us run at a code."""
    simulate(folder, header, netlist, code, FREQUENCY_STOP, temp, vdd)
    time, columns = read_table(Path(folder) / "osc.dat", ["v(outip)", "v(outin)"])
    steady_time, value = window(time, columns["v(outip)"] - columns["v(outin)"], *FREQUENCY_WINDOW)
    return measure.frequency(steady_time, value)


def trimmed(folder, header, netlist, temp=None, vdd=None):
    """Frequency at code 16 and the code that the one-step trim picks."""
    freq_mid = frequency(folder / "code16", header, netlist, trim.MID_CODE, temp, vdd)
    return freq_mid, trim.trim_code(freq_mid)

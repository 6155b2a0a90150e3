#!/usr/bin/env python3
"""Trim search on transistors with the logic in co-simulation

Usage: scripts/search.py [CORNER]
Runs quadtrim with the extracted core and rtl/trim_search.sv in Icarus, and
prints the code that the search settles on, its frequency and the error from
2 MHz. Exits non-zero if the run fails or the error exceeds 2 %.
"""

import resource
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oscillator import corners, search, spice  # noqa: E402
from oscillator.waveform import WaveformError  # noqa: E402

ROOT = corners.ROOT
DECK = ROOT / "benches" / "search.sp"
RTL = ROOT / "rtl" / "trim_search.sv"
NETLIST = ROOT / "build" / "extracted" / "core_merged.spice"
TITLE = "SPRY-QUADRATURE trim search on transistors"
LIMIT_PCT = 2.0

# start of the search in the deck, 30 us after the enable edge at 3 us
START = 33e-6


def compile_logic(folder):
    """Compile the RTL for vvp; the SPICE time step maps onto its 1 ps precision."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "logic.cmd").write_text("+timescale+1ns/1ps\n")
    subprocess.run(["iverilog", "-g2012", "-c", "logic.cmd", "-o", "trim_search", str(RTL)],
                   cwd=folder, check=True)


def main():
    if len(sys.argv) > 2:
        sys.exit(__doc__)
    corner = sys.argv[1] if len(sys.argv) == 2 else "tt"
    vddd = corners.parse(corner)[4]
    folder = ROOT / "build" / "search" / corner.replace("/", "_")
    for needed in (RTL, NETLIST):
        if not needed.is_file():
            sys.exit(f"search: {needed} is missing")

    # compile the logic, then run the whole circuit
    print(f"search: compiling {RTL.relative_to(ROOT)}", flush=True)
    compile_logic(folder)
    print(f"search: running quadtrim at {corner} in {folder}", flush=True)
    started = time.monotonic()
    try:
        spice.run(folder, TITLE, corners.header(corner), spice.body(DECK, NETLIST))
    except spice.SimulationError as error:
        sys.exit(f"search: {error}")
    wall = time.monotonic() - started
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = cpu.ru_utime + cpu.ru_stime

    # code, frequency and error after done
    try:
        result = search.analyse(folder / "search.dat", vddd, START)
    except WaveformError as error:
        sys.exit(f"search: {error}")
    print(f"done_us = {result['done'] * 1e6:.3f}")
    print(f"code = {result['code']}")
    print(f"freq_mhz = {result['freq'] / 1e6:.6g}")
    print(f"err_pct = {result['err_pct']:.4g}")
    print(f"cpu_s = {cpu_s:.0f}")
    print(f"wall_s = {wall:.0f}")
    if abs(result["err_pct"]) > LIMIT_PCT:
        sys.exit(f"search: FAILED, {result['err_pct']:.3g} % from 2 MHz")
    print("search: PASS")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Block benches and the whole circuit at the crossings of the ranges

Usage: scripts/crossings.py [WORKERS] [CROSSING ...]
The crossings are slow and cold, fast and hot at low supply, and passives
against transistors both ways. Each block's shortest bench runs once at each,
and so does a 100 us osc run at code 16 on the extracted core.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oscillator import corners, osc, spice  # noqa: E402
from oscillator.waveform import WaveformError  # noqa: E402
from review import run as review_run  # noqa: E402

EXTRACTED = corners.ROOT / "build" / "extracted" / "core_merged.spice"
CROSSINGS = ["ss/wcs/-40/3.0", "ff/bcs/125/3.0", "ss/bcs/-40/3.0", "ff/wcs/125/3.6"]
DECKS = ["cgcf_phase", "buffer", "a2_hd3", "agc", "dac", "bias", "refgen", "servo"]
OSC_FIGURES = ["freq_mhz", "phase_err_deg", "amp_i_mvpp", "amp_q_mvpp", "thd_pct", "t90_us",
               "peak_ratio", "ring_pct", "offset_i_mv", "offset_q_mv", "power_mw"]


def whole(corner):
    """Figures of one osc run at a crossing."""
    folder = corners.ROOT / "build" / "crossings" / f"osc-{corner.replace('/', '_')}"
    deck = corners.ROOT / "benches" / "osc.sp"
    spice.run(folder, "SPRY-QUADRATURE whole circuit from the enable edge", corners.header(corner),
              spice.body(deck, EXTRACTED))
    return osc.analyse(folder / "osc.dat")


def main():
    workers = int(sys.argv[1]) if len(sys.argv) > 1 else 4
    crossings = sys.argv[2:] or CROSSINGS
    if not EXTRACTED.is_file():
        sys.exit(f"crossings: {EXTRACTED} is missing; run make layout first")
    print(f"crossings: {len(crossings)} crossings, {len(DECKS)} block benches and osc each, {workers} workers",
          flush=True)

    # start every run, one ngspice thread each
    with ThreadPoolExecutor(max_workers=workers) as pool:
        blocks = {(corner, name): pool.submit(review_run, corner, name) for corner in crossings for name in DECKS}
        loops = {corner: pool.submit(whole, corner) for corner in crossings}

    # print each crossing's figures
    failed = 0
    for corner in crossings:
        print(f"crossing {corner}")
        for name in DECKS:
            try:
                figures = blocks[(corner, name)].result()
            except RuntimeError as error:
                print(f"  {name} FAILED: {error}")
                failed += 1
                continue
            print(f"  {name}: " + ", ".join(f"{figure} = {value}" for figure, value in figures))
        try:
            figures = loops[corner].result()
            print("  osc: " + ", ".join(f"{name} = {figures[name]:.4g}" for name in OSC_FIGURES))
        except (spice.SimulationError, WaveformError, OSError) as error:
            print(f"  osc FAILED: {error}")
            failed += 1
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()

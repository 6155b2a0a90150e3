#!/usr/bin/env python3
"""Untrimmed frequency at code 16 over process and passives, and the trimmed code, on the extracted core

Usage: scripts/spread.py [WORKERS]
Each of the 15 crossings of tt, ss, ff, sf and fs with typ, wcs and bcs
passives runs at 27 C and 3.3 V: a 45 us run at code 16, the one-step trim,
and a 45 us run at the trimmed code.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oscillator import bench, corners, spice, trim  # noqa: E402
from oscillator.waveform import WaveformError  # noqa: E402

EXTRACTED = corners.ROOT / "build" / "extracted" / "core_merged.spice"
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
PASSIVES = ["typ", "wcs", "bcs"]


def crossing(process, passives):
    """Frequency at code 16, trimmed code and trimmed frequency of one crossing."""
    corner = f"{process}/{passives}/27/3.3"
    folder = corners.ROOT / "build" / "spread" / f"{process}_{passives}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "corner.sp"
    header.write_text(corners.header(corner))
    freq_mid, code = bench.trimmed(folder, header, EXTRACTED)
    freq = bench.frequency(folder / f"code{code}", header, EXTRACTED, code)
    print(f"spread: {corner} done", flush=True)
    return freq_mid, code, freq


def main():
    workers = int(sys.argv[1]) if len(sys.argv) > 1 else 4
    if not EXTRACTED.is_file():
        sys.exit(f"spread: {EXTRACTED} is missing; run make layout first")
    cases = [(process, passives) for process in PROCESSES for passives in PASSIVES]
    print(f"spread: {len(cases)} crossings at 27 C and 3.3 V on {workers} workers", flush=True)

    # run every crossing, one ngspice thread each
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {case: pool.submit(crossing, *case) for case in cases}
    failed = 0
    rows = []
    for (process, passives), future in futures.items():
        try:
            rows.append((process, passives, *future.result()))
        except (spice.SimulationError, WaveformError, OSError) as error:
            print(f"spread: {process}/{passives} FAILED: {error}")
            failed += 1

    # print the table and the spread
    print("process passives f16_mhz code f_trim_mhz err_pct")
    for process, passives, freq_mid, code, freq in rows:
        print(f"{process} {passives} {freq_mid / 1e6:.4f} {code} {freq / 1e6:.4f} {trim.error_pct(freq):+.2f}")
    if rows:
        mids = [row[2] for row in rows]
        print(f"f16_min_mhz = {min(mids) / 1e6:.4f}")
        print(f"f16_max_mhz = {max(mids) / 1e6:.4f}")
        print(f"trim_worst_pct = {max(abs(trim.error_pct(row[4])) for row in rows):.3f}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()

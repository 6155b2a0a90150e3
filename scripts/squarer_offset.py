#!/usr/bin/env python3
"""Squarer trip points and duty over mismatch samples

Usage: scripts/squarer_offset.py [SAMPLES]
Each sample is one ngspice run of benches/review/squarer_offset.sp with the
kit's MOS mismatch sections and its own seed, at tt, 27 C and 3.3 V.
"""

import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oscillator import corners, spice  # noqa: E402

DECK = corners.ROOT / "benches" / "review" / "squarer_offset.sp"
NAMES = ("trip_mid_mv", "hyst_mv", "duty_pct")
VALUE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.M)


def header(seed):
    """tt header with the MOS mismatch sections and one seed."""
    text = corners.header("tt")
    for section in ("mos_tt",):
        text = text.replace(f" {section}\n", f" {section}_mismatch\n")
    return text.replace(".option seed=1", f".option seed={seed}")


def run(seed):
    folder = corners.ROOT / "build" / "review" / f"squarer_offset-{seed}"
    log = spice.run(folder, "Squarer trip points and duty, one mismatch sample", header(seed), spice.body(DECK))
    values = dict(VALUE.findall(log))
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise spice.SimulationError(f"sample {seed} printed no {missing}")
    return {name: float(values[name]) for name in NAMES}


def main():
    samples = int(sys.argv[1]) if len(sys.argv) > 1 else 30
    print(f"squarer_offset: {samples} mismatch samples at tt")

    # one thread a run, two runs at a time
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            results = list(pool.map(run, range(1, samples + 1)))
    except spice.SimulationError as error:
        sys.exit(f"squarer_offset: {error}")
    for seed, figures in enumerate(results, 1):
        print(f"sample {seed}: " + ", ".join(f"{name} = {figures[name]:.4g}" for name in NAMES))

    for name in NAMES:
        values = [figures[name] for figures in results]
        print(f"{name}_mean = {statistics.fmean(values):.4g}")
        print(f"{name}_sigma = {statistics.stdev(values):.4g}")
        print(f"{name}_least = {min(values):.4g}")
        print(f"{name}_greatest = {max(values):.4g}")


if __name__ == "__main__":
    main()

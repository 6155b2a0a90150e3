#!/usr/bin/env python3
"""Spread of B over mismatch samples, both elements at code 16

Usage: scripts/bsigma.py [SAMPLES]
Each sample is one ngspice run of benches/review/bsigma.sp with the kit's
mismatch sections and its own seed, at tt, 27 C and 3.3 V.
"""

import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oscillator import corners, spice  # noqa: E402

DECK = corners.ROOT / "benches" / "review" / "bsigma.sp"
VALUE = re.compile(r"^(b[12]) = ([-+0-9.eE]+)$", re.M)


def header(seed):
    """tt header with the mismatch sections and one seed."""
    text = corners.header("tt")
    for section in ("mos_tt", "res_typ", "cap_typ"):
        text = text.replace(f" {section}\n", f" {section}_mismatch\n")
    return text.replace(".option seed=1", f".option seed={seed}")


def run(seed):
    folder = corners.ROOT / "build" / "review" / f"bsigma-{seed}"
    log = spice.run(folder, "B spread, one mismatch sample", header(seed), spice.body(DECK))
    values = dict(VALUE.findall(log))
    return float(values["b1"]), float(values["b2"])


def main():
    samples = int(sys.argv[1]) if len(sys.argv) > 1 else 30
    print(f"bsigma: {samples} mismatch samples at tt")

    # one thread a run, four runs at a time
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = list(pool.map(run, range(1, samples + 1)))
    for seed, (b1, b2) in enumerate(results, 1):
        print(f"sample {seed}: b1 = {b1:.5f}, b2 = {b2:.5f}")

    values = [b for pair in results for b in pair]
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    ratio = [b1 / b2 for b1, b2 in results]
    print(f"b_mean = {mean:.5f}")
    print(f"b_sigma_pct = {100 * sigma / mean:.3f}")
    print(f"b1_b2_sigma_pct = {100 * statistics.stdev(ratio):.3f}")


if __name__ == "__main__":
    main()

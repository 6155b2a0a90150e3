#!/usr/bin/env python3
"""Block benches of the design review at one corner

Usage: scripts/review.py CORNER [DECK ...]
"""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = {
    "tt": ["junction", "cgcf_phase", "cfdoba_z", "blaw", "btemp", "cgcf_off", "buffer", "a2_hd3", "agc", "dac", "bias", "refgen", "servo"],
    "slow": ["cfdoba_op", "agc_op"],
}
VALUE = re.compile(r"^\s*([A-Za-z_]\w*(?:\[\w+\])?)\s*=\s*([-+0-9.eE]+)\s*$")


def run(corner, name):
    """Run one deck; returns its figures or raises."""
    folder = ROOT / "build" / "review" / f"{name}-{corner.replace('/', '_')}"
    deck = ROOT / "benches" / "review" / f"{name}.sp"
    done = subprocess.run([str(ROOT / "scripts" / "spice_run"), corner, str(deck), str(folder)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"{name}: {done.stdout.strip()} {done.stderr.strip()}")
    log = (folder / "run.log").read_text()
    return [(match[1], match[2]) for match in map(VALUE.match, log.splitlines()) if match]


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    corner = sys.argv[1]
    names = sys.argv[2:] or DECKS.get(corner, [])
    if not names:
        sys.exit(f"review: no decks for corner {corner}")

    # run two decks at a time, one thread each
    failed = 0
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run, corner, name) for name in names}
        for name, future in futures.items():
            try:
                figures = future.result()
            except RuntimeError as error:
                print(f"review: {name} at {corner} FAILED: {error}")
                failed += 1
                continue
            print(f"review: {name} at {corner}")
            for figure, value in figures:
                print(f"  {figure} = {value}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()

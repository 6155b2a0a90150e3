#!/usr/bin/env python3
"""Trim-search RTL in Icarus: the self-checking bench and the reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/trim_search.sv"
BENCHES = {
    "failures": ROOT / "benches/logic/trim_search_tb.sv",
    "unknowns": ROOT / "benches/logic/trim_search_reset_tb.sv",
}


class BenchError(Exception):
    pass


def final_count(text, name):
    """The count on the bench's last 'name = N' line, which must close its output."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    counts = [line for line in lines if re.fullmatch(rf"{name} = \d+", line)]
    if len(counts) != 1:
        raise BenchError(f"{name}: expected one '{name} = N' line, found {len(counts)}")
    if not any(line.startswith("$finish") or "$finish called" in line for line in lines):
        raise BenchError(f"{name}: the simulation did not reach $finish")
    return int(counts[0].split("=")[1])


def simulate(bench, folder):
    """Compile one bench with the RTL and run it, echoing its output."""
    binary = folder / f"{bench.stem}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), str(bench), str(RTL)],
                              capture_output=True, text=True)
    sys.stderr.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"{bench.name}: iverilog exited with {compiled.returncode}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    sys.stderr.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{bench.name}: vvp exited with {run.returncode}")
    return run.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    counts = {}
    for name, bench in BENCHES.items():
        print(f"logic: {bench.name}", file=sys.stderr, flush=True)
        counts[name] = final_count(simulate(bench, folder), name)
    for name, count in counts.items():
        print(f"{name} = {count}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"logic: {error}")

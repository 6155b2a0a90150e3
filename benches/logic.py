#!/usr/bin/env python3
"""Trim-search RTL in Icarus: the self-checking bench and the reset test."""

import argparse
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


def design_sources(netlist):
    """Compiler options and files of the RTL, or of a netlist with the kit's cell models."""
    # The benches read the RTL's internal registers, which a netlist renames
    if netlist is None:
        return ["-Wall", "-DPROBE_INTERNALS"], [RTL]
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    # The cell models' specify blocks hold only zero delays, and Icarus cannot read some of their paths
    return ["-gno-specify"], [netlist, cells / "sg13g2_stdcell.v", cells / "sg13g2_udp.v"]


def probes_match(text, netlist):
    """The bench must say that its internal probes are on for the RTL and off for a netlist."""
    wanted = "internal probes: off" if netlist is not None else "internal probes: on"
    return any(line.strip() == wanted for line in text.splitlines())


def simulate(bench, folder, netlist=None):
    """Compile one bench with the design and run it, echoing its output."""
    binary = folder / f"{bench.stem}.vvp"
    options, sources = design_sources(netlist)
    compiled = subprocess.run(["iverilog", "-g2012", *options, "-o", str(binary), str(bench), *map(str, sources)],
                              capture_output=True, text=True)
    messages = [line for line in (compiled.stdout + compiled.stderr).splitlines()
                if "sorry: ifnone with an edge-sensitive path" not in line]
    sys.stderr.write("".join(line + "\n" for line in messages))
    if compiled.returncode != 0:
        raise BenchError(f"{bench.name}: iverilog exited with {compiled.returncode}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    sys.stderr.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{bench.name}: vvp exited with {run.returncode}")
    if not probes_match(run.stdout, netlist):
        raise BenchError(f"{bench.name}: the internal probes are not as the design needs")
    return run.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, help="gate-level netlist in place of the RTL")
    parser.add_argument("--folder", type=Path, help="run folder")
    args = parser.parse_args()
    if args.netlist is not None and not args.netlist.is_file():
        raise BenchError(f"missing {args.netlist}")

    folder = (args.folder or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    counts = {}
    for name, bench in BENCHES.items():
        print(f"logic: {bench.name} on {args.netlist or 'the RTL'}", file=sys.stderr, flush=True)
        counts[name] = final_count(simulate(bench, folder, args.netlist), name)
    for name, count in counts.items():
        print(f"{name} = {count}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"logic: {error}")

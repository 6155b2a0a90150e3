#!/usr/bin/env python3
"""Wiring capacitance per net of a flat extracted SPICE netlist

Usage: scripts/netcaps.py NETLIST [NET ...] [--top N] [--min FF] [--sort]

Prints each named net's total capacitance and its largest couplings, in fF.
A NET argument may be a glob (xint2_xgain2_*); without one every named net is
listed. Nets that Magic names after their position (net_*) are left out.
"""

import argparse
import fnmatch
import re
import sys
from collections import defaultdict

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def value(text):
    """Number of a SPICE value with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumakgt])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a value: {text}")
    number = float(match.group(1))
    return number * SCALE[match.group(2)] if match.group(2) else number


def lines(path):
    """Logical lines of a netlist, with continuations joined."""
    joined = []
    with open(path) as handle:
        for raw in handle:
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
    return joined


def couplings(path):
    """Capacitance between each pair of nets in fF, keyed both ways."""
    pairs = defaultdict(lambda: defaultdict(float))
    for line in lines(path):
        if line[0] not in "cC":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise ValueError(f"capacitor with no value: {line}")
        first, second = fields[1], fields[2]
        farads = value(fields[3].split("=")[-1])
        if first == second:
            continue
        pairs[first][second] += farads * 1e15
        pairs[second][first] += farads * 1e15
    return pairs


def named(net):
    return not net.startswith("net_") and net != "0"


def main():
    parser = argparse.ArgumentParser(description="wiring capacitance per net, in fF")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="*", help="net names or globs")
    parser.add_argument("--top", type=int, default=6, help="couplings listed per net")
    parser.add_argument("--min", type=float, default=0.5, help="smallest coupling listed, fF")
    parser.add_argument("--sort", action="store_true", help="largest total first")
    args = parser.parse_args()

    try:
        pairs = couplings(args.netlist)
    except (OSError, ValueError) as error:
        sys.exit(f"netcaps: {error}")
    if not pairs:
        sys.exit(f"netcaps: no capacitors in {args.netlist}")

    # pick the nets asked for
    nets = sorted(net for net in pairs if named(net))
    if args.nets:
        chosen = []
        for pattern in args.nets:
            found = [net for net in nets if fnmatch.fnmatchcase(net, pattern)]
            if not found:
                sys.exit(f"netcaps: no capacitance on {pattern}")
            chosen += [net for net in found if net not in chosen]
        nets = chosen
    total = {net: sum(pairs[net].values()) for net in nets}
    if args.sort:
        nets.sort(key=lambda net: -total[net])

    # print totals and largest couplings
    for net in nets:
        largest = sorted(pairs[net].items(), key=lambda item: -item[1])
        shown = [f"{other} {farads:.1f}" for other, farads in largest[:args.top] if farads >= args.min]
        print(f"{net:<24} {total[net]:8.1f}   " + ", ".join(shown))


if __name__ == "__main__":
    main()

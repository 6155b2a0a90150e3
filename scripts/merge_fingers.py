#!/usr/bin/env python3
"""Merge parallel transistor fingers of an extracted netlist

Usage: scripts/merge_fingers.py IN.spice OUT.spice
Magic lists every finger of a multi-finger device as its own transistor. Fingers
with the same drain, gate, source and body nets (drain and source either way
round), the same model and the same length and finger width become one
instance with ng fingers, whose w, as, ad, ps and pd are the sums. Capacitors,
resistors and every other line pass unchanged. The merged netlist simulates in
about the time of the schematic, with the same devices and the same wiring.
"""

import sys
from collections import OrderedDict
from pathlib import Path

from netcaps import value

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "as", "ad", "ps", "pd")


class NetlistError(Exception):
    """The netlist can't be merged."""


def number(text):
    """A SPICE number with an optional scale suffix."""
    try:
        return value(text)
    except ValueError as error:
        raise NetlistError(str(error)) from error


def parse_mos(fields):
    """Nets, model and parameters of one transistor line."""
    name, drain, gate, source, body, model = fields[:6]
    params = OrderedDict()
    for field in fields[6:]:
        key, _, value = field.partition("=")
        if not value:
            raise NetlistError(f"{name}: unexpected field {field!r}")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{name}: no {key}")
    return name, drain, gate, source, body, model, params


def merge(lines):
    """Lines of the merged netlist, and the counts before and after."""
    out = []
    groups = OrderedDict()
    before = 0
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Xx" and len(fields) > 5 and fields[5] in MOS_MODELS:
            before += 1
            name, drain, gate, source, body, model, params = parse_mos(fields)
            if int(number(params.get("ng", "1"))) != 1 or "m" in params:
                raise NetlistError(f"{name}: already has fingers or a multiplier")
            ends = tuple(sorted((drain, source)))
            key = (model, gate, body, ends, params["l"], params["w"], tuple(sorted(k for k in params if k not in SUMMED)))
            if key not in groups:
                groups[key] = []
                out.append(key)
            groups[key].append((name, drain, source, params))
        elif line.strip().lower().startswith(".ends"):
            out.append(None)
            out.append(line)
        else:
            out.append(line)

    # write each group as one instance where its first finger stood
    text = []
    for item in out:
        if item is None:
            continue
        if isinstance(item, str):
            text.append(item)
            continue
        model, gate, body, _, _, _, _ = item
        fingers = groups[item]
        name, drain, source, params = fingers[0]
        merged = OrderedDict(params)
        merged["w"] = f"{sum(number(finger[3]['w']) for finger in fingers):.6g}"

        # sum junction areas and perimeters by the net that they sit on
        for area, perimeter, net in (("ad", "pd", drain), ("as", "ps", source)):
            for key in (area, perimeter):
                if key not in params:
                    continue
                total = 0.0
                for _, finger_drain, finger_source, finger_params in fingers:
                    own = key if (finger_drain if key[1] == "d" else finger_source) == net else key[0] + ("s" if key[1] == "d" else "d")
                    total += number(finger_params[own])
                merged[key] = f"{total:.6g}"
        merged["ng"] = str(len(fingers))
        fields = [name, drain, gate, source, body, model] + [f"{key}={value}" for key, value in merged.items()]
        text.append(" ".join(fields) + "\n")
    return text, before, len(groups)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        if not source.is_file():
            raise NetlistError(f"{source}: no such file")
        lines = source.read_text().splitlines(keepends=True)
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{source}: no subcircuit")
        text, before, after = merge(lines)
        if before == 0:
            raise NetlistError(f"{source}: no transistors")
    except NetlistError as error:
        sys.exit(f"merge_fingers: {error}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("* fingers merged by scripts/merge_fingers.py\n" + "".join(text))
    print(f"merge_fingers: {source}: {before} transistors in {after} instances, written to {target}")


if __name__ == "__main__":
    main()

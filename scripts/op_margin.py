#!/usr/bin/env python3
"""Saturation margin of every transistor in the whole circuit

Usage: scripts/op_margin.py [CORNER] [CODE]
The operating point is read at the end of a 20 us transient from the enable
edge, because a failed .op would silently become a transient one anyway.
CODE defaults to 16; code 31 puts current in every group of the gain cells.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oscillator import corners, spice  # noqa: E402

DEVICE = re.compile(r"^(x\S+)\s.*\s(sg13_hv_nmos|sg13_hv_pmos)\b", re.I)
CALL = re.compile(r"^(x\S+)\s+(.*)$", re.I)


def library():
    """Subcircuit bodies of every circuit file, by name."""
    cells = {}
    for path in sorted((corners.ROOT / "circuits").glob("*.spice")):
        for name, text in spice.subcircuits(path.read_text()).items():
            lines = [line.split(";")[0].strip() for line in text.splitlines()[1:]]
            cells[name] = [line for line in lines if line and not line.startswith("*")]
    return cells


def devices(cells, cell, path):
    """Instance paths and kinds of every kit MOS below cell."""
    for line in cells[cell]:
        found = DEVICE.match(line)
        if found:
            yield f"{path}.{found[1].lower()}", found[2].lower()
            continue
        call = CALL.match(line)
        if call:
            words = [word for word in call[2].split() if "=" not in word]
            if words and words[-1].lower() in cells:
                yield from devices(cells, words[-1].lower(), f"{path}.{call[1].lower()}")


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "slow"
    code = sys.argv[2] if len(sys.argv) > 2 else "16"
    found = list(devices(library(), "quadrature", "xdut"))
    print(f"op_margin: {len(found)} transistors at {corner}, code {code}")

    # print |Vds| - |Vdsat| of each device at the end of the run
    lines = [".control", "run"]
    for path, kind in found:
        name = path.replace(".", "_")
        device = f"@n.{path}.n{kind}"
        lines.append(f"let {name} = abs({device}[vds]) - abs({device}[vdss])")
        lines.append(f'echo "margin {path} = $&{name}"')
    lines += [".endc", ".end"]

    deck = corners.ROOT / "benches" / "osc.sp"
    text = spice.body(deck, params={"tstop": "{tedge+20u}", "code": code})
    text = text[:text.index(".control")] + "\n".join(lines) + "\n"
    folder = corners.ROOT / "build" / "review" / f"op_margin-{corner.replace('/', '_')}-{code}"
    log = spice.run(folder, "SPRY-QUADRATURE operating point", corners.header(corner), text)

    margins = {}
    for line in log.splitlines():
        if line.startswith("margin "):
            path, _, value = line[7:].partition(" = ")
            margins[path] = float(value)
    if len(margins) != len(found):
        sys.exit(f"op_margin: {len(margins)} margins read for {len(found)} transistors")
    for path, value in sorted(margins.items(), key=lambda item: item[1]):
        print(f"{path} = {value:.3f}")


if __name__ == "__main__":
    main()

"""Compose and run ngspice decks."""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import corners

ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"could not find include file|unable to open", re.I | re.M)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I | re.M)
SUBCKT = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?", re.I | re.M | re.S)


class SimulationError(RuntimeError):
    """An ngspice run that gives no usable result."""


def subcircuits(text):
    """Subcircuit definitions of a netlist by name."""
    return {match.group(1).lower(): match.group(0) for match in SUBCKT.finditer(text)}


def body(deck, netlist=None, params=None):
    """A deck without its title, with its circuit includes resolved.

    Where netlist (signoff's cells) is given, subcircuits that it already
    defines are left out of the included files, so that none is defined twice.
    params replaces the value of each named .param line of the deck.
    """
    text = Path(deck).read_text().split("\n", 1)[1]
    pieces = []
    if netlist:
        known = set(subcircuits(Path(netlist).read_text()))
        for path in INCLUDE.findall(text):
            for name, definition in subcircuits((corners.ROOT / path).read_text()).items():
                if name not in known:
                    pieces.append(definition)
        text = INCLUDE.sub("", text)
        pieces.insert(0, f".include {netlist}")
    for name, value in (params or {}).items():
        text, count = re.subn(rf"^\.param\s+{name}\s*=.*$", f".param {name}={value}", text, flags=re.M)
        if count != 1:
            raise SimulationError(f"{deck}: no single .param {name} to set")
    return "\n".join(pieces) + text


def run(folder, title, header, text, log="run.log"):
    """Run a deck in folder and return its log; any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if "SPICE_USERINIT_DIR" not in os.environ:
        corners.spiceinit(folder)
    deck = folder / "run.sp"
    deck.write_text(f"{title}\n{header}\n{text}\n")
    print(f"spice: running {deck}", file=sys.stderr, flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    Path(folder, log).write_text(output)
    found = ERROR.search(output)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed in {folder}: {reason}")
    return output

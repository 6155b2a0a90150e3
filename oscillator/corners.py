"""Process, passive, temperature and supply corners of the kit's models."""

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# name: MOS process, passives, temperature (C), vdd, vddd
NAMED = {
    "tt": ("tt", "typ", 27, 3.3, 1.2),
    "slow": ("ss", "wcs", -40, 3.0, 1.08),
    "fast": ("ff", "bcs", 125, 3.6, 1.32),
}


def parse(corner):
    """A named corner, or PROCESS/PASSIVES/TEMP/VDD such as ff/bcs/125/3.0."""
    if corner in NAMED:
        return NAMED[corner]
    fields = corner.split("/")
    if len(fields) != 4:
        raise ValueError(f"unknown corner {corner!r}")
    process, passives, temp, vdd = fields
    return process, passives, float(temp), float(vdd), 1.2


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT must name the kit folder")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def header(corner):
    """Model sections, seed, temperature and supply for a corner."""
    process, passives, temp, vdd, vddd = parse(corner)
    models = kit() / "models"
    diode = process if process in ("tt", "ss", "ff") else "tt"
    return "\n".join([
        f"* corner {corner}: {process}, {passives} passives, {temp} C, {vdd} V",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{passives}",
        f".lib {models}/cornerCAP.lib cap_{passives}",
        f".lib {models}/cornerDIO.lib dio_{diode}",
        ".option seed=1",
        f".temp {temp}",
        f".param vdd={vdd} vddd={vddd}",
    ]) + "\n"


def spiceinit(folder):
    """Write the .spiceinit that loads the kit's compiled models."""
    osdi = kit() / "osdi"
    lines = [f"setcs sourcepath = ( {ROOT} {kit() / 'models'} )", "set num_threads=1"]
    lines += [f"osdi '{osdi / name}'" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")

"""Offset servo need and range from the opened loop."""

import re
import statistics
import sys
from pathlib import Path

import numpy as np

from . import corners, modelrun, spice

NEED_DECK = corners.ROOT / "benches" / "review" / "servo_need.sp"
RANGE_DECK = corners.ROOT / "benches" / "review" / "servo_range.sp"
GRID = ["dz1", "dz2", "pair_i", "pair_q", "cm_i", "cm_q", "into_z1", "into_z2", "vctl_run", "vcm_run"]
RANGE = ["source_i_ua", "sink_i_ua", "source_q_ua", "sink_q_ua"]
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
SECTION = re.compile(r"^(\.lib\s+\S*/corner(?:MOShv|MOSlv|RES|CAP)\.lib\s+)((mos|res|cap)_[a-z]+)[ \t]*$", re.M)

# Each pair moves by about 2 V per volt of its z. The A2 stage bends the
# current at z2 by a few nanoamperes over the +/-20 mV grid, and more than
# 10 nA means that a block has left its linear range.
LEAST_SLOPE = 1.0
MOST_RESIDUAL = 10e-9
# servo_i feeds z2 and nulls the I pair, servo_q feeds z1 and nulls the Q pair
SERVOS = {"i": "into_z2", "q": "into_z1"}


class ServoError(ValueError):
    """A run that gives no need or range."""


def read_grid(path):
    """Columns of the need bench's grid table."""
    path = Path(path)
    if not path.is_file():
        raise ServoError(f"{path}: no grid table")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    missing = [name for name in GRID if name not in header]
    if missing:
        raise ServoError(f"{path}: columns {missing} missing")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise ServoError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ServoError(f"{path}:{number}: unparsable line") from None
    data = np.array(rows)
    if len(data) < 4 or not np.all(np.isfinite(data)):
        raise ServoError(f"{path}: fewer than four finite grid points")
    return {name: data[:, header.index(name)] for name in GRID}


def null(grid):
    """Currents into z1 and z2 where both pairs read no DC difference.

    Each column is fitted as a plane in dz1 and dz2. The I pair follows z1
    and the Q pair z2, so the two pair planes give the null point, and the
    current planes are read there. Returns a dict in V and uA.
    """
    basis = np.column_stack([np.ones(len(grid["dz1"])), grid["dz1"], grid["dz2"]])
    if np.linalg.matrix_rank(basis) < 3:
        raise ServoError("the grid does not span both z levels")
    planes = {}
    for name in GRID[2:]:
        coefficients, *_ = np.linalg.lstsq(basis, grid[name], rcond=None)
        residual = np.max(np.abs(basis @ coefficients - grid[name]))
        if name.startswith("into") and residual > MOST_RESIDUAL:
            raise ServoError(f"{name} departs from a plane by {residual:.3g} A")
        planes[name] = coefficients
    if abs(planes["pair_i"][1]) < LEAST_SLOPE or abs(planes["pair_q"][2]) < LEAST_SLOPE:
        raise ServoError("a pair does not follow its z")
    slopes = np.array([planes["pair_i"][1:], planes["pair_q"][1:]])
    point = np.linalg.solve(slopes, -np.array([planes["pair_i"][0], planes["pair_q"][0]]))
    at = {name: float(planes[name][0] + planes[name][1:] @ point) for name in planes}
    return {
        "need_i_ua": 1e6 * at["into_z2"],
        "need_q_ua": 1e6 * at["into_z1"],
        "dz1": float(point[0]),
        "dz2": float(point[1]),
        "cm_i": at["cm_i"],
        "cm_q": at["cm_q"],
        "vctl": at["vctl_run"],
        "vcm_level": at["vcm_run"],
    }


def values(log, names):
    """Named figures that a run printed as "name = number"."""
    found = dict(VALUE.findall(log))
    missing = [name for name in names if name not in found]
    if missing:
        raise ServoError(f"the run printed no {', '.join(missing)}")
    return {name: float(found[name]) for name in names}


def mismatch_header(corner, seed):
    """A corner's header with the kit's mismatch sections and one seed."""
    return mismatch(corners.header(corner), seed)


def mismatch(text, seed):
    """A header with the kit's mismatch sections for its MOS, resistors and capacitors, and one seed."""
    kinds = {found[3] for found in SECTION.finditer(text)}
    if kinds != {"mos", "res", "cap"}:
        raise ServoError(f"the header names sections of {sorted(kinds)}, not of mos, res and cap")
    text = SECTION.sub(lambda found: f"{found[1]}{found[2]}_mismatch", text)
    text, count = re.subn(r"^(\.option\b.*\bseed=)\d+", rf"\g<1>{seed}", text, flags=re.M)
    if count != 1:
        raise ServoError("the header sets no seed")
    return text


def operating_point(folder, header, code, netlist=None):
    """Nodesets from a plain operating point of the need bench at a code."""
    circuit = spice.body(NEED_DECK, netlist, {"code": code}).split(".control", 1)[0]
    log = spice.run(folder, "Offset servo need, operating point", header,
                    circuit + ".control\nop\nset width=400\nprint all\n.endc\n.end\n")
    return modelrun.nodesets(log)


def need(folder, header, code, vctl=None, nodesets=None, netlist=None):
    """Need of both servos at a code, with vctl searched near the given value.

    Without a vctl the search runs over the whole AGC range in 20 mV steps.
    Without nodesets a plain operating point is run first for them, because
    each analysis of the deck would otherwise start with gmin stepping.
    A netlist given (signoff's cells) takes the place of their schematics.
    """
    folder = Path(folder)
    if nodesets is None:
        nodesets = operating_point(folder / "op", header, code, netlist)
    params = {"code": code}
    if vctl is None:
        params.update(vctl_low=0.4, vctl_high=1.2, vctl_step=0.02)
    else:
        params.update(vctl=vctl, vctl_low=round(vctl - 0.03, 4), vctl_high=round(vctl + 0.03, 4), vctl_step=0.03)
    circuit, control = spice.body(NEED_DECK, netlist, params).split(".control", 1)
    log = spice.run(folder, "Offset servo need with each servo opened", header,
                    f"{circuit}\n{nodesets}\n.control{control}")
    if "vctl_settled" not in log:
        raise ServoError(f"{folder}: no vctl between the search limits cancels the loss")
    result = null(read_grid(folder / "need.dat"))
    result["nodesets"] = nodesets
    return result


def correction_range(folder, header, point, netlist=None):
    """Most current that each servo sources and sinks at its z's level, uA."""
    params = {name: f"{point[name]:.6g}" for name in ("vcm_level", "dz1", "dz2", "cm_i", "cm_q")}
    log = spice.run(folder, "Offset servo correction range", header, spice.body(RANGE_DECK, netlist, params))
    figures = values(log, RANGE)
    for name, value in figures.items():
        if not value > 0:
            raise ServoError(f"{folder}: {name} = {value:g}, the servo cannot drive that way")
    return {"range_i_ua": min(figures["source_i_ua"], figures["sink_i_ua"]),
            "range_q_ua": min(figures["source_q_ua"], figures["sink_q_ua"]), **figures}


def spread(needs):
    """Mean and sigma of a list of needs, at least three of them."""
    if len(needs) < 3:
        raise ServoError(f"{len(needs)} samples, at least three are needed for a sigma")
    return statistics.fmean(needs), statistics.stdev(needs)


def ratio(least_range, worst_need, sigma):
    """Range over the worst systematic need plus three sigma of mismatch."""
    if not least_range > 0:
        raise ServoError(f"range {least_range:g} uA is no range")
    if not sigma >= 0:
        raise ServoError(f"sigma {sigma:g} uA is no spread")
    total = abs(worst_need) + 3 * sigma
    if not total > 0:
        raise ServoError("no need to compare the range with")
    return least_range / total


def ratios(point, needs):
    """Each servo's range over its nominal need plus three sigma of its sampled needs."""
    result = {}
    for key in SERVOS:
        mean, sigma = spread(needs[key])
        result[f"sigma_{key}_ua"] = sigma
        result[f"ratio_{key}"] = ratio(point[f"range_{key}_ua"], point[f"need_{key}_ua"], sigma)
    return result


def corner_ratio(folder, header, samples, code=16, netlist=None):
    """Need, range and mismatch spread of both servos at one corner, with their ratios.

    Every sample starts from the nominal run's vctl and nodesets and takes
    its own seed, 1 to samples, in the kit's mismatch sections.
    """
    folder = Path(folder)
    point = need(folder / "need", header, code, netlist=netlist)
    point.update(correction_range(folder / "range", header, point, netlist))
    log(f"servo: nominal need {point['need_i_ua']:+.3f} / {point['need_q_ua']:+.3f} uA, "
        f"range {point['range_i_ua']:.3f} / {point['range_q_ua']:.3f} uA")
    needs = {key: [] for key in SERVOS}
    for seed in range(1, samples + 1):
        drawn = need(folder / f"seed{seed}", mismatch(header, seed), code, point["vctl"], point["nodesets"], netlist)
        for key in SERVOS:
            needs[key].append(drawn[f"need_{key}_ua"])
        log(f"servo: seed {seed}, need {drawn['need_i_ua']:+.3f} / {drawn['need_q_ua']:+.3f} uA")
    point.update(ratios(point, needs))
    point["samples"] = needs
    return point


def log(message):
    print(message, file=sys.stderr, flush=True)

#!/usr/bin/env python3
"""Timing and violations of the routed trim search."""

import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "trim_search"
PLATFORM = "ihp-sg13g2"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


class ReportError(Exception):
    pass


def single(pattern, text, what):
    """Return the one number that pattern finds in text."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{what}: expected one line, found {len(found)}")
    return float(found[0])


def sta_slacks(text, corner):
    """Worst setup and hold slack of one corner's timing log."""
    if not re.search(rf"^sta: corner {corner} done$", text, re.MULTILINE):
        raise ReportError(f"timing at {corner}: the run did not finish")
    setup = single(rf"^sta: corner {corner} setup_slack_ns {NUMBER}$", text, f"setup slack at {corner}")
    hold = single(rf"^sta: corner {corner} hold_slack_ns {NUMBER}$", text, f"hold slack at {corner}")
    return setup, hold


def setup_warnings(text):
    """Lines that check_setup printed between its markers."""
    match = re.search(r"^sta: check_setup begin$(.*?)^sta: check_setup end$", text,
                      re.MULTILINE | re.DOTALL)
    if not match:
        raise ReportError("timing: check_setup did not run")
    return [line for line in match.group(1).splitlines() if line.strip()]


def antenna_violations(text):
    """Nets and pins that break the antenna rule."""
    nets = single(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", text, "antenna nets")
    pins = single(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.$", text, "antenna pins")
    return int(nets), int(pins)


def route_violations(report_text, log_text):
    """Detailed routing violations, from the router's last iteration and its report."""
    counts = re.findall(r"Number of violations = (\d+)\.", log_text)
    if not counts:
        raise ReportError("detailed route: no violation count in its log")
    listed = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    return max(int(counts[-1]), listed)


def density_rules(deck_text):
    """Rules that the deck checks only under its densityRules switch."""
    names = set()
    inside = False
    for line in deck_text.splitlines():
        if re.match(r"^if \$densityRules\b", line):
            inside = True
        elif inside and re.match(r"^end\b", line):
            inside = False
        elif inside:
            names.update(re.findall(r'output\("([^"]+)"', line))
    if not names:
        raise ReportError("KLayout DRC: the deck names no density rule")
    return names


def drc_items(lyrdb_text, density):
    """Markers in a KLayout report database, as (other rules, density rules)."""
    try:
        root = ElementTree.fromstring(lyrdb_text)
    except ElementTree.ParseError as error:
        raise ReportError(f"KLayout DRC: unreadable report ({error})") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise ReportError("KLayout DRC: not a report database")
    other, global_density = 0, 0
    for item in root.findall("items/item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise ReportError("KLayout DRC: a marker without a rule")
        if rule in density:
            global_density += 1
        else:
            other += 1
    return other, global_density


def electrical_violations(finish_text):
    """Slew, capacitance and fanout violations of the flow's final report."""
    total = 0
    for kind in ("slew", "cap", "fanout"):
        total += int(single(rf"^max {kind} violation count (\d+)$", finish_text, f"max {kind} count"))
    return total


def worst(slacks):
    """Least setup and hold slack over the corners, given as {corner: (setup, hold)}."""
    missing = set(LIBERTY) - set(slacks)
    if missing:
        raise ReportError(f"timing: no result at {', '.join(sorted(missing))}")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def read(path):
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return path.read_text(errors="replace")


def run_sta(results, corner, log):
    """Time the routed block at one corner in its own OpenROAD session."""
    library = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / LIBERTY[corner]
    environment = dict(os.environ, FLOW_RESULTS=str(results), STA_CORNER=corner,
                       STA_LIB=str(library), STA_SDC=str(ROOT / "flow/trim_search.sdc"))
    with open(log, "w") as out:
        result = subprocess.run(["openroad", "-no_init", "-exit", str(ROOT / "flow/sta.tcl")],
                                stdout=out, stderr=subprocess.STDOUT, env=environment)
    text = read(log)
    if result.returncode != 0:
        raise ReportError(f"timing at {corner}: openroad exited with {result.returncode}")
    return text


def main(work):
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise ReportError(f"missing {results / name}")

    # Time each corner on its own
    slacks, antennas = {}, []
    (work / "sta").mkdir(exist_ok=True)
    for corner in LIBERTY:
        print(f"flow: timing at {corner}")
        text = run_sta(results, corner, work / "sta" / f"{corner}.log")
        warnings = setup_warnings(text)
        for line in warnings:
            print(f"flow: check_setup at {corner}: {line}")
        if warnings:
            raise ReportError(f"timing at {corner}: check_setup is not clean")
        slacks[corner] = sta_slacks(text, corner)
        print(f"flow: {corner} setup {slacks[corner][0]:.3f} ns, hold {slacks[corner][1]:.3f} ns")
        antennas.append(antenna_violations(text))

    # Count what the flow and the checks flag
    route = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    deck = Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "drc/sg13g2_minimal.lydrc"
    drc, density = drc_items(read(reports / "6_drc.lyrdb"), density_rules(read(deck)))
    electrical = electrical_violations(read(reports / "6_finish.rpt"))
    nets, pins = max(antennas)
    print(f"flow: detailed route {route}, antenna nets {nets} pins {pins}, "
          f"KLayout DRC {drc}, slew/cap/fanout {electrical}")
    print(f"flow: {density} markers of the chip's global density rules, which the chip's fill sets")

    metrics = json.loads(read(logs / "6_report.json"))
    cells = metrics.get("finish__design__instance__count__stdcell")
    area = metrics.get("finish__design__instance__area__stdcell")
    if cells is None or area is None:
        raise ReportError("final metrics: no cell count or area")
    print(f"flow: {cells} cells, {area:.0f} um2 of cells")

    setup, hold = worst(slacks)
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {route + pins + drc + electrical}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: report.py WORK_HOME")
    try:
        main(Path(sys.argv[1]))
    except ReportError as error:
        sys.exit(f"flow: {error}")

"""Figures of the flow report from stored tool output."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_report", ROOT / "flow" / "report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)


def case(name):
    return (CASES / name).read_text()


def test_slacks_of_one_corner():
    setup, hold = report.sta_slacks(case("sta_fast.log"), "fast")
    assert setup == pytest.approx(49.4266)
    assert hold == pytest.approx(-0.0312)


def test_slacks_of_the_other_corner_are_not_taken():
    with pytest.raises(report.ReportError):
        report.sta_slacks(case("sta_fast.log"), "slow")


def test_unfinished_timing_fails():
    with pytest.raises(report.ReportError):
        report.sta_slacks(case("sta_unfinished.log"), "fast")


def test_garbled_slack_fails():
    with pytest.raises(report.ReportError):
        report.sta_slacks(case("sta_garbled.log"), "fast")


def test_check_setup_lines():
    assert report.setup_warnings(case("sta_fast.log")) == []
    assert report.setup_warnings(case("sta_garbled.log")) == ["Warning: There are 2 unclocked register/latch pins."]
    with pytest.raises(report.ReportError):
        report.setup_warnings("sta: corner fast done\n")


@pytest.mark.parametrize("slow, fast", [((48.8, 0.37), (49.4, 0.10)), ((49.4, 0.10), (48.8, 0.37))])
def test_worst_over_corners_in_both_orders(slow, fast):
    assert report.worst({"slow": slow, "fast": fast}) == (48.8, 0.10)


def test_worst_needs_both_corners():
    with pytest.raises(report.ReportError):
        report.worst({"slow": (48.8, 0.37)})


def test_antenna_counts():
    assert report.antenna_violations(case("sta_fast.log")) == (2, 3)
    with pytest.raises(report.ReportError):
        report.antenna_violations(case("sta_garbled.log"))


def test_route_violations_from_the_last_iteration():
    assert report.route_violations("", case("route.log")) == 2
    assert report.route_violations(case("route_drc.rpt"), "Number of violations = 0.\n") == 2
    with pytest.raises(report.ReportError):
        report.route_violations(case("route_drc.rpt"), "")


def test_density_rules_of_the_deck():
    assert report.density_rules(case("deck.lydrc")) == {"M1.j/k", "GFil.g"}
    with pytest.raises(report.ReportError):
        report.density_rules("end.().output(\"M2.b\", \"Min. Metal2 space\")\n")


def test_drc_markers_split_by_rule():
    density = report.density_rules(case("deck.lydrc"))
    assert report.drc_items(case("drc.lyrdb"), density) == (3, 2)


@pytest.mark.parametrize("text", ["", "<html></html>"])
def test_unreadable_drc_report_fails(text):
    with pytest.raises(report.ReportError):
        report.drc_items(text, {"M1.j/k"})


def test_truncated_drc_report_fails():
    with pytest.raises(report.ReportError):
        report.drc_items(case("drc_truncated.lyrdb"), {"M1.j/k"})


def test_electrical_violations_add_up():
    assert report.electrical_violations(case("finish.rpt")) == 3
    with pytest.raises(report.ReportError):
        report.electrical_violations(case("finish.rpt").replace("max cap violation count 0", ""))

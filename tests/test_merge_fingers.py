"""Parallel fingers of an extracted netlist"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "merge_fingers.py"
CASE = ROOT / "tests" / "cases" / "fingers.spice"

sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers  # noqa: E402


def instances(text):
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            params = dict(field.split("=") for field in fields[6:])
            rows[fields[0]] = (fields[1:6], params)
    return rows


def test_fingers_merge_with_sums_by_net():
    text, before, after = merge_fingers.merge(CASE.read_text().splitlines(keepends=True))
    assert (before, after) == (5, 3)
    rows = instances("".join(text))
    nets, params = rows["X0"]
    assert nets == ["a", "g", "b", "vss", "sg13_hv_nmos"]
    assert params["ng"] == "3"
    assert merge_fingers.number(params["w"]) == pytest.approx(3e-6)

    # X1 is turned round, so its as sits on a and its ad on b
    assert merge_fingers.number(params["ad"]) == pytest.approx((1 + 5 + 7) * 1e-12)
    assert merge_fingers.number(params["as"]) == pytest.approx((2 + 3 + 11) * 1e-12)
    assert merge_fingers.number(params["pd"]) == pytest.approx((4 + 12 + 16) * 1e-6)
    assert merge_fingers.number(params["ps"]) == pytest.approx((6 + 8 + 20) * 1e-6)


def test_other_length_and_model_stay_apart():
    text, _, _ = merge_fingers.merge(CASE.read_text().splitlines(keepends=True))
    rows = instances("".join(text))
    assert set(rows) == {"X0", "X3", "X4"}
    assert rows["X3"][1]["ng"] == "1"
    assert rows["X4"][1]["l"] == "1u"
    assert "C0 a vss 1.5f" in "".join(text)


def test_order_of_fingers_does_not_matter():
    lines = CASE.read_text().splitlines(keepends=True)
    turned = lines[:2] + [lines[3], lines[2]] + lines[4:]
    first = instances("".join(merge_fingers.merge(lines)[0]))["X0"]
    second = instances("".join(merge_fingers.merge(turned)[0]))["X1"]

    def on_net(row, net, kind):
        nets, params = row
        side = "d" if nets[0] == net else "s"
        return merge_fingers.number(params[kind + side])

    assert merge_fingers.number(first[1]["w"]) == pytest.approx(merge_fingers.number(second[1]["w"]))
    for kind in ("a", "p"):
        for net in ("a", "b"):
            assert on_net(first, net, kind) == pytest.approx(on_net(second, net, kind))


def merge_file(source, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)


def test_script_writes_the_netlist(tmp_path):
    target = tmp_path / "merged.spice"
    result = merge_file(CASE, target)
    assert result.returncode == 0, result.stderr
    assert "5 transistors in 3 instances" in result.stdout
    assert target.read_text().startswith("* fingers merged")


def test_missing_netlist_fails(tmp_path):
    result = merge_file(tmp_path / "absent.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_garbled_line_fails(tmp_path):
    source = tmp_path / "garbled.spice"
    source.write_text(".subckt x a b\nX0 a b a b sg13_hv_nmos w=1u l= junk\n.ends x\n")
    result = merge_file(source, tmp_path / "out.spice")
    assert result.returncode != 0


def test_netlist_without_transistors_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt x a b\nC0 a b 1f\n.ends x\n")
    result = merge_file(source, tmp_path / "out.spice")
    assert result.returncode != 0

"""Wiring capacitance per net"""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import netcaps  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "netcaps.py"

NETLIST = """* two nets
.subckt top z1 z2 vss
X0 z1 a vss vss sg13_hv_nmos w=1u l=1u
C0 z1 vss 2e-14
C1 z2 z1 3f
+
C2 vss z2 1.5e-14
c3 net_1_2_3_4 z1 0.5f
C4 z1 vss 1e-15
.ends
"""


def write(tmp_path, text=NETLIST):
    path = tmp_path / "core.spice"
    path.write_text(text)
    return path


def test_values():
    assert netcaps.value("3f") == pytest.approx(3e-15)
    assert netcaps.value("1.5e-14") == pytest.approx(1.5e-14)
    assert netcaps.value("2.2p") == pytest.approx(2.2e-12)
    assert netcaps.value("1meg") == pytest.approx(1e6)
    with pytest.raises(ValueError):
        netcaps.value("z1")


def test_couplings_add_up_both_ways(tmp_path):
    pairs = netcaps.couplings(write(tmp_path))
    assert pairs["z1"]["vss"] == pytest.approx(21.0)
    assert pairs["vss"]["z1"] == pytest.approx(21.0)
    assert pairs["z1"]["z2"] == pytest.approx(3.0)
    assert pairs["z2"]["z1"] == pytest.approx(3.0)
    assert pairs["z2"]["vss"] == pytest.approx(15.0)
    assert sum(pairs["z1"].values()) == pytest.approx(24.5)
    assert "a" not in pairs


def test_report_orders_and_filters(tmp_path):
    path = write(tmp_path)
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), "--sort"],
                            capture_output=True, text=True, check=True)
    lines = result.stdout.splitlines()
    assert [line.split()[0] for line in lines] == ["vss", "z1", "z2"]
    assert lines[1].split()[1] == "24.5"
    assert "vss 21.0, z2 3.0" in lines[1]

    result = subprocess.run([sys.executable, str(SCRIPT), str(path), "z*"],
                            capture_output=True, text=True, check=True)
    assert [line.split()[0] for line in result.stdout.splitlines()] == ["z1", "z2"]


def test_missing_or_empty_input_fails(tmp_path):
    missing = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice")],
                             capture_output=True, text=True)
    assert missing.returncode != 0
    empty = subprocess.run([sys.executable, str(SCRIPT), str(write(tmp_path, "* nothing\n"))],
                           capture_output=True, text=True)
    assert empty.returncode != 0
    garbled = subprocess.run([sys.executable, str(SCRIPT), str(write(tmp_path, "C0 z1 vss big\n"))],
                             capture_output=True, text=True)
    assert garbled.returncode != 0
    unknown = subprocess.run([sys.executable, str(SCRIPT), str(write(tmp_path)), "w2"],
                             capture_output=True, text=True)
    assert unknown.returncode != 0

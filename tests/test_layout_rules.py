"""Latch-up tie distance and wide-metal spacing"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import layout_rules  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "layout_rules.py"


def box(cell, layout, layer, left, bottom, right, top):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))


def write(tmp_path, nplus_at=10.0, metal_gap=0.30, metal_run=2.0, wide=0.5, with_psd=True):
    """One NMOS-like N+ area, one tie, a well with a PMOS area, and two Metal1 lines."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")

    # substrate tie at the origin, contacted
    box(top, layout, layout_rules.ACTIV, 0, 0, 1, 1)
    if with_psd:
        box(top, layout, layout_rules.PSD, -0.2, -0.2, 1.2, 1.2)
    box(top, layout, layout_rules.CONT, 0.4, 0.4, 0.56, 0.56)

    # N+ area whose far edge is nplus_at from the tie's edge
    box(top, layout, layout_rules.ACTIV, nplus_at - 1.0, 0, nplus_at + 1.0, 1)

    # PMOS area inside a well far away, which LU.b leaves alone
    box(top, layout, layout_rules.NWELL, 100, 100, 110, 110)
    box(top, layout, layout_rules.ACTIV, 102, 102, 104, 104)
    if with_psd:
        box(top, layout, layout_rules.PSD, 101, 101, 105, 105)

    # a wide Metal1 line and a narrow neighbour
    box(top, layout, layout_rules.METALS["Metal1"], 0, 50, wide, 50 + metal_run)
    box(top, layout, layout_rules.METALS["Metal1"], wide + metal_gap, 50, wide + metal_gap + 0.2, 50 + metal_run)

    path = tmp_path / "case.gds"
    layout.write(str(path))
    return path


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_tie_in_reach_passes(tmp_path):
    result = run(write(tmp_path, nplus_at=15.0))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "0 pieces beyond" in result.stdout


def test_far_nplus_fails(tmp_path):
    result = run(write(tmp_path, nplus_at=25.0))
    assert result.returncode == 1
    assert "LU.b violation" in result.stdout


def test_reach_near_the_limit(tmp_path):
    assert run(write(tmp_path, nplus_at=19.9)).returncode == 0
    assert run(write(tmp_path, nplus_at=20.2)).returncode == 1


def test_diagonal_reach(tmp_path):
    # a corner 15 um right and 15 um up lies 21.2 um away, beyond the tie's reach
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    box(top, layout, layout_rules.ACTIV, 0, 0, 1, 1)
    box(top, layout, layout_rules.PSD, -0.2, -0.2, 1.2, 1.2)
    box(top, layout, layout_rules.CONT, 0.4, 0.4, 0.56, 0.56)
    box(top, layout, layout_rules.ACTIV, 15.5, 15.5, 16, 16)
    box(top, layout, layout_rules.NWELL, 100, 100, 110, 110)
    box(top, layout, layout_rules.METALS["Metal1"], 0, 50, 1, 52)
    path = tmp_path / "diagonal.gds"
    layout.write(str(path))
    layout_rules_result = run(path)
    assert layout_rules_result.returncode == 1
    assert "1 pieces beyond" in layout_rules_result.stdout


def test_wide_line_too_close_fails(tmp_path):
    result = run(write(tmp_path, nplus_at=5.0, metal_gap=0.20))
    assert result.returncode == 1
    assert "Metal1 spacing violation" in result.stdout


def test_wide_line_short_run_passes(tmp_path):
    result = run(write(tmp_path, nplus_at=5.0, metal_gap=0.20, metal_run=0.8))
    assert result.returncode == 0, result.stdout


def test_narrow_line_is_not_wide(tmp_path):
    result = run(write(tmp_path, nplus_at=5.0, metal_gap=0.20, wide=0.3))
    assert result.returncode == 0, result.stdout


def test_wide_line_at_rule_passes(tmp_path):
    result = run(write(tmp_path, nplus_at=5.0, metal_gap=0.22))
    assert result.returncode == 0, result.stdout


def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "FAILED" in result.stderr


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    result = run(path)
    assert result.returncode == 2


def test_missing_layer_fails(tmp_path):
    result = run(write(tmp_path, with_psd=False))
    assert result.returncode == 2
    assert "pSD" in result.stderr


@pytest.mark.parametrize("gap, count", [(0.5, 0), (0.1, 1)])
def test_wide_pair_count(tmp_path, gap, count):
    layout, top = layout_rules.load(write(tmp_path, nplus_at=5.0, metal_gap=gap))
    pairs = layout_rules.wide_spacing(layout, top, "Metal1", 0.30, 1.0, 0.22)
    assert pairs.count() == count

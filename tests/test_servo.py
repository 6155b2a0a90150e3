"""Offset servo need and range arithmetic."""

from pathlib import Path

import pytest

from oscillator import servo

CASES = Path(__file__).parent / "cases"

# The case's I pair nulls at dz1 = +1 mV and its Q pair at dz2 = -2 mV.
# There 0.5 uA + 66 nA + 1 nA flows into z1 and -0.2 uA + 33 nA - 8 nA into z2.


def test_null_point():
    point = servo.null(servo.read_grid(CASES / "servo_grid.dat"))
    assert point["dz1"] == pytest.approx(1e-3, abs=1e-9)
    assert point["dz2"] == pytest.approx(-2e-3, abs=1e-9)
    assert point["need_q_ua"] == pytest.approx(0.567, abs=1e-6)
    assert point["need_i_ua"] == pytest.approx(-0.175, abs=1e-6)
    assert point["vctl"] == pytest.approx(0.8)
    assert point["vcm_level"] == pytest.approx(1.35)


def test_bent_current_fails(tmp_path):
    lines = (CASES / "servo_grid.dat").read_text().splitlines()
    fields = lines[5].split()
    fields[7] = f"{float(fields[7]) + 50e-9:.9e}"
    lines[5] = " ".join(fields)
    (tmp_path / "bent.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(servo.ServoError):
        servo.null(servo.read_grid(tmp_path / "bent.dat"))


@pytest.mark.parametrize("text", ["", " v-sweep dz1 dz2\n0 0 0\n", " v-sweep dz1 dz2 pair_i pair_q cm_i cm_q into_z1 into_z2 vctl_run\n0 0 x 0 0 0 0 0 0 0\n"])
def test_garbled_grid_fails(tmp_path, text):
    (tmp_path / "need.dat").write_text(text)
    with pytest.raises(servo.ServoError):
        servo.read_grid(tmp_path / "need.dat")


def test_missing_grid_fails(tmp_path):
    with pytest.raises(servo.ServoError):
        servo.read_grid(tmp_path / "need.dat")


def test_ratio():
    assert servo.ratio(10.0, -2.0, 0.5) == pytest.approx(10.0 / 3.5)
    assert servo.ratio(10.0, 2.0, 0.5) == pytest.approx(10.0 / 3.5)


@pytest.mark.parametrize("args", [(0.0, 1.0, 0.1), (-1.0, 1.0, 0.1), (1.0, 0.0, 0.0), (1.0, 1.0, float("nan"))])
def test_bad_ratio_fails(args):
    with pytest.raises(servo.ServoError):
        servo.ratio(*args)


def test_spread():
    mean, sigma = servo.spread([1.0, 2.0, 3.0])
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(1.0)
    with pytest.raises(servo.ServoError):
        servo.spread([1.0, 2.0])


def test_values():
    assert servo.values("a_ua = 1.5\nb_ua = -2e-1\n", ["a_ua", "b_ua"]) == {"a_ua": 1.5, "b_ua": -0.2}
    with pytest.raises(servo.ServoError):
        servo.values("a_ua = 1.5\n", ["a_ua", "b_ua"])


def test_mismatch_header():
    text = servo.mismatch_header("sf/wcs/27/3.3", 7)
    assert " mos_sf_mismatch\n" in text and " res_wcs_mismatch\n" in text and " cap_wcs_mismatch\n" in text
    assert ".option seed=7" in text


SIGNOFF_HEADER = """* run at ss, 3 V, -40 C, res wcs, cap wcs, hbt wcs
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerHBT.lib hbt_wcs
.lib /kit/models/cornerDIO.lib dio_ss
.option seed=1 method=gear reltol=1e-4 rshunt=1e12
.temp -40
"""


def test_mismatch_keeps_corner():
    text = servo.mismatch(SIGNOFF_HEADER, 23)
    assert "cornerMOSlv.lib mos_ss_mismatch\n" in text and "cornerMOShv.lib mos_ss_mismatch\n" in text
    assert "cornerRES.lib res_wcs_mismatch\n" in text and "cornerCAP.lib cap_wcs_mismatch\n" in text
    assert "hbt_wcs\n" in text and "dio_ss\n" in text and "mismatch_mismatch" not in text
    assert ".option seed=23 method=gear" in text and ".temp -40" in text


@pytest.mark.parametrize("text", ["", SIGNOFF_HEADER.replace("cap_wcs", "cap"), SIGNOFF_HEADER.replace("seed=1 ", "")])
def test_mismatch_without_sections_or_seed_fails(text):
    with pytest.raises(servo.ServoError):
        servo.mismatch(text, 3)


def test_ratios():
    # servo_i: 10 uA over 2 + 3 x 1; servo_q: 8 uA over 1 + 3 x 2
    point = {"range_i_ua": 10.0, "need_i_ua": -2.0, "range_q_ua": 8.0, "need_q_ua": 1.0}
    needs = {"i": [-1.0, 0.0, 1.0], "q": [-2.0, 0.0, 2.0]}
    result = servo.ratios(point, needs)
    assert result["ratio_i"] == pytest.approx(2.0)
    assert result["ratio_q"] == pytest.approx(8.0 / 7.0)
    assert result["sigma_q_ua"] == pytest.approx(2.0)


def test_ratios_with_few_samples_fail():
    point = {"range_i_ua": 10.0, "need_i_ua": 1.0, "range_q_ua": 10.0, "need_q_ua": 1.0}
    with pytest.raises(servo.ServoError):
        servo.ratios(point, {"i": [1.0, 2.0], "q": [1.0, 2.0, 3.0]})
    with pytest.raises(KeyError):
        servo.ratios(point, {"i": [1.0, 2.0, 3.0]})

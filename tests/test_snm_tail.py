import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import snm_tail  # noqa: E402


def test_known_samples_give_mean_less_four_point_six_sigma():
    found = snm_tail.tails(snm_tail.read_samples(CASES / "retention_snm_values.csv", "retention_snm"), 3)
    assert set(found) == {"tt", "ss"}
    mean, sigma, tail, least = found["tt"]
    assert (mean, sigma, least) == pytest.approx((110.0, 10.0, 100.0))
    assert tail == pytest.approx(64.0)
    mean, sigma, tail, least = found["ss"]
    assert sigma == pytest.approx(math.sqrt(300.0))
    assert tail == pytest.approx(210.0 - 4.6 * math.sqrt(300.0))


def test_main_prints_every_corner(capsys):
    assert snm_tail.main([str(CASES / "retention_snm_values.csv"), "--samples", "3"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1:] == ["tt 110.0 10.0 64.0 100.0", "ss 210.0 17.3 130.3 200.0"]


def test_garbled_value_is_an_error_not_a_skip(capsys):
    with pytest.raises(snm_tail.TailError, match="not a number"):
        snm_tail.read_samples(CASES / "retention_snm_garbled.csv", "retention_snm")
    assert snm_tail.main([str(CASES / "retention_snm_garbled.csv"), "--samples", "3"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_wrong_count_missing_row_and_missing_file(tmp_path):
    with pytest.raises(snm_tail.TailError, match="3 samples, expected 30"):
        snm_tail.tails(snm_tail.read_samples(CASES / "retention_snm_values.csv", "retention_snm"), 30)
    with pytest.raises(snm_tail.TailError, match="no samples of row hold_snm"):
        snm_tail.read_samples(CASES / "retention_snm_values.csv", "hold_snm")
    with pytest.raises(snm_tail.TailError, match="no such file"):
        snm_tail.read_samples(tmp_path / "values.csv", "retention_snm")
    (tmp_path / "at.csv").write_text("row,where,value\nretention_snm,sf vdd=1.36 sample 1,183\n"
                                      "retention_snm,sf vdd=1.36 sample 2,187\n")
    assert set(snm_tail.read_samples(tmp_path / "at.csv", "retention_snm")) == {"sf vdd=1.36"}
    (tmp_path / "plain.csv").write_text("row,where,value\nretention_snm,tt,100\n")
    with pytest.raises(snm_tail.TailError, match="is not 'CORNER sample N'"):
        snm_tail.read_samples(tmp_path / "plain.csv", "retention_snm")

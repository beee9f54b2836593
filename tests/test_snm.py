import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import snm  # noqa: E402

VDD = 1.8
SWEEP = numpy.arange(0, VDD + 1e-9, 0.002)


def step(threshold, gain=4000.0):
    """An inverter that switches at the threshold with a steep but finite slope."""
    return VDD / (1 + numpy.exp(numpy.clip(gain * (SWEEP - threshold), -50, 50)))


def test_ideal_symmetric_cell_has_half_the_supply():
    assert snm.hold_snm(SWEEP, step(0.9), step(0.9)) == pytest.approx(0.9, abs=0.01)


def test_unequal_thresholds_give_the_smaller_lobe_in_either_order():
    # lobes are min(tA, VDD - tB) and min(VDD - tA, tB): 0.8 and 1.0 for tA 0.8, tB 1.0
    forward = snm.lobes(SWEEP, step(0.8), step(1.0))
    assert sorted(forward) == pytest.approx([0.8, 1.0], abs=0.01)
    assert snm.hold_snm(SWEEP, step(0.8), step(1.0)) == pytest.approx(0.8, abs=0.01)
    assert snm.hold_snm(SWEEP, step(1.0), step(0.8)) == pytest.approx(0.8, abs=0.01)


def test_shallow_inverters_lose_margin():
    assert snm.hold_snm(SWEEP, step(0.9, gain=8.0), step(0.9, gain=8.0)) < 0.6


def test_monostable_butterfly_has_no_margin():
    # a half cell whose output never passes the other's threshold leaves one lobe only
    stuck = numpy.full_like(SWEEP, 0.3)
    assert snm.hold_snm(SWEEP, step(0.9), stuck) <= 0


def test_sweep_file_round_trip_and_bad_files(tmp_path):
    table = numpy.column_stack([SWEEP, step(0.9), SWEEP, step(0.9)])
    numpy.savetxt(tmp_path / "snm.txt", table)
    assert snm.hold_snm(*snm.read_sweep(tmp_path / "snm.txt")) == pytest.approx(0.9, abs=0.01)
    numpy.savetxt(tmp_path / "short.txt", table[:10])
    with pytest.raises(snm.SnmError, match="at least 50 rows"):
        snm.read_sweep(tmp_path / "short.txt")
    (tmp_path / "garbled.txt").write_text("0 1.8 0 1.8\n0.002 x 0.002 1.8\n")
    with pytest.raises(snm.SnmError, match="not a table"):
        snm.read_sweep(tmp_path / "garbled.txt")
    with pytest.raises(snm.SnmError, match="no such sweep"):
        snm.read_sweep(tmp_path / "none.txt")
    assert snm.main(["--sweep", str(tmp_path / "none.txt")]) == 1

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def run_offset_bench(tmp_path, vos, latch_offset):
    """bench/offset.sp around ideal blocks whose offsets are known."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = (ROOT / "bench" / "offset.sp").read_text().splitlines()
    fixture = (ROOT / "tests" / "cases" / "offset_ideal_blocks.spice").read_text()
    body = [deck[0], ".param vdd=1.8", fixture, f".param vos={vos} latch_offset={latch_offset}", *deck[1:]]
    (tmp_path / "run.sp").write_text("\n".join(body) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"(?m)^(\w+) += +(\S+)$", done.stdout))
    return done.returncode, {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("vos", [0.012, -0.007])
def test_bisection_finds_a_known_offset_with_its_sign(tmp_path, vos):
    # the latch's 30 mV at the pair outputs adds 30 / 6 = 5 mV at the input
    code, figures = run_offset_bench(tmp_path, vos, 0.030)
    assert code == 0
    assert figures["offset_mv"] == pytest.approx(vos * 1e3 + 5.0, abs=0.3)


def test_no_offset_reads_zero(tmp_path):
    code, figures = run_offset_bench(tmp_path, 0.0, 0.0)
    assert code == 0
    assert figures["offset_mv"] == pytest.approx(0.0, abs=0.3)


def test_latch_share_is_referred_through_the_pair_gain(tmp_path):
    code, figures = run_offset_bench(tmp_path, 0.0, 0.030)
    assert code == 0
    # the stand-in pair has a differential gain of 2 x 3 = 6; the bench reads it 2.5 % low because its
    # bitline lags the ramp through 1 kohm and 40 fF
    assert figures["gain"] == pytest.approx(6.0, rel=0.04)
    assert figures["latch_offset_mv"] == pytest.approx(5.0, abs=0.2)

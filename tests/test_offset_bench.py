import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
# the bench's bitline source: 1 kohm into 40 fF
BITLINE_TAU = 1e3 * 40e-15


def timing():
    """The bench's read edges in seconds, from its .param lines."""
    values = {}
    for line in (ROOT / "bench" / "offset.sp").read_text().splitlines():
        if not line.startswith(".param t_"):
            continue
        for name, expression in re.findall(r"(t_\w+)=(\{[^}]*\}|\S+)", line):
            values[name] = eval(expression.strip("{}"), {}, dict(values))
    return values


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
    # The stand-in pair has a differential gain of 2 x 3 = 6. The bench reads it low by the bitline's
    # lag behind the ramp, tau over the ramp time, because the two ramps end 40 mV apart.
    edges = timing()
    expected = 6.0 * (1 - BITLINE_TAU / (edges["t_lat"] - edges["t_rwl"]))
    assert figures["gain"] == pytest.approx(expected, rel=0.005)
    # the latch's 30 mV at the pair outputs, referred through the gain as the bench measures it
    assert figures["latch_offset_mv"] == pytest.approx(30.0 / expected, abs=0.1)


def test_read_edges_come_in_order():
    edges = timing()
    order = ["t_clk", "t_tail", "t_rwl", "t_eq", "t_lat", "t_decide", "t_stop"]
    assert [name for name in order if name not in edges] == []
    times = [edges[name] for name in order]
    assert times == sorted(times) and len(set(times)) == len(times)
    # LAT follows RWL by under a nanosecond at tt; a lost unit suffix would make this seconds or zero
    assert 0.3e-9 < edges["t_lat"] - edges["t_rwl"] < 3e-9

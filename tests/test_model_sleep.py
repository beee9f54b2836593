"""The model in SLEEP and in retention: refused accesses, the wake time and VREF through a SLEEP pulse."""
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))

import characterise  # noqa: E402
import model_bench  # noqa: E402

PARAMS = "tests/cases/model_round.params"
# figures of the round parameter file
VDD, TAP3, DROOP, TAU_REF = 1.8, 1.64, 0.008, 1e-6
TAPS = [1.76, 1.72, 1.68, 1.64, 1.60, 1.56, 1.52, 1.48]
TAU_SLEEP = [8e-8, 1.2e-7, 1.6e-7, 2e-7, 2.5e-7, 2.9e-7, 3.3e-7, 3.8e-7]
TAU_WAKE = [8e-8, 1.2e-7, 1.4e-7, 1.8e-7, 2.2e-7, 2.5e-7, 2.7e-7, 3.1e-7]


def need_icarus():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found")


def compile_bench(folder, top, source):
    need_icarus()
    image = folder / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), source, "model/hinread_model.sv"],
                   cwd=ROOT, check=True, capture_output=True, text=True, timeout=60)
    return image


@pytest.fixture(scope="module")
def sleep_image(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("sleep"), "hinread_model_sleep_tb", "model/sleep_tb.sv")


def run_case(image, name):
    result = subprocess.run(["vvp", "-n", str(image), f"+params={PARAMS}", f"+case={name}"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "FATAL" not in output and "VVP ERROR" not in output, output
    return output


def access(output, label):
    found = re.findall(rf"^{label} (read|write) word=(\d+) q=(\S+) (\w+)_v=(\S+) at_ns=(\S+)$", output, re.MULTILINE)
    assert len(found) == 1, f"expected one '{label}' access in:\n{output}"
    kind, word, q, _, vref, when = found[0]
    return {"kind": kind, "word": int(word), "q": q, "vref": float(vref), "at_ns": float(when)}


def warnings(output):
    return [line for line in output.splitlines() if "warning" in line]


@pytest.mark.parametrize("pin", ["sleep", "ret"])
def test_read_200ns_after_rest_is_unknown_and_warned(sleep_image, pin):
    output = run_case(sleep_image, f"{pin}_200ns")
    assert access(output, "before")["q"] == "5555"
    after = access(output, "after")
    assert after["q"] == "xxxx", output
    assert len(warnings(output)) == 1 and "200.0 ns after SLEEP and RET fell" in warnings(output)[0], output

    # VREF has risen to VDD in the 10 us rest and is on its way back to the tap, not up from 0 V
    asleep = float(re.search(r"^asleep vref_v=(\S+)$", output, re.MULTILINE).group(1))
    assert asleep == pytest.approx(VDD, abs=1e-4)
    assert after["vref"] == pytest.approx(TAP3 + (VDD - TAP3) * math.exp(-200e-9 / TAU_WAKE[3]), abs=1e-4)


@pytest.mark.parametrize("pin", ["sleep", "ret"])
def test_read_2us_after_rest_is_right(sleep_image, pin):
    output = run_case(sleep_image, f"{pin}_2us")
    after = access(output, "after")
    assert after["q"] == "5555", output
    assert not warnings(output), output
    assert after["vref"] == pytest.approx(TAP3 + (VDD - TAP3) * math.exp(-2e-6 / TAU_WAKE[3]), abs=1e-5)


def test_read_started_before_ret_rises_completes(sleep_image):
    output = run_case(sleep_image, "ret_during_read")
    during = access(output, "during")
    assert during["q"] == "aaaa", output
    assert not warnings(output), output
    # the reference stays on its tap until the read is over
    assert during["vref"] == pytest.approx(TAP3 - DROOP, abs=1e-6)
    assert access(output, "after")["q"] == "aaaa"


def test_write_in_retention_is_refused_and_data_kept(sleep_image):
    output = run_case(sleep_image, "ret_write")
    assert access(output, "retained")["q"] == "xxxx"
    assert len(warnings(output)) == 1 and "RET 1" in warnings(output)[0], output
    assert access(output, "after")["q"] == "5555"


def test_write_in_the_wake_loses_the_word(sleep_image):
    output = run_case(sleep_image, "sleep_write_in_wake")
    assert access(output, "early")["q"] == "xxxx"
    assert len(warnings(output)) == 1 and "write of word 0" in warnings(output)[0], output
    assert access(output, "after")["q"] == "xxxx"


def test_unknown_case_stops(sleep_image):
    result = subprocess.run(["vvp", "-n", str(sleep_image), f"+params={PARAMS}", "+case=nocase"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 or "FATAL" in result.stdout + result.stderr


def test_model_vref_through_the_sleep_stimulus(tmp_path):
    """The wake testbench of the model bench, on round figures, against the model's own equations."""
    need_icarus()
    traces = model_bench.model_wake(tmp_path, ROOT / PARAMS)
    assert sorted(traces) == list(characterise.CODES)
    for code, trace in traces.items():
        assert trace[0][0] == 0.0
        assert trace[-1][0] >= characterise.WAKE_CHECKS[-1]
        # each slot starts from a settled tap, as the previous one ends well past its time constants
        start = TAPS[code - 1] if code else TAPS[0]
        start = TAPS[code] + (start - TAPS[code]) * math.exp(-characterise.SLEEP_RISE / TAU_REF)
        span = characterise.SLEEP_FALL - characterise.SLEEP_RISE
        risen = VDD + (start - VDD) * math.exp(-span / TAU_SLEEP[code])
        for after, level in trace:
            assert level == pytest.approx(TAPS[code] + (risen - TAPS[code]) * math.exp(-after / TAU_WAKE[code]),
                                          abs=1e-5), (code, after)


def test_wake_output_that_cannot_be_read_is_refused():
    with pytest.raises(characterise.CharacteriseError, match="unreadable"):
        model_bench.parse_wake("wake code=3 after_ns=0 vref_v=1.79\nwake code=3 after_ns=10 vref=1.78\n")
    with pytest.raises(characterise.CharacteriseError, match="no VREF"):
        model_bench.parse_wake("hinread_model: cannot open parameter file\n")

"""Sequencer script, the model's parameter-file errors and the reset test's X count."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def need_icarus():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found")


def figure(name, text):
    values = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    assert len(values) == 1, f"expected one '{name} =' line in:\n{text}"
    return int(values[0])


@pytest.fixture(scope="module")
def model_image(tmp_path_factory):
    need_icarus()
    image = tmp_path_factory.mktemp("model") / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "hinread_model", "-o", str(image), "model/hinread_model.sv"],
                   cwd=ROOT, check=True, capture_output=True, text=True, timeout=60)
    return image


def run_model(image, params):
    return subprocess.run(["vvp", "-n", str(image), f"+params={params}"], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_script_prints_both_figures(tmp_path):
    need_icarus()
    result = subprocess.run(["python3", "tools/run_sequencer.py"], cwd=ROOT, capture_output=True, text=True,
                            timeout=300, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stdout + result.stderr
    figure("failures", result.stdout)
    figure("unknown_outputs", result.stdout)
    for case in ("healthy", "low_codes", "high_codes", "never", "reset_start"):
        assert re.search(rf"^case {case} \(", result.stdout, re.MULTILINE), f"no line for case {case}"


def test_model_reads_round_figures(model_image):
    result = run_model(model_image, "tests/cases/model_round.params")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "FATAL" not in result.stdout + result.stderr


@pytest.mark.parametrize("params", ["tests/cases/model_absent.params", "tests/cases/model_garbled.params",
                                    "tests/cases/model_missing_tap.params"])
def test_model_stops_on_bad_parameter_file(model_image, params):
    if "absent" in params:
        assert not (ROOT / params).exists()
    else:
        assert (ROOT / params).exists()
    result = run_model(model_image, params)
    output = result.stdout + result.stderr
    assert result.returncode != 0 or "FATAL" in output, output
    assert re.search(rf"hinread_model: .*{re.escape(params)}", output), output


def test_reset_test_counts_an_unknown_output(tmp_path):
    need_icarus()
    copy = tmp_path / "project"
    (copy / "rtl").mkdir(parents=True)
    (copy / "tb").mkdir()
    shutil.copy(ROOT / "rtl" / "hinread_screen.sv", copy / "rtl")
    shutil.copy(ROOT / "tb" / "hinread_screen_reset_tb.sv", copy / "tb")
    patch = (ROOT / "tests" / "faults" / "screen_busy_not_reset.patch").read_text()
    assert patch.startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1"], cwd=copy, input=patch, check=True, capture_output=True, text=True)

    image = str(copy / "reset.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", image, "tb/hinread_screen_reset_tb.sv", "rtl/hinread_screen.sv"],
                   cwd=copy, check=True, capture_output=True, text=True, timeout=60)
    result = subprocess.run(["vvp", "-n", image], cwd=copy, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure("unknown_outputs", result.stdout) >= 1
    assert "busy is x" in result.stdout


def test_planted_faults_apply():
    for name in ("screen_stops_at_six", "screen_busy_not_reset"):
        patch = ROOT / "tests" / "faults" / f"{name}.patch"
        assert patch.read_text().startswith("Deliberate test bug")
        result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT, capture_output=True,
                                text=True, timeout=30)
        assert result.returncode == 0, result.stdout + result.stderr

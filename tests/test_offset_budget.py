import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import offset_budget  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_overdrive_of_op_amp_example():
    # ECE 442 Solid-State Devices and Circuits, lecture 15: Differential Amplifiers, section
    # "CMOS OP Amp Example": gm of 0.4 mA/V at ID of 50 uA gives Vov = 2 ID / gm = 0.25 V.
    assert offset_budget.overdrive(50e-6, 0.4e-3) == pytest.approx(0.25, rel=1e-9)
    assert offset_budget.transconductance(50e-6, 0.25) == pytest.approx(0.4e-3, rel=1e-9)


def test_overdrive_from_gm_in_a_sizes_file():
    config = offset_budget.load(CASES / "budget_unequal.toml")
    del config["pair"]["vov_v"]
    config["pair"]["id_ua"] = 50.0
    config["pair"]["gm_ua_per_v"] = 400.0
    assert offset_budget.budget(config)["vov1"] == pytest.approx(0.25, rel=1e-9)


def test_hand_computed_total_of_unequal_terms():
    result = offset_budget.budget(offset_budget.load(CASES / "budget_unequal.toml"))
    terms = list(result["terms"].values())
    # dVT1 = sqrt2 3/sqrt2 = 3 mV; Vov1/2 dWL1/WL1 = 0.1 x 1 % = 1 mV;
    # dI3/I3 = 1 % + 2 x 6 mV / 0.4 V = 4 %, times 0.1 V = 4 mV
    assert terms == pytest.approx([3.0e-3, 1.0e-3, 4.0e-3], rel=1e-9)
    assert result["total"] == pytest.approx(math.sqrt(26.0) * 1e-3, rel=1e-9)


def test_total_does_not_depend_on_order():
    forward = offset_budget.budget(offset_budget.load(CASES / "budget_unequal.toml"))
    reverse = offset_budget.budget(offset_budget.load(CASES / "budget_unequal_reversed.toml"))
    assert forward["total"] == pytest.approx(reverse["total"], rel=1e-12)
    assert offset_budget.root_sum_square([3e-3, 1e-3, 4e-3]) == pytest.approx(
        offset_budget.root_sum_square([4e-3, 1e-3, 3e-3]), rel=1e-12)


def test_latch_is_referred_through_its_gain():
    config = offset_budget.load(CASES / "budget_unequal.toml")
    config["latch"] = {"sigma_mv": 8.0, "gain": 4.0}
    result = offset_budget.budget(config)
    assert result["latch"] == pytest.approx(2.0e-3, rel=1e-9)
    assert result["total_with_latch"] == pytest.approx(math.sqrt(30.0) * 1e-3, rel=1e-9)


@pytest.mark.parametrize("case, words", [
    ("budget_missing_mirror_width.toml", "[mirror] is missing w_um"),
    ("budget_garbled.toml", "not readable as TOML"),
    ("no_such_file.toml", "no such file"),
])
def test_bad_input_fails_clearly(case, words):
    process = subprocess.run([sys.executable, str(ROOT / "tools" / "offset_budget.py"), str(CASES / case)],
                             capture_output=True, text=True)
    assert process.returncode == 2
    assert words in process.stderr
    assert process.stdout == ""


def test_text_in_place_of_a_number_fails():
    config = offset_budget.load(CASES / "budget_unequal.toml")
    config["pair"]["avt_mv_um"] = "3.0"
    with pytest.raises(offset_budget.BudgetError, match="not a number"):
        offset_budget.budget(config)

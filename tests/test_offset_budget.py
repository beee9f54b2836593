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
    # dVT1 = sqrt2 3/sqrt2 = 3 mV; Vov1/2 dWL1/WL1 = 0.1 x 1 % = 1 mV; uncorrelated
    # dI3/I3 = sqrt(1 %^2 + (2 x 6 mV / 0.4 V)^2) = sqrt(10) %, times 0.1 V
    assert terms == pytest.approx([3.0e-3, 1.0e-3, math.sqrt(10.0) * 1e-3], rel=1e-9)
    assert result["di3_over_i3"] == pytest.approx(math.sqrt(10.0) * 1e-2, rel=1e-9)
    assert result["total"] == pytest.approx(math.sqrt(20.0) * 1e-3, rel=1e-9)


@pytest.mark.parametrize("rho, mirror_mv", [(1.0, 4.0), (-1.0, 2.0), (0.5, math.sqrt(13.0))])
def test_mirror_terms_add_with_their_correlation(rho, mirror_mv):
    # 1 % and 3 % of current error: they add at rho 1 and cancel to 2 % at rho -1
    config = offset_budget.load(CASES / "budget_unequal.toml")
    config["mirror"]["rho"] = rho
    result = offset_budget.budget(config)
    assert result["terms"]["mirror current Vov1/2 dI3/I3"] == pytest.approx(mirror_mv * 1e-3, rel=1e-9)


@pytest.mark.parametrize("rho, pair_mv", [(1.0, 4.0), (-1.0, 2.0)])
def test_pair_terms_add_with_their_correlation(rho, pair_mv):
    config = offset_budget.load(CASES / "budget_unequal.toml")
    config["pair"]["rho"] = rho
    result = offset_budget.budget(config)
    assert result["pair"] == pytest.approx(pair_mv * 1e-3, rel=1e-9)
    assert result["total"] == pytest.approx(math.sqrt(pair_mv ** 2 + 10.0) * 1e-3, rel=1e-9)


def test_measured_pair_sigma_is_taken_as_it_is():
    config = offset_budget.load(CASES / "budget_unequal.toml")
    del config["pair"]["avt_mv_um"]
    config["pair"]["dvt_mv"] = 5.0
    assert offset_budget.budget(config)["terms"]["pair threshold dVT1"] == pytest.approx(5.0e-3, rel=1e-9)


def test_present_operating_point_by_hand():
    result = offset_budget.budget(offset_budget.load(CASES / "budget_present_tt.toml"))
    half_overdrive = 17.60 / 313.66
    current_error = 170.40 / 17.60 * 7.035e-3 - 0.9075e-2
    assert result["di3_over_i3"] == pytest.approx(current_error, rel=1e-6)
    assert result["terms"]["mirror current Vov1/2 dI3/I3"] == pytest.approx(half_overdrive * current_error, rel=1e-6)
    assert result["pair"] == pytest.approx(2.4327e-3, rel=1e-4)
    assert result["total"] == pytest.approx(4.110e-3, rel=1e-3)
    assert result["total_referred"] == pytest.approx(5.708e-3, rel=1e-3)


def test_shares_are_referred_through_their_own_transfer():
    config = offset_budget.load(CASES / "budget_unequal.toml")
    config["referral"] = {"pair": 2.0, "mirror": 0.5, "latch": 0.25, "latch_sigma_mv": 8.0}
    shares = list(offset_budget.budget(config)["referred"].values())
    # pair sqrt(10) mV x 2; mirror gate sqrt(10) % x 0.4 V / 2 = 2 sqrt(10) mV, x 0.5; latch 8 mV x 0.25
    assert shares == pytest.approx([2 * math.sqrt(10.0) * 1e-3, math.sqrt(10.0) * 1e-3, 2.0e-3], rel=1e-9)
    config["referral"] = {"pair": 0.25, "mirror": 0.5, "latch": 2.0, "latch_sigma_mv": 8.0}
    shares = list(offset_budget.budget(config)["referred"].values())
    assert shares == pytest.approx([math.sqrt(10.0) / 4 * 1e-3, math.sqrt(10.0) * 1e-3, 16.0e-3], rel=1e-9)


def test_referral_without_the_latch_sigma_fails():
    config = offset_budget.load(CASES / "budget_unequal.toml")
    config["referral"] = {"pair": 2.0, "mirror": 0.5, "latch": 0.25}
    with pytest.raises(offset_budget.BudgetError, match="missing latch_sigma_mv"):
        offset_budget.budget(config)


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
    assert result["total_with_latch"] == pytest.approx(math.sqrt(24.0) * 1e-3, rel=1e-9)
    config["latch"] = {"referred_mv": 3.0}
    assert offset_budget.budget(config)["total_with_latch"] == pytest.approx(math.sqrt(29.0) * 1e-3, rel=1e-9)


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


@pytest.mark.parametrize("change, words", [
    ({"dvt_mv": 2.0}, "exactly one of dvt_mv and avt_mv_um"),
    ({"rho": 1.5}, "rho must be a number from -1 to 1"),
    ({"rho": "high"}, "rho must be a number from -1 to 1"),
])
def test_ambiguous_or_out_of_range_entries_fail(change, words):
    config = offset_budget.load(CASES / "budget_unequal.toml")
    config["mirror"].update(change)
    with pytest.raises(offset_budget.BudgetError, match=words):
        offset_budget.budget(config)

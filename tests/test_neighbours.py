import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import neighbours  # noqa: E402

CASES = ROOT / "tests" / "cases"
PITCH = 4.6 * 200   # Magic units at lscale 500000


def case():
    ext = (CASES / "neighbours_three_ext.txt").read_text()
    caps = neighbours.capacitors((CASES / "neighbours_three.spice").read_text())
    return caps, neighbours.aliases(ext), neighbours.places(ext)


def test_values_and_sums():
    assert neighbours.value("1.5f") == pytest.approx(1.5e-15)
    assert neighbours.value("20a") == pytest.approx(2e-17)
    assert neighbours.value("3e-16") == pytest.approx(3e-16)
    caps, _, _ = case()
    # two cards between the same nets, written in both orders, add up
    assert caps[("M_RBL", "R_RBL")] == pytest.approx(0.05e-15)
    assert caps[("L_RBL", "M_RBL")] == pytest.approx(0.04e-15)


def test_sides_by_label_and_place():
    _, groups, at = case()
    assert neighbours.side_of("M_RBL", groups, at, PITCH) == "M"
    assert neighbours.side_of("L_VSS", groups, at, PITCH) == "S"
    assert neighbours.side_of("a_100_40#", groups, at, PITCH) == "L"
    assert neighbours.side_of("a_2000_40#", groups, at, PITCH) == "R"


def test_coupling_per_side():
    caps, groups, at = case()
    found = neighbours.coupling(caps, "M_RBL", groups, at, PITCH)
    assert sum(found["L"].values()) == pytest.approx(0.24e-15)
    assert sum(found["R"].values()) == pytest.approx(0.15e-15)
    assert found["S"] == {"L_VSS": pytest.approx(5.5e-15)}
    # a capacitor between two neighbours is not the victim's
    assert ("L_RBL", "R_RBL") in caps and "R_RBL" not in found["L"]


def test_swapped_places_swap_sides():
    caps, groups, at = case()
    at["a_100_40#"], at["a_2000_40#"] = at["a_2000_40#"], at["a_100_40#"]
    found = neighbours.coupling(caps, "M_RBL", groups, at, PITCH)
    assert sum(found["L"].values()) == pytest.approx(0.14e-15)
    assert sum(found["R"].values()) == pytest.approx(0.25e-15)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        neighbours.capacitors((CASES / "neighbours_garbled.spice").read_text())
    with pytest.raises(ValueError):
        neighbours.capacitors("* no capacitors\n.subckt x\n.ends\n")
    with pytest.raises(ValueError):
        neighbours.capacitors("C0 a b\n")
    _, groups, at = case()
    with pytest.raises(ValueError):
        neighbours.side_of("a_missing#", groups, at, PITCH)


def test_wiring_total():
    caps, _, _ = case()
    assert neighbours.wiring(caps, "m_rbl") == pytest.approx((0.04 + 0.05 + 5.5 + 0.2 + 0.1) * 1e-15)
    with pytest.raises(ValueError):
        neighbours.wiring(caps, "M_WBL")

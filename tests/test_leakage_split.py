import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import gen_benches  # noqa: E402
import gen_leakage_split  # noqa: E402
import gen_top  # noqa: E402


def test_committed_deck_matches_its_generator():
    assert (ROOT / "bench" / "leakage_split.sp").read_text() == gen_leakage_split.deck()


def test_each_block_has_one_measured_branch():
    lines = gen_leakage_split.deck().splitlines()
    for block in gen_leakage_split.BLOCKS:
        assert lines.count(f"v_{block} vdd vdd_{block} 0") == 1
        assert sum(line.startswith(f"meas tran {block}_current avg i(v_{block}) ") for line in lines) == 1
        assert sum(line.startswith(f'echo "{block}_ua = ') for line in lines) == 1
    macro = [line for line in lines if line.startswith("xmacro ")]
    supplies = " ".join(f"vdd_{block}" for block in gen_leakage_split.BLOCKS)
    assert len(macro) == 1 and macro[0].endswith(f" sleep ret {supplies} 0 hinread_split")
    on_supply = [line.split()[0] for line in lines if line.startswith("v_") and "vdd" in line.split()[1:3]]
    assert sorted(on_supply) == sorted(["v_dd", *(f"v_{block}" for block in gen_leakage_split.BLOCKS)])


def test_every_instance_sits_on_its_own_block_supply():
    words = [line.split() for line in gen_leakage_split.split_top().splitlines() if line.startswith("x")]
    assert not any("VDD" in line for line in words)
    pins = gen_leakage_split.column_pins()
    columns = [line for line in words if line[0].startswith("xcol")]
    assert len(columns) == gen_top.BITS
    for line in columns:
        assert line[1 + pins.index("VDDA")] == "VDDA"
        assert line[1 + pins.index("VDD")] == "VDD_SENSE"
    expected = {"xwd": "VDD_WRITE", "xq": "VDD_OUTPUT", "xctrl": "VDD_CONTROL", "xdec": "VDD_DECODER",
                "xladder": "VDD_REFERENCE", "xbias": "VDD_REFERENCE", "xretention": "VDD_ARRAY"}
    for prefix, net in expected.items():
        chosen = [line for line in words if line[0].rstrip("0123456789") == prefix]
        assert chosen and all(net in line for line in chosen), prefix
    assert sum(line[0].startswith("xwd") for line in words) == gen_top.BITS
    assert sum(line[0].startswith("xq") for line in words) == gen_top.BITS


def test_schedule_is_the_leakage_bench_s():
    split = gen_leakage_split.deck().splitlines()
    kept = [line for line in gen_benches.leakage_deck().splitlines()
            if line.startswith(("v_", "r_", "c_", ".tran", "meas tran standby", "let standby", "echo \"standby"))]
    assert kept and [line for line in split if line in kept] == kept


def test_a_block_without_a_branch_fails():
    top = gen_top.text().replace(".ends hinread", "xspare a b VDD VSS hinread_inv\n.ends hinread")
    with pytest.raises(ValueError, match="no supply branch for: xspare"):
        gen_leakage_split.split_top(top)


def test_a_changed_leakage_bench_fails(monkeypatch):
    monkeypatch.setattr(gen_benches, "leakage_deck", lambda: "hinread standby current in SLEEP\n.end\n")
    with pytest.raises(ValueError, match="no longer has the lines"):
        gen_leakage_split.deck()

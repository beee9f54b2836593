import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests"))

import gen_benches  # noqa: E402
import standby_start  # noqa: E402
from test_measure import write_raw  # noqa: E402
from test_retention_measure import cells  # noqa: E402

VDD = 1.98


def run(tmp_path, capsys, **kwargs):
    time = numpy.linspace(0, gen_benches.leakage_schedule().stop, 50)
    write_raw(tmp_path / "leakage.raw", {"time": time, "v(xmacro.vdda)": time * 0 + VDD, **cells(time, VDD, **kwargs)})
    status = standby_start.main(["--raw", str(tmp_path / "leakage.raw")])
    return status, capsys.readouterr()


def test_a_clean_start_passes(tmp_path, capsys):
    status, output = run(tmp_path, capsys)
    assert status == 0
    assert output.out == "start_errors = 0\n"


def test_a_cell_off_the_checkerboard_is_counted_for_the_row(tmp_path, capsys):
    status, output = run(tmp_path, capsys, wrong=((3, 4), (10, 15)))
    assert status == 0
    assert output.out == "start_errors = 2\n"


def test_a_missing_or_garbled_raw_fails(tmp_path, capsys):
    assert standby_start.main(["--raw", str(tmp_path / "none.raw")]) == 1
    assert "no such waveform file" in capsys.readouterr().err
    (tmp_path / "bad.raw").write_bytes(b"Title: x\nNo. Variables: 3\nNo. Points: 10\nBinary:\n" + bytes(16))
    assert standby_start.main(["--raw", str(tmp_path / "bad.raw")]) == 1


def test_a_raw_without_the_cells_fails(tmp_path, capsys):
    time = numpy.array([0.0, 1e-6])
    write_raw(tmp_path / "leakage.raw", {"time": time, "v(xmacro.vdda)": time * 0 + VDD})
    assert standby_start.main(["--raw", str(tmp_path / "leakage.raw")]) == 1
    assert "xcell" in capsys.readouterr().err


def test_the_decks_save_what_the_start_check_reads():
    for deck in (gen_benches.leakage_deck(), gen_benches.retention_deck()):
        write = next(line for line in deck.splitlines() if line.startswith("write "))
        for node in gen_benches.start_nodes():
            assert f" v({node})" in write, node


def test_every_cell_is_held_at_its_word_until_just_after_the_start():
    for deck, high in ((gen_benches.leakage_deck(), "{vdd}"), (gen_benches.retention_deck(), "{retention_level}"),
                       (gen_benches.power_deck(), "{vdd}")):
        holds = {line.split()[1]: line for line in deck.splitlines()
                 if line.startswith("b_hold_") and "xcell" in line.split()[1]}
        assert len(holds) == 256
        assert not [line for line in deck.splitlines() if line.startswith(".ic")]
        for row in range(16):
            for bit in range(16):
                node = gen_benches.column_net(bit, f"xcell{row}.q")
                level = f"(v({node})-{high})" if (gen_benches.stored(row) >> bit) & 1 else f"v({node})"
                assert holds[node].endswith(f"I=v(hold)*{level}"), holds[node]
        assert "v_hold hold 0 PWL(0 1 1e-11 0)" in deck
    vdda = [line for line in gen_benches.retention_deck().splitlines() if line.startswith("b_hold_vdda ")]
    assert vdda == ["b_hold_vdda xmacro.vdda 0 I=v(hold)*(v(xmacro.vdda)-{retention_level})"]


def test_the_retention_bench_holds_its_registers_and_output_latches_at_rest():
    holds = {line.split()[1]: line for line in gen_benches.retention_deck().splitlines() if line.startswith("b_hold_")}
    registers = [node for node in holds if node.startswith("xmacro.xctrl.") and node.endswith("_reg.m")]
    latches = [node for node in holds if node.startswith("xmacro.xq") and node.endswith(".qn")]
    assert len(registers) == 22 and len(latches) == 16
    # a master node low registers a zero, and QN high leaves Q low
    assert all(holds[node].endswith(f"I=v(hold)*v({node})") for node in registers)
    assert all(holds[node].endswith(f"I=v(hold)*(v({node})-{{vdd}})") for node in latches)
    assert not [line for line in gen_benches.leakage_deck().splitlines() if line.startswith("b_hold_") and "_reg" in line]

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import cpu_table  # noqa: E402


def block(elapsed, total, transient, points, rejected):
    return (f"No. of Data Rows : {points - rejected}\n"
            f"Total elapsed time (seconds) = {elapsed} \n"
            "Total DRAM available = 24101.316 MB.\n"
            "Subckt and Param expansion time = 5.6\n"
            f"Total iterations = {total}\n"
            f"Transient iterations = {transient}\n"
            "Circuit Equations = 11123\n"
            f"Transient timepoints = {points}\n"
            f"Accepted timepoints = {points - rejected}\n"
            f"Rejected timepoints = {rejected}\n"
            "Total analysis time (seconds) = 11.06\n")


def write(root, relative, text):
    path = root / relative
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_last_block_gives_the_totals_and_the_operating_point():
    text = block(16.9, 901, 890, 292, 1) + "level = 1.1\n" + block(29.3, 1801, 1779, 584, 2)
    profile = cpu_table.parse_log(text)
    assert profile["elapsed_s"] == pytest.approx(29.3)
    assert profile["op_iterations"] == 22
    assert (profile["points"], profile["rejected"]) == (584, 2)


def test_log_without_rusage_is_not_profiled():
    assert cpu_table.parse_log("margin_mv = 133.3\n") is None


def test_block_cut_short_fails():
    text = block(16.9, 901, 890, 292, 1)
    with pytest.raises(cpu_table.ProfileError, match="Rejected timepoints"):
        cpu_table.parse_log(text.split("Accepted")[0])


def test_table_sums_by_bench_and_puts_the_costliest_first(tmp_path):
    write(tmp_path, "spec/column/ss/sample1/run.log", block(120, 10, 8, 100, 3))
    write(tmp_path, "spec/column/ss/sample2/run.log", block(60, 10, 8, 100, 3))
    write(tmp_path, "spec/macro/tt/run.log", block(1500, 600, 500, 900, 90))
    write(tmp_path, "spec/model/tt/command.log", "error_pct = 1.2\n")
    runs, unprofiled = cpu_table.collect(tmp_path)
    assert len(runs) == 3 and len(unprofiled) == 1
    rows = cpu_table.table(runs)
    assert rows[1].split()[:3] == ["macro", "1", "25.0"]
    assert rows[2].split()[:5] == ["column", "2", "3.0", "2.0", "4"]
    assert rows[-1].split() == ["total", "3", "28.0"]


def test_missing_folder_fails(tmp_path):
    assert cpu_table.main([str(tmp_path / "none")]) == 1


def test_folder_with_no_profiled_run_fails(tmp_path):
    write(tmp_path, "spec/model/tt/command.log", "error_pct = 1.2\n")
    assert cpu_table.main([str(tmp_path)]) == 1

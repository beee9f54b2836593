import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402
import gen_benches  # noqa: E402


# name = value lines

def test_figures_are_read_in_order_and_meas_lines_are_left_alone():
    figures = datasheet.read_figures(CASES / "datasheet_figures.log")
    assert figures["margin_mv"] == [152.5975, 1481.5825]
    assert figures["offset_mv"] == [pytest.approx(-39.77050781)]
    assert figures["standby_ua"] == [18.2731]
    assert "standby_current" not in figures


def test_a_figure_that_is_not_a_number_fails(tmp_path):
    folder = tmp_path / "run" / "spec" / "macro" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "datasheet_figures.log", folder / "post.log")
    with pytest.raises(datasheet.DatasheetError, match="eq_diff_mv = nan"):
        datasheet.values(folder, "eq_diff_mv", "run")


def test_a_figure_that_was_not_printed_fails(tmp_path):
    folder = tmp_path / "run" / "spec" / "macro" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "datasheet_figures.log", folder / "post.log")
    with pytest.raises(datasheet.DatasheetError, match="printed no access_ns"):
        datasheet.values(folder, "access_ns", "run")


def test_two_values_where_one_is_expected_fail(tmp_path):
    folder = tmp_path / "run" / "spec" / "macro" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "datasheet_figures.log", folder / "post.log")
    with pytest.raises(datasheet.DatasheetError, match="2 values of margin_mv"):
        datasheet.figure(folder, "margin_mv", "run")
    assert datasheet.figure(folder, "margin_mv", "run", min) == 152.5975


def test_view_follows_the_column_netlist(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench macro\n* hinread_column, extracted by Magic\n")
    assert datasheet.view(tmp_path) == "extracted"
    (tmp_path / "cells.spice").write_text("* The cells of bench offset\n* hinread_bias\n")
    assert datasheet.view(tmp_path) == "schematic"
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(datasheet.DatasheetError, match="view"):
        datasheet.view(tmp_path)


# Run folders

def test_a_corner_with_settings_in_its_name_is_found(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "RUNS", tmp_path)
    (tmp_path / "one" / "spec" / "timing" / "tt_temp_-20.0_vdd_1.62").mkdir(parents=True)
    assert datasheet.point_folder("one", "timing", "tt").name == "tt_temp_-20.0_vdd_1.62"
    with pytest.raises(datasheet.DatasheetError, match="one timing result at ss"):
        datasheet.point_folder("one", "timing", "ss")
    with pytest.raises(datasheet.DatasheetError, match="no results of the macro bench"):
        datasheet.point_folder("one", "macro", "tt")


def test_missing_samples_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "RUNS", tmp_path)
    for number in range(1, 40):
        (tmp_path / "off" / "spec" / "offset" / f"tt_sample_{number}").mkdir(parents=True)
    with pytest.raises(datasheet.DatasheetError, match="expected 40 samples of offset at tt, found 39"):
        datasheet.sample_folders("off", "offset", "tt", 40)


def test_missing_runs_stop_the_build_and_are_named(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "RUNS", tmp_path)
    with pytest.raises(datasheet.DatasheetError) as error:
        datasheet.build()
    message = str(error.value)
    assert "runs are missing" in message
    for name in ("fifth_macro_ss", "ds_offset_tt", "ds_timing_1v62_m20c", "ds_power_5mhz", "ds_window_1v98",
                 "mod_model1", "ds_reference"):
        assert name in message


def test_leaving_the_window_out_drops_only_its_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "RUNS", tmp_path)
    names = {job.name for job in datasheet.missing_runs(leave_out=("ds_window",))}
    assert not any(name.startswith("ds_window") for name in names)
    assert "ds_ladder_1v80" in names and "ds_reference" in names


def test_every_run_has_its_command():
    commands = {job.name: job.command for job in datasheet.jobs()}
    assert commands["ds_window_1v62"][:4] == ("signoff", "sim", "signoff/hinread.toml", "window")
    assert "vdd=1.62" in commands["ds_window_1v62"]
    assert commands["ds_reference"][-2:] == ("--out", "build/runs/ds_reference")
    assert "tt,ss,ff,sf,fs" in commands["ds_reference"]
    assert all(command for command in commands.values())


# Window bench

def window_lines():
    return (CASES / "datasheet_window_small.csv").read_text().splitlines()


def write_window(folder, lines, log=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "window.csv").write_text("\n".join(lines) + "\n")
    (folder / "command.log").write_text(log or (CASES / "datasheet_window_command.log").read_text())
    return folder / "window.csv"


def passing(passes):
    return [code for code, passed in passes.items() if passed]


def test_window_file_gives_each_column_and_source_its_window():
    rows = datasheet.read_window(CASES / "datasheet_window_small.csv")
    assert len(rows) == 128
    assert passing(datasheet.window_passes(rows, "plain", "transistor")) == [1, 2, 3, 4, 5, 6]
    assert passing(datasheet.window_passes(rows, "plain", "model")) == [0, 1, 2, 3, 4, 5]
    assert passing(datasheet.window_passes(rows, "stressed", "transistor")) == [4, 5, 6, 7]
    assert passing(datasheet.window_passes(rows, "stressed", "model")) == [3, 4, 5, 6, 7]


def test_one_failing_read_fails_its_code_and_leaves_a_gap(tmp_path):
    lines = window_lines()
    index = lines.index("plain,transistor,3,inverse,1,100.00,1")
    lines[index] = "plain,transistor,3,inverse,1,-5.00,0"
    rows = datasheet.read_window(write_window(tmp_path, lines))
    passes = datasheet.window_passes(rows, "plain", "transistor")
    assert passing(passes) == [1, 2, 4, 5, 6]
    assert datasheet.window_span(passes) == (1, 6, False, True)
    assert datasheet.window_text(passes) == "codes 1, 2, 4, 5 and 6"


def test_window_spans_and_texts():
    every = {code: True for code in datasheet.CODES}
    never = {code: False for code in datasheet.CODES}
    assert datasheet.window_span(every) == (0, 7, False, False)
    assert datasheet.window_text(every) == "0 to 7"
    assert datasheet.window_span(never) == (8, -1, True, False)
    assert datasheet.window_text(never) == "none"
    assert datasheet.window_text({**never, 7: True}) == "7"


def test_a_column_without_rows_gives_no_window(tmp_path):
    lines = [line for line in window_lines() if not line.startswith("stressed,model")]
    rows = datasheet.read_window(write_window(tmp_path, lines))
    assert datasheet.window_passes(rows, "stressed", "model") == {}


def test_either_pattern_is_the_models_only(tmp_path):
    lines = window_lines()
    lines[1] = lines[1].replace("checkerboard", "either")
    with pytest.raises(datasheet.DatasheetError, match="line 2.*pattern either in a transistor row"):
        datasheet.read_window(write_window(tmp_path, lines))


def test_the_model_gives_either_only(tmp_path):
    lines = window_lines()
    index = lines.index("plain,model,0,either,0,-1500.00,1")
    lines[index] = "plain,model,0,checkerboard,0,-1500.00,1"
    with pytest.raises(datasheet.DatasheetError, match=f"line {index + 1}.*pattern checkerboard in a model row"):
        datasheet.read_window(write_window(tmp_path, lines))


def test_garbled_window_line_fails_with_its_line_number():
    with pytest.raises(datasheet.DatasheetError, match="line 4.*pass maybe"):
        datasheet.read_window(CASES / "datasheet_window_garbled.csv")


def test_window_without_a_pattern_at_a_code_fails(tmp_path):
    lines = [line for line in window_lines() if not line.startswith("plain,transistor,5,inverse")]
    rows = datasheet.read_window(write_window(tmp_path, lines))
    with pytest.raises(datasheet.DatasheetError, match="no read of code 5 inverse"):
        datasheet.window_passes(rows, "plain", "transistor")


def test_window_without_a_stored_bit_at_a_code_fails(tmp_path):
    lines = [line for line in window_lines() if not line.startswith("stressed,model,2,either,1")]
    rows = datasheet.read_window(write_window(tmp_path, lines))
    with pytest.raises(datasheet.DatasheetError, match="model rows of the stressed column have no read of code 2 bit 1"):
        datasheet.window_passes(rows, "stressed", "model")


def test_a_repeated_model_row_fails(tmp_path):
    lines = window_lines()
    repeated = next(line for line in lines if line.startswith("plain,model,4,"))
    rows = datasheet.read_window(write_window(tmp_path, lines + [repeated]))
    with pytest.raises(datasheet.DatasheetError, match="2 model rows of the plain column at code 4"):
        datasheet.window_passes(rows, "plain", "model")


def test_window_with_another_header_fails(tmp_path):
    lines = window_lines()
    old = ["column,source,code,pattern,margin_mv,pass"] + [",".join(line.split(",")[:4] + line.split(",")[5:])
                                                           for line in lines[1:]]
    with pytest.raises(datasheet.DatasheetError, match="header"):
        datasheet.read_window(write_window(tmp_path, old))


def test_printed_windows_are_read_in_column_order():
    summary = datasheet.read_window_summary(CASES / "datasheet_window_command.log")
    assert summary == {"plain": ((1, 6, False, False), (0, 5, False, False), 1),
                       "stressed": ((4, 7, False, False), (3, 7, False, False), 1)}


def test_a_missing_printed_window_fails(tmp_path):
    text = (CASES / "datasheet_window_command.log").read_text()
    (tmp_path / "command.log").write_text(text.split("stressed:")[0])
    with pytest.raises(datasheet.DatasheetError, match="no window and error_steps of the stressed column"):
        datasheet.read_window_summary(tmp_path / "command.log")


def test_window_run_is_read_when_file_and_print_agree(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "RUNS", tmp_path)
    write_window(tmp_path / "win" / "spec" / "window" / "tt_vdd_1.8", window_lines())
    passes, summary, folder = datasheet.window_results("win")
    assert folder.name == "tt_vdd_1.8"
    assert passing(passes["stressed"]["transistor"]) == [4, 5, 6, 7]
    assert summary["plain"][2] == 1


def test_window_run_fails_when_file_and_print_disagree(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "RUNS", tmp_path)
    log = (CASES / "datasheet_window_command.log").read_text().replace("transistor window lo 4", "transistor window lo 5")
    write_window(tmp_path / "win" / "spec" / "window" / "tt", window_lines(), log)
    with pytest.raises(datasheet.DatasheetError, match="transistor window of the stressed column"):
        datasheet.window_results("win")


def test_window_run_without_its_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "RUNS", tmp_path)
    (tmp_path / "win" / "spec" / "window" / "tt").mkdir(parents=True)
    with pytest.raises(datasheet.DatasheetError, match="window.csv: no such file"):
        datasheet.window_results("win")


def test_shmoo_draws_both_columns(tmp_path):
    rows = datasheet.read_window(CASES / "datasheet_window_small.csv")
    grids, models = {}, {}
    for column in datasheet.WINDOW_COLUMNS:
        transistor = datasheet.window_passes(rows, column, "transistor")
        model = datasheet.window_passes(rows, column, "model")
        grids[column] = {(vdd, code): passed for vdd in datasheet.SUPPLIES for code, passed in transistor.items()}
        models[column] = {(vdd, code): passed for vdd in datasheet.SUPPLIES for code, passed in model.items()}
    datasheet.datasheet_plots.shmoo(grids, models, datasheet.SUPPLIES, datasheet.CODES, tmp_path / "shmoo.png")
    picture = (tmp_path / "shmoo.png").read_bytes()
    assert picture.startswith(b"\x89PNG") and len(picture) < 100_000


# Reference bench

def test_reference_run_needs_every_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "RUNS", tmp_path)
    for corner in ("tt", "ss", "ff", "sf"):
        folder = tmp_path / "ref" / "spec" / "reference" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("settle_code_ns = 1070.3\nsettle_sleep_ns = 1103.5\n")
        (folder / "cells.spice").write_text("* The cells of bench reference\n* hinread_senseamp\n")
    monkeypatch.setattr(datasheet, "REFERENCE_RUN", "ref")
    with pytest.raises(datasheet.DatasheetError, match="one reference result at fs, found 0"):
        datasheet.reference_figures()
    fs = tmp_path / "ref" / "spec" / "reference" / "fs"
    fs.mkdir()
    (fs / "command.log").write_text("settle_code_ns = 1061.8\n")
    (fs / "cells.spice").write_text("* The cells of bench reference\n* hinread_senseamp\n")
    with pytest.raises(datasheet.DatasheetError, match=r"run ref \(fs\) printed no settle_sleep_ns"):
        datasheet.reference_figures()
    (fs / "command.log").write_text("settle_code_ns = 1061.8\nsettle_sleep_ns = 1088.7\n")
    found, seen = datasheet.reference_figures()
    assert found["fs"] == (1061.8, 1088.7) and seen == "schematic"


def test_limits_name_their_unit_once():
    assert datasheet.limit_text({"max": 1, "unit": "codes", "corners": ["tt"]}) == "at most 1 code at tt"
    assert datasheet.limit_text({"max": 2000.0, "unit": "ns"}) == "at most 2000 ns"
    assert datasheet.limit_text({"max": 0, "unit": "bits"}) == "0 bits"


# Screen ports

def test_screen_ports_and_settle_cycles_are_read():
    parameters, ports = datasheet.read_screen(ROOT / "rtl" / "hinread_screen.sv")
    assert parameters == {"SETTLE_CYCLES": 100}
    assert ("input", 16, "m_q") in ports
    assert ("output", 3, "lo") in ports
    assert [name for _, _, name in ports][:3] == ["clk", "rst_n", "start"]


def test_a_new_screen_port_fails(tmp_path):
    text = (ROOT / "rtl" / "hinread_screen.sv").read_text()
    (tmp_path / "screen.sv").write_text(text.replace("    output logic        gap\n",
                                                     "    output logic        gap,\n    output logic        spare\n"))
    with pytest.raises(datasheet.DatasheetError, match="spare"):
        datasheet.read_screen(tmp_path / "screen.sv")


# Power decks

def test_power_deck_at_20_mhz_is_the_power_bench():
    variant = datasheet.power_deck(20).splitlines()
    bench = gen_benches.power_deck().splitlines()
    assert variant[0] == "hinread power at 20 MHz, alternating read and write"
    assert variant[2:] == bench[1:]


def test_power_deck_at_5_mhz_stretches_the_schedule():
    deck = datasheet.power_deck(5)
    schedule, fill = gen_benches.power_schedule()
    stop = schedule.first_edge + fill * schedule.fast_period + (len(schedule.cycles) - fill) * 200e-9
    assert deck.startswith("hinread power at 5 MHz")
    assert f".tran 1n {stop:.4e}" in deck

import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import gen_benches  # noqa: E402
import measure  # noqa: E402

VDD = 1.8
STEP = 50e-12


def ramp(time, start, stop, low, high):
    return numpy.clip(low + (high - low) * (time - start) / (stop - start), min(low, high), max(low, high))


def pulse(time, start, stop):
    return ramp(time, start - 25e-12, start + 25e-12, 0, VDD) - ramp(time, stop - 25e-12, stop + 25e-12, 0, VDD)


VDDA = 1.1


def cells(time, level=VDDA, wrong=(), flip_at=None):
    """Q of every cell at the checkerboard on a supply of level; cells in wrong, as (row, bit), start
    on the other value, or move to it at flip_at."""
    nodes = {}
    for row in range(16):
        for bit in range(16):
            stored = (gen_benches.stored(row) >> bit) & 1
            start = 1 - stored if (row, bit) in wrong and flip_at is None else stored
            wave = numpy.full_like(time, start * level)
            if (row, bit) in wrong and flip_at is not None:
                wave = numpy.where(time >= flip_at, (1 - stored) * level, wave)
            nodes[f"v({gen_benches.column_net(bit, f'xcell{row}.q')})"] = wave
    return nodes


def synthetic(wrong_wake_reads=0, held_wordline=False, early_wde=False, moved_q=False, settling_q=False,
              wrong_cells=(), flip_at=None):
    """Waveforms of a retention run that behaves as the arguments say."""
    schedule, marks = gen_benches.retention_schedule()
    time = numpy.arange(0, schedule.stop + 1e-12, STEP)
    flat = numpy.zeros_like(time)
    clock, enable = flat.copy(), flat.copy()
    wordlines = {f"v(xmacro.{kind}wl{row})": flat.copy() for kind in "rw" for row in range(16)}
    outputs = {bit: flat.copy() for bit in range(16)}
    ret = flat.copy()
    for when, *_, level in [entry for entry in schedule.settings]:
        ret = numpy.where(time >= when, level * VDD, ret)
    wake_reads = 0
    if settling_q:
        # the output latches leave the operating point during the first cycle
        outputs[3] = ramp(time, 12e-9, 14e-9, VDD, 0)
    for index, cycle in enumerate(schedule.cycles):
        if cycle.kind == "wait":
            continue
        edge = schedule.clock_rise(index)
        clock += pulse(time, edge, edge + 10e-9)
        if cycle.kind in ("read", "wake_read"):
            data = cycle.data
            if cycle.kind == "wake_read":
                wake_reads += 1
                if wake_reads <= wrong_wake_reads:
                    data ^= 1
            for bit in range(16):
                level = ((data >> bit) & 1) * VDD
                outputs[bit] = numpy.where(time >= edge + 3e-9, level, outputs[bit])
        if cycle.kind == "write":
            wordlines[f"v(xmacro.wwl{cycle.address})"] += pulse(time, edge + 1.5e-9, edge + 4.5e-9)
            enable += pulse(time, edge + 0.9e-9, edge + (4.0e-9 if early_wde and index == marks["entry_write"] else 5.5e-9))
        if cycle.kind.startswith("held") and index == marks["after_write"] - 2:
            if held_wordline:
                wordlines["v(xmacro.rwl3)"] += pulse(time, edge + 2e-9, edge + 4e-9)
            if moved_q:
                outputs[7] = numpy.where(time >= edge + 2e-9, VDD - outputs[7][numpy.searchsorted(time, edge)], outputs[7])
    signals = {"time": time, "v(vdd)": flat + VDD, "v(clk)": clock, "v(ret)": ret, "v(xmacro.wde)": enable,
               "v(xmacro.vdda)": flat + VDDA}
    signals.update(cells(time, wrong=wrong_cells, flip_at=flip_at))
    signals.update(wordlines)
    signals.update({f"v(q{bit})": outputs[bit] for bit in range(16)})
    return signals, schedule, marks


def report(**kwargs):
    lines = measure.retention_report(measure.retention_figures(*synthetic(**kwargs)))
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def test_a_clean_run_has_no_errors_and_wakes_at_the_first_read():
    figures = report()
    schedule, marks = gen_benches.retention_schedule()
    first = next(index for index, cycle in enumerate(schedule.cycles) if cycle.kind == "wake_read")
    woke = schedule.settings[1][0]
    assert figures["errors"] == 0
    assert figures["start_errors"] == 0
    assert figures["wake_ns"] == pytest.approx((schedule.clock_rise(first) - woke) * 1e9, abs=0.5)
    assert figures["entry_wde_after_wwl_ns"] == pytest.approx(1.0, abs=0.05)
    assert figures["vdda_start_v"] == pytest.approx(1.1)


def test_wrong_wake_reads_move_the_wake_and_are_not_errors():
    early, late = report(wrong_wake_reads=1), report(wrong_wake_reads=3)
    assert early["errors"] == late["errors"] == 0
    assert late["wake_ns"] - early["wake_ns"] == pytest.approx(2 * gen_benches.WAKE_READ_EVERY * 20, abs=0.5)


def test_no_right_read_puts_the_wake_past_the_wait():
    schedule, _ = gen_benches.retention_schedule()
    count = sum(cycle.kind == "wake_read" for cycle in schedule.cycles)
    # only the read after the whole wait is right, which is later than the 2 us allowed
    assert report(wrong_wake_reads=count)["wake_ns"] == pytest.approx(2010, abs=0.5)
    figures = measure.retention_figures(*synthetic())
    figures["wake"] = [(when, False) for when, _ in figures["wake"]]
    wake = float(measure.retention_report(figures)[1].split(" = ")[1])
    assert wake > 2000


def test_a_wordline_or_a_moving_q_in_retention_is_an_error():
    assert report(held_wordline=True)["errors"] >= 1
    assert report(moved_q=True)["errors"] >= 1


def test_q_settling_in_the_first_cycle_is_not_an_error():
    assert report(settling_q=True)["errors"] == 0


def test_wde_falling_before_wwl_is_negative():
    assert report(early_wde=True)["entry_wde_after_wwl_ns"] == pytest.approx(-0.5, abs=0.05)


def test_cells_off_the_checkerboard_at_the_start_are_errors():
    # a stored one read as zero and a stored zero read as one
    figures = report(wrong_cells=((0, 0), (0, 1)))
    assert figures["start_errors"] == 2
    assert figures["errors"] == 2


def test_a_cell_that_flips_before_the_first_edge_is_an_error():
    assert report(wrong_cells=((7, 3),), flip_at=5e-9)["start_errors"] == 1


def test_a_cell_that_flips_after_the_start_is_not_a_start_error():
    assert report(wrong_cells=((7, 3),), flip_at=20e-9)["start_errors"] == 0


def test_a_cell_at_its_trip_point_is_an_error():
    time = numpy.array([0.0, 1e-6])
    signals = {"time": time, "v(xmacro.vdda)": time * 0 + VDDA, **cells(time)}
    node = f"v({gen_benches.column_net(4, 'xcell2.q')})"
    signals[node] = time * 0 + VDDA / 2
    assert measure.start_errors(signals, 11e-9) == 1
    # within a tenth of VDDA of the stored level is right
    signals[node] = time * 0 + 0.92 * VDDA
    assert measure.start_errors(signals, 11e-9) == 0


def test_the_start_check_follows_vdda():
    time = numpy.array([0.0, 1e-6])
    signals = {"time": time, "v(xmacro.vdda)": time * 0 + 1.8, **cells(time, level=VDDA)}
    # ones at 1.1 V are wrong on an array supply of 1.8 V
    assert measure.start_errors(signals, 11e-9) == 128


def test_a_start_check_without_a_cell_or_vdda_fails():
    time = numpy.array([0.0, 1e-6])
    signals = {"time": time, "v(xmacro.vdda)": time * 0 + VDDA, **cells(time)}
    del signals[f"v({gen_benches.column_net(9, 'xcell14.q')})"]
    with pytest.raises(measure.MeasureError, match="xcell14"):
        measure.start_errors(signals, 11e-9)
    with pytest.raises(measure.MeasureError, match="too low"):
        measure.start_errors({**signals, "v(xmacro.vdda)": time * 0}, 11e-9)
    with pytest.raises(measure.MeasureError, match="vdda"):
        measure.start_errors({"time": time}, 11e-9)


def test_a_missing_vector_fails():
    signals, schedule, marks = synthetic()
    del signals["v(ret)"]
    with pytest.raises(measure.MeasureError, match="ret"):
        measure.retention_figures(signals, schedule, marks)


def test_a_run_with_no_wake_reads_fails():
    with pytest.raises(measure.MeasureError, match="no read after the wake"):
        measure.retention_report({"errors": 0, "start_errors": 0, "wake": [], "entry_wde_after_wwl_ns": 1.0,
                                  "vdda_start_v": 1.0})


def test_retention_deck_matches_its_generator():
    assert (ROOT / "bench" / "retention.sp").read_text() == gen_benches.retention_deck()
    assert (ROOT / "bench" / "leakage.sp").read_text() == gen_benches.leakage_deck()


def test_held_window_spans_whole_periods_and_returns_every_pin():
    schedule = gen_benches.leakage_schedule()
    start, stop = gen_benches.held_window(schedule, gen_benches.LEAKAGE_SKIP)
    period = len(gen_benches.HELD)
    first = gen_benches.LEAKAGE_SKIP
    assert start == pytest.approx(schedule.clock_rise(first) + 1e-9)
    assert (stop - start) == pytest.approx(3 * period * 20e-9)
    levels = gen_benches.pin_levels(schedule)
    assert levels[first] == levels[first + 3 * period]
    assert len({tuple(sorted(level.items())) for level in levels[first:first + period]}) == period


def test_held_window_needs_a_whole_period():
    schedule = gen_benches.Schedule("short", 20e-9, tuple(gen_benches.held_cycles(3)), 11e-9)
    with pytest.raises(ValueError, match="no whole period"):
        gen_benches.held_window(schedule, 0)

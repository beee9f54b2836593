import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import gen_benches  # noqa: E402
import measure  # noqa: E402

from gen_benches import Cycle, Schedule  # noqa: E402

VDD = 1.8
STEP = 5e-12


def ramp(time, start, stop, low, high):
    return numpy.clip(low + (high - low) * (time - start) / (stop - start), min(low, high), max(low, high))


def synthetic(cycles, slow_last=False, stuck_bit=None, equalised_difference=0.0, stepped=()):
    """Waveforms of a macro that behaves exactly as the figures below say.

    The supply rises by 180 mV from 1.2 to 3.0 ns after the clock edge of each cycle in stepped, so
    the ideal tap at LAT is 164 mV above VREF there."""
    schedule = Schedule("test", 20e-9, tuple(cycles), 10e-9)
    steps = []
    for index in stepped:
        steps += [(schedule.clock_rise(index) + 1.2e-9, 1), (schedule.clock_rise(index) + 3.0e-9, 0)]
    schedule = Schedule("test", 20e-9, tuple(cycles), 10e-9, supply_steps=tuple(steps))
    time = numpy.arange(0, schedule.stop + 1e-12, STEP)
    flat = numpy.zeros_like(time)
    supply = flat + VDD
    for index in stepped:
        edge = schedule.clock_rise(index)
        supply += ramp(time, edge + 1.2e-9, edge + 1.3e-9, 0, 0.18) - ramp(time, edge + 3.0e-9, edge + 3.1e-9, 0, 0.18)
    signals = {"time": time, "v(vdd)": supply, "v(xmacro.vref)": flat + 1.656}
    clock, latch, enable, equaliser = flat.copy(), flat.copy(), flat.copy(), flat + VDD
    residual = flat.copy()
    wordlines = {f"v(xmacro.{kind}wl{row})": flat.copy() for kind in "rw" for row in range(16)}
    outputs = {bit: flat.copy() for bit in range(16)}
    bitlines = {bit: flat + VDD for bit in range(16)}
    cells = {(bit, row): flat.copy() for bit in gen_benches.WATCHED_COLUMNS for row in range(16)}
    last = None
    for index, cycle in enumerate(cycles):
        if cycle.kind == "wait":
            continue  # no clock during a planned wait, as in the settle bench
        edge = schedule.clock_rise(index)
        clock += ramp(time, edge - 50e-12, edge + 50e-12, 0, VDD) - ramp(time, edge + 10e-9, edge + 10.1e-9, 0, VDD)
        if cycle.kind == "write":
            line = f"v(xmacro.wwl{cycle.address})"
            wordlines[line] += ramp(time, edge + 0.95e-9, edge + 1.05e-9, 0, VDD) - ramp(time, edge + 3e-9, edge + 3.1e-9, 0, VDD)
            enable += ramp(time, edge + 0.5e-9, edge + 0.6e-9, 0, VDD) - ramp(time, edge + 3.35e-9, edge + 3.45e-9, 0, VDD)
            for bit in gen_benches.WATCHED_COLUMNS:
                new = (cycle.data >> bit) & 1
                old = cells[(bit, cycle.address)][int((edge + 0.5e-9) / STEP)] > VDD / 2
                if new != old:
                    # storage node starts moving at the wordline's 50 % point and takes 0.5 ns rail to rail
                    cells[(bit, cycle.address)] = numpy.where(
                        time < edge + 1e-9, cells[(bit, cycle.address)],
                        ramp(time, edge + 1e-9, edge + 1.5e-9, VDD * old, VDD * new))
        if cycle.kind == "read":
            latch += ramp(time, edge + 2.45e-9, edge + 2.55e-9, 0, VDD) - ramp(time, edge + 5e-9, edge + 5.1e-9, 0, VDD)
            equaliser -= ramp(time, edge + 1.9e-9, edge + 2.0e-9, 0, VDD) - ramp(time, edge + 5.2e-9, edge + 5.3e-9, 0, VDD)
            # left by the equaliser while it is on, gone once the pair integrates
            residual = numpy.where((time > edge + 0.5e-9) & (time < edge + 1.95e-9), equalised_difference, residual)
            wordlines[f"v(xmacro.rwl{cycle.address})"] += ramp(time, edge + 0.95e-9, edge + 1.05e-9, 0, VDD) - ramp(time, edge + 4e-9, edge + 4.1e-9, 0, VDD)
            begin, end = (edge + 3.5e-9, edge + 4e-9) if slow_last and index == len(cycles) - 1 else (edge + 3e-9, edge + 3.5e-9)
            for bit in range(16):
                new = (cycle.data >> bit) & 1
                if bit == stuck_bit and last is not None:
                    new = (last >> bit) & 1
                old = outputs[bit][int((edge - 1e-9) / STEP)] > VDD / 2
                outputs[bit] = numpy.where(time < begin, outputs[bit], ramp(time, begin, end, VDD * old, VDD * new))
                low = 1.40 if bit != 3 else 1.45
                bitlines[bit] = numpy.where((time > edge + 1e-9) & (time < edge + 4e-9) & (not new), low, bitlines[bit])
            last = cycle.data
    signals["v(clk)"], signals["v(xmacro.lat)"], signals["v(xmacro.wde)"] = clock, latch, enable
    signals["v(xmacro.eq)"] = equaliser
    signals |= wordlines
    signals |= {f"v(q{bit})": outputs[bit] for bit in range(16)}
    signals |= {f"v(xmacro.xcol{bit}.rbl)": bitlines[bit] for bit in range(16)}
    signals |= {f"v({gen_benches.column_net(bit, f'xcell{row}.q')})": cells[(bit, row)] for bit, row in cells}
    nets = gen_benches.SENSE_NETS
    for bit in gen_benches.PROBED_COLUMNS:
        prefix = f"v(xmacro.xcol{bit}.xsa_"
        signals[prefix + nets["out1"] + ")"] = flat + 1.2
        signals[prefix + nets["out2"] + ")"] = flat + 1.2 + residual
        signals[prefix + nets["source"] + ")"] = flat + 0.6
        signals[prefix + nets["tail"] + ")"] = flat + 0.3
    return schedule, signals


CYCLES = [Cycle("write", 0, 0x5555), Cycle("read", 0, 0x5555), Cycle("read", 1, 0xAAAA)]


def test_known_figures():
    schedule, signals = synthetic(CYCLES, slow_last=True)
    figures = measure.macro_figures(signals, schedule)
    assert figures["errors"] == 0
    # clock 50 % at the edge; Q reaches 90 % or 10 % at 3.45 ns, and 3.95 ns in the slow read
    assert max(figures["access_ns"]) == pytest.approx(3.95, abs=2e-3)
    assert min(figures["access_ns"]) == pytest.approx(3.45, abs=2e-3)
    # watched cell of column 0 flips to 1: 90 % at 0.45 ns after the wordline's 50 % point
    assert figures["write_ns"] == pytest.approx([0.45], abs=2e-3)
    assert min(figures["wde_after_wwl_ns"]) == pytest.approx(0.35, abs=2e-3)
    assert min(figures["margin1_mv"]) == pytest.approx(144.0, abs=0.01)
    assert min(figures["margin0_mv"]) == pytest.approx(206.0, abs=0.01)
    assert min(figures["vds_m1_mv"]) == pytest.approx(600.0, abs=0.01)
    assert min(figures["vds_source_mv"]) == pytest.approx(300.0, abs=0.01)


def test_planned_wait_without_clock_is_passed_over():
    plain = measure.macro_figures(*reversed(synthetic(CYCLES)))
    waited = measure.macro_figures(*reversed(synthetic(CYCLES[:2] + [Cycle("wait")] * 3 + CYCLES[2:])))
    assert waited["errors"] == plain["errors"] == 0
    assert waited["access_ns"] == pytest.approx(plain["access_ns"], abs=2e-3)
    assert len(waited["vref_error_mv"]) == 2


def test_missing_clock_edge_outside_a_wait_fails():
    schedule, signals = synthetic(CYCLES)
    signals["v(clk)"] = signals["v(clk)"] * 0
    with pytest.raises(measure.MeasureError, match="no clock edge"):
        measure.macro_figures(signals, schedule)


def test_worst_access_in_either_order():
    forward = measure.macro_figures(*reversed(synthetic(CYCLES, slow_last=True)))
    swapped = [CYCLES[0], Cycle("read", 1, 0xAAAA), Cycle("read", 0, 0x5555)]
    backward = measure.macro_figures(*reversed(synthetic(swapped, slow_last=False)))
    slow_first = synthetic(swapped, slow_last=True)
    assert max(forward["access_ns"]) == pytest.approx(3.95, abs=2e-3)
    assert max(backward["access_ns"]) == pytest.approx(3.45, abs=2e-3)
    assert max(measure.macro_figures(slow_first[1], slow_first[0])["access_ns"]) == pytest.approx(3.95, abs=2e-3)


def test_stuck_bit_counts_as_error_and_slow_access():
    schedule, signals = synthetic(CYCLES, stuck_bit=4)
    figures = measure.macro_figures(signals, schedule)
    assert figures["errors"] == 1
    assert max(figures["access_ns"]) == pytest.approx(20.0, abs=0.01)


def test_bitline_on_the_wrong_side_gives_a_negative_margin():
    schedule, signals = synthetic(CYCLES)
    signals["v(xmacro.vref)"] = signals["v(xmacro.vref)"] * 0 + 1.9
    figures = measure.macro_figures(signals, schedule)
    assert min(figures["margin1_mv"]) == pytest.approx(-100.0, abs=0.01)


def test_report_prints_both_margins_and_the_worst():
    schedule, signals = synthetic(CYCLES, slow_last=True)
    lines = measure.report(measure.macro_figures(signals, schedule))
    assert "errors = 0" in lines
    assert [line for line in lines if line.startswith("margin_mv")] == ["margin_mv = 144.0000", "margin_mv = 206.0000"]
    assert any(line.startswith("access_ns = 3.95") for line in lines)


def test_missing_vector_fails():
    schedule, signals = synthetic(CYCLES)
    del signals["v(xmacro.lat)"]
    with pytest.raises(measure.MeasureError, match="xmacro.lat"):
        measure.macro_figures(signals, schedule)


def test_latch_that_never_fires_fails():
    schedule, signals = synthetic(CYCLES)
    signals["v(xmacro.lat)"] = signals["v(xmacro.lat)"] * 0
    with pytest.raises(measure.MeasureError, match="LAT never rose"):
        measure.macro_figures(signals, schedule)


def write_raw(path, signals):
    names = list(signals)
    points = len(signals[names[0]])
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    table = numpy.stack([signals[name] for name in names], axis=1).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


def test_raw_file_round_trip(tmp_path):
    signals = {"time": numpy.array([0.0, 1.0, 2.0]), "v(a)": numpy.array([0.0, 0.9, 1.8])}
    write_raw(tmp_path / "a.raw", signals)
    back = measure.read_raw(tmp_path / "a.raw")
    assert list(back) == ["time", "v(a)"]
    assert back["v(a)"].tolist() == [0.0, 0.9, 1.8]


def test_truncated_or_missing_raw_fails(tmp_path):
    signals = {"time": numpy.array([0.0, 1.0, 2.0]), "v(a)": numpy.array([0.0, 0.9, 1.8])}
    write_raw(tmp_path / "a.raw", signals)
    blob = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "b.raw").write_bytes(blob[:-8])
    with pytest.raises(measure.MeasureError, match="values, expected"):
        measure.read_raw(tmp_path / "b.raw")
    (tmp_path / "c.raw").write_text("Title: nothing here\n")
    with pytest.raises(measure.MeasureError, match="not an ngspice binary raw"):
        measure.read_raw(tmp_path / "c.raw")
    with pytest.raises(measure.MeasureError, match="no such waveform"):
        measure.read_raw(tmp_path / "none.raw")


def test_crossing_direction_and_window():
    time = numpy.linspace(0, 10, 101)
    values = numpy.where(time < 5, time, 10 - time)
    assert measure.crossing(time, values, 2.5, 0, 10, True) == pytest.approx(2.5)
    assert measure.crossing(time, values, 2.5, 0, 10, False) == pytest.approx(7.5)
    assert measure.crossing(time, values, 2.5, 3, 6, True) is None


def test_equaliser_residual_is_taken_while_eq_is_on():
    schedule, signals = synthetic(CYCLES, equalised_difference=0.05)
    figures = measure.macro_figures(signals, schedule)
    # RWL passes 50 % at 1.0 ns after the edge, inside the 50 mV window
    assert max(figures["eq_diff_mv"]) == pytest.approx(50.0, abs=0.01)
    assert measure.macro_figures(*reversed(synthetic(CYCLES)))["eq_diff_mv"] == [0.0, 0.0, 0.0, 0.0]


def test_equaliser_that_never_falls_fails():
    schedule, signals = synthetic(CYCLES)
    signals["v(xmacro.eq)"] = signals["v(xmacro.eq)"] * 0 + VDD
    with pytest.raises(measure.MeasureError, match="EQ did not fall"):
        measure.macro_figures(signals, schedule)


def test_vref_droop_is_the_largest_fall_below_the_tap():
    schedule, signals = synthetic(CYCLES)
    # tap of code 3 at 1.8 V is 1.64 V; 20 mV below it in the second read only
    lowered = numpy.where(signals["time"] > schedule.clock_rise(2), 1.62, 1.656)
    signals["v(xmacro.vref)"] = lowered
    lines = measure.report(measure.macro_figures(signals, schedule))
    assert "vref_droop_mv = 20.0000" in lines
    assert "vref_error_mv = -20.0000" in lines


STEPPED = CYCLES + [Cycle("idle"), Cycle("read", 0, 0x5555)]


def test_stepped_read_stays_out_of_the_locked_figures():
    plain = measure.macro_figures(*reversed(synthetic(STEPPED)))
    schedule, signals = synthetic(STEPPED, stepped=[4])
    # VREF far below the tap in the stepped read alone
    window = (signals["time"] > schedule.clock_rise(4)) & (signals["time"] < schedule.clock_rise(4) + 10e-9)
    signals["v(xmacro.vref)"] = numpy.where(window, 1.5, signals["v(xmacro.vref)"])
    figures = measure.macro_figures(signals, schedule)
    assert figures["reads"] == 2 and figures["step"]["reads"] == 1
    assert figures["vref_error_mv"] == pytest.approx(plain["vref_error_mv"][:2], abs=0.01)
    lines = measure.report(figures)
    assert "vref_droop_mv = -16.0000" in lines
    assert [line for line in lines if line.startswith("margin_mv")] == ["margin_mv = 144.0000", "margin_mv = 206.0000"]
    # stored 1 at 300 mV above the lowered VREF, stored 0 on bit 3 (RBL at 1.45 V) 50 mV below it
    assert [line for line in lines if line.startswith("step_margin_mv")] == ["step_margin_mv = 300.0000",
                                                                            "step_margin_mv = 50.0000"]


def test_step_inside_the_window_would_read_as_droop():
    schedule, signals = synthetic(STEPPED, stepped=[4])
    figures = measure.macro_figures(signals, schedule)
    # tap at LAT: 1.98 V * 41/45 = 1.804 V against VREF at 1.656 V
    assert figures["step"]["vref_error_mv"] == pytest.approx([-148.0], abs=0.01)
    assert "vref_droop_mv = -16.0000" in measure.report(figures)


def test_wrong_stepped_read_counts_in_step_errors_only():
    cycles = [Cycle("write", 0, 0x5555), Cycle("read", 0, 0x5555), Cycle("idle"), Cycle("read", 1, 0xAAAA)]
    schedule, signals = synthetic(cycles, stuck_bit=4, stepped=[3])
    figures = measure.macro_figures(signals, schedule)
    assert figures["errors"] == 0
    assert figures["step"]["errors"] == 1
    lines = measure.report(figures)
    assert "errors = 0" in lines and "step_errors = 1" in lines


def test_wrong_unstepped_read_stays_out_of_step_errors():
    cycles = [Cycle("write", 0, 0x5555), Cycle("read", 0, 0x5555), Cycle("read", 1, 0xAAAA), Cycle("idle"),
              Cycle("read", 1, 0xAAAA)]
    figures = measure.macro_figures(*reversed(synthetic(cycles, stuck_bit=4, stepped=[4])))
    assert figures["errors"] == 1
    assert figures["step"]["errors"] == 0


def test_least_step_margin_in_either_order():
    found = []
    for first, second in ((Cycle("read", 0, 0x5555), Cycle("read", 1, 0xAAAA)),
                          (Cycle("read", 1, 0xAAAA), Cycle("read", 0, 0x5555))):
        cycles = [Cycle("write", 0, 0x5555), Cycle("read", 1, 0xAAAA), Cycle("idle"), first, second]
        schedule, signals = synthetic(cycles, stepped=[3, 4])
        lowered = 3 if first.data == 0x5555 else 4
        window = (signals["time"] > schedule.clock_rise(lowered)) & (signals["time"] < schedule.clock_rise(lowered) + 10e-9)
        signals["v(xmacro.vref)"] = numpy.where(window, 1.626, signals["v(xmacro.vref)"])
        lines = measure.report(measure.macro_figures(signals, schedule))
        found.append([line for line in lines if line.startswith("step_margin_mv")])
    # VREF 30 mV low in the read of 0x5555: stored 1 at 174 mV there and 144 mV in the other read,
    # stored 0 at 176 mV there (bit 3) and 256 mV in the other
    assert found[0] == found[1] == ["step_margin_mv = 144.0000", "step_margin_mv = 176.0000"]


def test_step_with_no_read_near_it_fails():
    schedule, signals = synthetic(CYCLES)
    schedule = Schedule("test", 20e-9, schedule.cycles, 10e-9, supply_steps=((schedule.stop + 100e-9, 1),))
    with pytest.raises(measure.MeasureError, match="no read is near a step"):
        measure.macro_figures(signals, schedule)


def test_report_without_steps_prints_no_step_figures():
    lines = measure.report(measure.macro_figures(*reversed(synthetic(CYCLES))))
    assert not [line for line in lines if line.startswith("step_")]

import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import column_measure  # noqa: E402
import gen_column_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8
STEP = 10e-12
TAP = 1.66
DIP = 0.012
LAT_DELAY = 2.5e-9


def ramp(time, start, stop, low, high):
    return numpy.clip(low + (high - low) * (time - start) / (stop - start), min(low, high), max(low, high))


def synthetic(bitlines, stuck_read=None):
    """Waveforms of a column whose RBL sits at bitlines[i] (V) at the i-th read's LAT rise.

    RBL keeps falling after LAT, so a strobe taken on the wrong edge reads another level. VREF dips by
    DIP from 1 ns to 3 ns after the clock edge and is back on its tap by LAT's fall.
    """
    timing, reads = gen_column_bench.schedule()
    time = numpy.arange(0, timing.stop + 1e-12, STEP)
    flat = numpy.zeros_like(time)
    clock, latch, output = flat.copy(), flat.copy(), flat.copy()
    reference, bitline = flat + TAP, flat + VDD
    for index in range(len(timing.cycles)):
        edge = timing.clock_rise(index)
        clock += ramp(time, edge - 50e-12, edge + 50e-12, 0, VDD) - ramp(time, edge + 10e-9, edge + 10.1e-9, 0, VDD)
    for number, (entry, level) in enumerate(zip(reads, bitlines)):
        edge = timing.clock_rise(entry.cycle)
        strobe = edge + LAT_DELAY
        latch += ramp(time, strobe - 50e-12, strobe + 50e-12, 0, VDD) - ramp(time, edge + 6e-9, edge + 6.1e-9, 0, VDD)
        reference -= numpy.where((time > edge + 1e-9) & (time < edge + 3e-9), DIP, 0)
        # RBL falls from VDD at 1 ns to the given level at LAT, and on at the same slope until 6 ns
        slope = (VDD - level) / (LAT_DELAY - 1e-9)
        fall = numpy.clip(VDD - slope * (time - edge - 1e-9), level - slope * 3.5e-9, VDD)
        bitline = numpy.where((time > edge + 1e-9) & (time < edge + 6e-9), fall, bitline)
        data = timing.cycles[entry.cycle].data
        if number == stuck_read:
            continue
        old = output[int((edge - 1e-9) / STEP)]
        output = numpy.where(time < edge + 3e-9, output, ramp(time, edge + 3e-9, edge + 3.3e-9, old, VDD * data))
    signals = {"time": time, "v(vdd)": flat + VDD, "v(clk)": clock, "v(lat)": latch, "v(vref)": reference,
               f"v({column_measure.TAP})": flat + TAP, "v(xcol.rbl)": bitline, "v(q)": output}
    return timing, reads, signals


def levels(margins):
    """RBL at LAT for the given margins (mV) of the schedule's reads."""
    timing, reads = gen_column_bench.schedule()
    vref = TAP - DIP
    return [vref + margin / 1e3 if timing.cycles[entry.cycle].data else vref - margin / 1e3
            for entry, margin in zip(reads, margins)]


def figures(lines):
    table = {}
    for line in lines:
        name, _, value = line.partition(" = ")
        table.setdefault(name, []).append(float(value))
    return table


MARGINS = [110.0, 300.0, 140.0, 95.0]  # one_among_zeros, zero_among_zeros, written_one, written_zero


def test_known_margins_droop_and_no_errors():
    timing, reads, signals = synthetic(levels(MARGINS))
    table = figures(column_measure.report(column_measure.read_figures(signals, timing, reads)))
    assert table["margin_one_among_zeros_mv"] == [pytest.approx(110.0, abs=0.5)]
    assert table["margin_written_zero_mv"] == [pytest.approx(95.0, abs=0.5)]
    assert table["margin1_mv"] == [pytest.approx(110.0, abs=0.5)]
    assert table["margin0_mv"] == [pytest.approx(95.0, abs=0.5)]
    assert sorted(table["margin_mv"]) == [pytest.approx(95.0, abs=0.5), pytest.approx(110.0, abs=0.5)]
    assert table["errors"] == [0]
    assert table["vref_droop_mv"] == [pytest.approx(DIP * 1e3, abs=0.1)]


@pytest.mark.parametrize("order", [(95.0, 150.0), (150.0, 95.0)])
def test_least_margin_of_each_state_in_either_order(order):
    margins = [110.0, order[0], 140.0, order[1]]
    timing, reads, signals = synthetic(levels(margins))
    table = figures(column_measure.report(column_measure.read_figures(signals, timing, reads)))
    assert table["margin0_mv"] == [pytest.approx(95.0, abs=0.5)]
    margins = [140.0, 300.0, 110.0, 250.0]
    timing, reads, signals = synthetic(levels(margins))
    table = figures(column_measure.report(column_measure.read_figures(signals, timing, reads)))
    assert table["margin1_mv"] == [pytest.approx(110.0, abs=0.5)]


def test_bitline_on_the_wrong_side_gives_a_negative_margin():
    timing, reads = gen_column_bench.schedule()
    bitlines = levels(MARGINS)
    # the stored 1 of one_among_zeros sits 40 mV under VREF
    bitlines[0] = TAP - DIP - 0.040
    timing, reads, signals = synthetic(bitlines)
    table = figures(column_measure.report(column_measure.read_figures(signals, timing, reads)))
    assert table["margin1_mv"] == [pytest.approx(-40.0, abs=0.5)]


def test_stuck_output_is_counted():
    timing, reads, signals = synthetic(levels(MARGINS), stuck_read=3)
    table = figures(column_measure.report(column_measure.read_figures(signals, timing, reads)))
    assert table["errors"] == [1]


def test_missing_lat_fails():
    timing, reads, signals = synthetic(levels(MARGINS))
    signals["v(lat)"] = numpy.zeros_like(signals["time"])
    with pytest.raises(MeasureError):
        column_measure.read_figures(signals, timing, reads)


def test_missing_vector_fails():
    timing, reads, signals = synthetic(levels(MARGINS))
    del signals[f"v({column_measure.TAP})"]
    with pytest.raises(MeasureError):
        column_measure.read_figures(signals, timing, reads)


def test_short_waveform_fails():
    timing, reads, signals = synthetic(levels(MARGINS))
    keep = signals["time"] < timing.stop / 2
    with pytest.raises(MeasureError):
        column_measure.read_figures({name: values[keep] for name, values in signals.items()}, timing, reads)


def test_missing_or_garbled_raw_file_fails(tmp_path, capsys):
    assert column_measure.main(["--raw", str(tmp_path / "column.raw")]) == 1
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: column\nNo. Variables: 3\nNo. Points: 10\nBinary:\n" + bytes(16))
    assert column_measure.main(["--raw", str(garbled)]) == 1
    assert "margin_mv" not in capsys.readouterr().out

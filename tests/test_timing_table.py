import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import gen_benches  # noqa: E402
import measure  # noqa: E402
import timing_table  # noqa: E402

VDD = 1.8
STEP = 5e-12
# node, rising, ns after CLK at which it passes 50 %
EDGES = {"xmacro.xctrl.clock": 0.1, "xmacro.xctrl.read": 0.4, "xmacro.tail": 0.6, "xmacro.pre_b": 1.4,
         "xmacro.rdp": 1.3, "xmacro.eq": 1.9, "xmacro.lat": 2.3}


def ramp(time, middle):
    return numpy.clip((time - middle) / 100e-12 + 0.5, 0, 1) * VDD


def synthetic(late_read=None):
    schedule = gen_benches.timing_schedule()
    time = numpy.arange(0, schedule.stop + 1e-12, STEP)
    flat = numpy.zeros_like(time)
    signals = {"time": time, "v(vdd)": flat + VDD, "v(clk)": flat.copy()}
    signals |= {f"v({node})": flat.copy() for node in EDGES}
    signals["v(xmacro.eq)"] += VDD
    signals |= {f"v(xmacro.rwl{row})": flat.copy() for row in range(16)}
    signals |= {f"v(xmacro.{net}0)": flat.copy() for net in ("sp", "sn")}
    signals |= {f"v(q{bit})": flat.copy() for bit in range(16)}
    stored = 0
    for index, cycle in enumerate(schedule.cycles):
        edge = schedule.clock_rise(index)
        signals["v(clk)"] += ramp(time, edge) - ramp(time, edge + 10e-9)
        if cycle.kind != "read":
            continue
        shift = 0.5e-9 if index == late_read else 0.0
        for node, when in EDGES.items():
            pulse = ramp(time, edge + when * 1e-9 + shift) - ramp(time, edge + 8e-9)
            signals[f"v({node})"] += -pulse if node == "xmacro.eq" else pulse
        signals[f"v(xmacro.rwl{cycle.address})"] += ramp(time, edge + 1.5e-9 + shift) - ramp(time, edge + 7e-9)
        latch = "sp0" if cycle.data & 1 else "sn0"
        signals[f"v(xmacro.{latch})"] += ramp(time, edge + 2.6e-9 + shift) - ramp(time, edge + 8e-9)
        for bit in range(16):
            old, new = (stored >> bit) & 1, (cycle.data >> bit) & 1
            # Q moves rail to rail between 2.8 and 3.0 ns, so it is within 10 % at 2.98 ns
            signals[f"v(q{bit})"] = numpy.where(time < edge, signals[f"v(q{bit})"],
                                                 old * VDD + (new - old) * VDD * numpy.clip((time - edge - 2.8e-9 - shift) / 0.2e-9, 0, 1))
        stored = cycle.data
    return signals


def test_edges_of_a_known_read():
    reads = timing_table.read_edges(synthetic(), gen_benches.timing_schedule())
    assert len(reads) == 4
    rows = dict(reads[0][1])
    assert rows["TAIL rise"] == pytest.approx(0.6, abs=2e-3)
    assert rows["EQ fall"] == pytest.approx(1.9, abs=2e-3)
    assert rows["LAT rise"] == pytest.approx(2.3, abs=2e-3)
    assert rows["RWL rise"] == pytest.approx(1.5, abs=2e-3)
    assert rows["slowest changing Q within 10 % of its final level"] == pytest.approx(2.98, abs=2e-3)


def test_latest_takes_the_slow_read_in_either_position():
    schedule = gen_benches.timing_schedule()
    reads = [index for index, cycle in enumerate(schedule.cycles) if cycle.kind == "read"]
    for late in (reads[0], reads[-1]):
        edges = dict(timing_table.latest(timing_table.read_edges(synthetic(late), schedule)))
        assert edges["LAT rise"] == pytest.approx(2.8, abs=2e-3)
        assert edges["CLOCK rise"] == pytest.approx(0.6, abs=2e-3)


def test_missing_edge_fails():
    signals = synthetic()
    signals["v(xmacro.lat)"] = signals["v(xmacro.lat)"] * 0
    with pytest.raises(measure.MeasureError, match="LAT rise not found"):
        timing_table.read_edges(signals, gen_benches.timing_schedule())


def test_bad_argument_fails(capsys):
    assert timing_table.main(["tt"]) == 1
    assert "HEADING=RAW" in capsys.readouterr().err

"""The model's characterisation on waveforms of known shape, and its parameter file."""

import math
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))

import characterise  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8
EDGES = {"tail": 0.6e-9, "pre_b": 1.4e-9, "rwl": 1.5e-9, "eq": 1.85e-9, "lat": 2.3e-9}
READ_SLOPE = 2.5e9
LEAK_SLOPE = 2.0e7
LEAK_KICK = 0.004
DROOP = 0.003


def step(time, when, rising=True):
    level = numpy.clip((time - when) / 50e-12 + 0.5, 0, 1)
    return VDD * (level if rising else 1 - level)


def read_waveforms():
    timing, reads = characterise.read_schedule("checkerboard", 3, write=True)
    time = numpy.arange(0, timing.stop, 5e-12)
    signals = {"time": time, "v(vdd)": numpy.full_like(time, VDD)}
    clock = numpy.zeros_like(time)
    for index in range(len(timing.cycles)):
        rise = timing.clock_rise(index)
        clock = numpy.maximum(clock, step(time, rise) - step(time, rise + timing.period / 2))
    signals["v(clk)"] = clock
    pulses = {name: numpy.zeros_like(time) for name in ("tail", "pre_b", "rwl0", "rwl1", "lat")}
    equalise = numpy.full_like(time, VDD)
    bitline = numpy.full_like(time, VDD)
    reference = numpy.full_like(time, 1.64)
    for entry in reads:
        rise = timing.clock_rise(entry.cycle)
        word = timing.cycles[entry.cycle].address
        for name in ("tail", "pre_b", "lat"):
            pulses[name] = numpy.maximum(pulses[name], step(time, rise + EDGES[name]) - step(time, rise + 10e-9))
        pulses[f"rwl{word}"] = numpy.maximum(pulses[f"rwl{word}"],
                                             step(time, rise + EDGES["rwl"]) - step(time, rise + 10e-9))
        equalise = numpy.minimum(equalise, VDD - step(time, rise + EDGES["eq"]) + step(time, rise + 10e-9))
        opened = rise + EDGES["rwl"]
        window = (time > opened) & (time < rise + 10e-9)
        if entry.even:
            bitline[window] = VDD - LEAK_KICK - LEAK_SLOPE * (time[window] - opened)
        else:
            bitline[window] = numpy.maximum(VDD - READ_SLOPE * (time[window] - opened), 0.2)
        sensing = (time > rise + EDGES["tail"]) & (time < rise + 10e-9)
        reference[sensing] = 1.64 - DROOP
    signals.update({f"v({name})": values for name, values in pulses.items()})
    signals["v(eq)"] = equalise
    signals["v(xcol.rbl)"] = bitline
    signals["v(vref)"] = reference
    signals["v(xladder.string4)"] = numpy.full_like(time, 1.64)
    written = numpy.full_like(time, VDD)
    index = next(i for i, cycle in enumerate(timing.cycles) if cycle.kind == "write")
    written = VDD - step(time, timing.clock_rise(index) + 1.0e-9)
    signals["v(xcol.xcell2_q)"] = written
    return signals, timing, reads


def test_read_figures_recover_known_edges_and_lines():
    signals, timing, reads = read_waveforms()
    figures = characterise.read_figures(signals, timing, reads, 3)
    for name, key in (("t_pre", "pre_b"), ("t_rwl", "rwl"), ("t_eq", "eq"), ("t_lat", "lat")):
        assert figures[name] == pytest.approx(EDGES[key], abs=2e-12)
    assert figures["read_slope"] == pytest.approx(READ_SLOPE, rel=0.01)
    assert figures["leak_slope"] == pytest.approx(LEAK_SLOPE, rel=0.01)
    assert figures["leak_kick"] == pytest.approx(LEAK_KICK, abs=1e-4)
    assert figures["droop"] == pytest.approx(DROOP, abs=1e-6)
    assert characterise.write_time(signals, timing) == pytest.approx(1.0e-9, abs=2e-12)


def test_read_figures_refuse_a_missing_edge():
    signals, timing, reads = read_waveforms()
    signals["v(lat)"] = numpy.zeros_like(signals["time"])
    with pytest.raises(MeasureError, match="LAT"):
        characterise.read_figures(signals, timing, reads, 3)


def ladder_waveforms(tau, stop=characterise.LADDER_STOP, tau_sleep=380e-9, tau_wake=None):
    """VREF as the transistor ladder gives it: code 0, code 7, and up toward VDD in SLEEP."""
    tau_wake = tau if tau_wake is None else tau_wake
    time = numpy.arange(0, stop, 5e-9)
    taps = [VDD * (1 - (k + 1) / 45) for k in range(8)]
    reference = numpy.full_like(time, taps[0])
    after = time >= characterise.LADDER_STEP
    reference[after] = taps[7] + (taps[0] - taps[7]) * numpy.exp(-(time[after] - characterise.LADDER_STEP) / tau)
    asleep = (time >= characterise.LADDER_SLEEP) & (time < characterise.LADDER_WAKE)
    start = taps[7] + (taps[0] - taps[7]) * numpy.exp(-(characterise.LADDER_SLEEP - characterise.LADDER_STEP) / tau)
    reference[asleep] = VDD + (start - VDD) * numpy.exp(-(time[asleep] - characterise.LADDER_SLEEP) / tau_sleep)
    risen = VDD + (start - VDD) * numpy.exp(-(characterise.LADDER_WAKE - characterise.LADDER_SLEEP) / tau_sleep)
    awake = time >= characterise.LADDER_WAKE
    reference[awake] = taps[7] + (risen - taps[7]) * numpy.exp(-(time[awake] - characterise.LADDER_WAKE) / tau_wake)
    signals = {"time": time, "v(vref)": reference}
    signals.update({f"v(xladder.string{k + 1})": numpy.full_like(time, taps[k]) for k in range(8)})
    return signals, taps, risen


def test_ladder_figures_recover_time_constant_and_settling():
    tau = 300e-9
    signals, taps, risen = ladder_waveforms(tau)
    found, time_constant, settle = characterise.ladder_figures(signals, VDD)
    assert found["tap3"] == pytest.approx(taps[3])
    assert time_constant == pytest.approx(tau, rel=0.03)
    band = VDD / 45 / 4
    assert settle["settle_code_ns"] == pytest.approx(tau * math.log((taps[0] - taps[7]) / band) * 1e9, rel=0.03)
    assert settle["settle_sleep_ns"] == pytest.approx(tau * math.log((risen - taps[7]) / band) * 1e9, rel=0.03)


def test_ladder_figures_refuse_a_reference_that_never_settles():
    signals, _, _ = ladder_waveforms(5e-6)
    with pytest.raises(MeasureError):
        characterise.ladder_figures(signals, VDD)


def test_sleep_figures_recover_both_time_constants():
    signals, _, _ = ladder_waveforms(300e-9, tau_sleep=380e-9, tau_wake=320e-9)
    found = characterise.sleep_figures(signals, VDD)
    assert found["tau_sleep"] == pytest.approx(380e-9, rel=0.02)
    assert found["tau_wake"] == pytest.approx(320e-9, rel=0.02)


def test_sleep_figures_refuse_a_reference_that_falls_in_sleep():
    # VREF taken to 0 V in SLEEP, which the ladder, with its enable at the bottom of the string, cannot do
    signals, taps, _ = ladder_waveforms(300e-9)
    time, reference = signals["time"], signals["v(vref)"].copy()
    asleep = (time >= characterise.LADDER_SLEEP) & (time < characterise.LADDER_WAKE)
    reference[asleep] = 0.0
    awake = time >= characterise.LADDER_WAKE
    reference[awake] = taps[7] * (1 - numpy.exp(-(time[awake] - characterise.LADDER_WAKE) / 300e-9))
    signals["v(vref)"] = reference
    with pytest.raises(MeasureError, match="does not rise toward VDD"):
        characterise.sleep_figures(signals, VDD)


def model_trace(taps, risen, tau_wake, grid=10e-9, span=2.5e-6):
    return [(after, taps[7] + (risen - taps[7]) * math.exp(-after / tau_wake))
            for after in numpy.arange(0, span + grid / 2, grid)]


def test_wake_errors_of_a_matching_model_are_small():
    signals, taps, risen = ladder_waveforms(300e-9, tau_wake=320e-9)
    errors = characterise.wake_errors(signals, model_trace(taps, risen, 320e-9))
    assert [after for after, _ in errors] == list(characterise.WAKE_CHECKS)
    assert max(abs(error) for _, error in errors) < 0.2e-3


def test_wake_errors_show_a_model_that_starts_from_zero():
    signals, taps, risen = ladder_waveforms(300e-9, tau_wake=320e-9)
    trace = [(after, taps[7] * (1 - math.exp(-after / 320e-9))) for after, _ in model_trace(taps, risen, 320e-9)]
    errors = dict(characterise.wake_errors(signals, trace))
    assert errors[0.0] == pytest.approx(-risen, abs=1e-3)
    assert abs(errors[200e-9]) > 0.1


def test_wake_errors_refuse_a_short_model_trace():
    signals, taps, risen = ladder_waveforms(300e-9)
    short = [point for point in model_trace(taps, risen, 300e-9) if point[0] < 1e-6]
    with pytest.raises(characterise.CharacteriseError, match="not the checked"):
        characterise.wake_errors(signals, short)


def test_parameter_file_needs_every_figure(tmp_path):
    figures = {name: 1.0 for name in characterise.ORDER}
    characterise.write_params(tmp_path / "full.params", figures, "test")
    text = (tmp_path / "full.params").read_text().splitlines()
    assert [line.split()[0] for line in text if not line.startswith("#")] == characterise.ORDER
    del figures["trip"]
    with pytest.raises(characterise.CharacteriseError, match="trip"):
        characterise.write_params(tmp_path / "short.params", figures, "test")


def test_outside_the_sign_off_command_it_stops(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(characterise.CharacteriseError, match="SIGNOFF_HEADER"):
        characterise.Environment.from_signoff()

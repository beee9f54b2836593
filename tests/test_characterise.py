"""The model's characterisation on waveforms of known shape, and its parameter file."""

import math
import pathlib
import re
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


def ladder_waveforms(tau, stop=characterise.LADDER_STOP, tau_sleep=380e-9):
    """VREF as the transistor ladder gives it: code 0, code 7, and up toward VDD in SLEEP."""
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
    reference[awake] = taps[7] + (risen - taps[7]) * numpy.exp(-(time[awake] - characterise.LADDER_WAKE) / tau)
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


# The SLEEP run: a SLEEP pulse at each code in turn

TAPS = [VDD * (1 - (k + 1) / 45) for k in characterise.CODES]
TAU_SLEEP = [80e-9 + 43e-9 * k for k in characterise.CODES]
TAU_WAKE = [80e-9 + 33e-9 * k for k in characterise.CODES]


def sleep_levels(code, after_fall):
    """VREF of the known SLEEP run, a time after SLEEP falls at a code (negative: before)."""
    span = characterise.SLEEP_FALL - characterise.SLEEP_RISE
    risen = VDD + (TAPS[code] - VDD) * math.exp(-span / TAU_SLEEP[code])
    if after_fall < -span:
        return TAPS[code]
    if after_fall < 0:
        return VDD + (TAPS[code] - VDD) * math.exp(-(after_fall + span) / TAU_SLEEP[code])
    return TAPS[code] + (risen - TAPS[code]) * math.exp(-after_fall / TAU_WAKE[code])


def sleep_waveforms(falls_to_zero=False):
    """The SLEEP run's VREF; with falls_to_zero, taken to 0 V in SLEEP as the old model did."""
    time = numpy.arange(0, len(characterise.CODES) * characterise.SLEEP_SLOT, 2e-9)
    reference = numpy.empty_like(time)
    for index, now in enumerate(time):
        code = int(now // characterise.SLEEP_SLOT)
        after = now - code * characterise.SLEEP_SLOT - characterise.SLEEP_FALL
        reference[index] = sleep_levels(code, after)
        if falls_to_zero and -(characterise.SLEEP_FALL - characterise.SLEEP_RISE) <= after:
            reference[index] = 0.0 if after < 0 else TAPS[code] * (1 - math.exp(-after / TAU_WAKE[code]))
    return {"time": time, "v(vref)": reference}


def model_traces(levels=sleep_levels, grid=10e-9, span=2.4e-6):
    return {code: [(after, levels(code, after)) for after in numpy.arange(0, span + grid / 2, grid)]
            for code in characterise.CODES}


def test_sleep_figures_recover_both_time_constants():
    found = characterise.sleep_figures(sleep_waveforms(), VDD)
    for code in characterise.CODES:
        assert found[f"tau_sleep{code}"] == pytest.approx(TAU_SLEEP[code], rel=0.02)
        assert found[f"tau_wake{code}"] == pytest.approx(TAU_WAKE[code], rel=0.02)


def test_sleep_figures_refuse_a_reference_that_falls_in_sleep():
    # VREF taken to 0 V in SLEEP, which the ladder, with its enable at the bottom of the string, cannot do
    with pytest.raises(MeasureError, match="does not rise toward VDD"):
        characterise.sleep_figures(sleep_waveforms(falls_to_zero=True), VDD)


def test_wake_errors_of_a_matching_model_are_small():
    errors = characterise.wake_errors(sleep_waveforms(), model_traces())
    assert [(code, after) for code, after, _ in errors] == [(code, after) for code in characterise.CODES
                                                              for after in characterise.WAKE_CHECKS]
    assert max(abs(error) for _, _, error in errors) < 0.1e-3


def test_wake_errors_show_a_model_that_starts_from_zero():
    def from_zero(code, after):
        return TAPS[code] * (1 - math.exp(-after / TAU_WAKE[code]))
    errors = {(code, after): error for code, after, error in
              characterise.wake_errors(sleep_waveforms(), model_traces(from_zero))}
    assert errors[(3, 0.0)] == pytest.approx(-sleep_levels(3, 0.0), abs=1e-3)
    assert abs(errors[(3, 200e-9)]) > 0.1


def test_wake_errors_refuse_a_short_or_missing_model_trace():
    traces = model_traces()
    short = dict(traces)
    short[5] = [point for point in traces[5] if point[0] < 1e-6]
    with pytest.raises(characterise.CharacteriseError, match="code 5.*not the checked"):
        characterise.wake_errors(sleep_waveforms(), short)
    del traces[2]
    with pytest.raises(characterise.CharacteriseError, match="code 2"):
        characterise.wake_errors(sleep_waveforms(), traces)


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


def test_sleep_deck_steps_the_code_and_pulses_sleep_in_each_slot(tmp_path):
    env = characterise.Environment("header.spice", "cells.spice", tmp_path, VDD)
    sources = {}
    for line in characterise.sleep_deck(env).splitlines():
        found = re.match(r"v_(sleep|ref\d) \S+ 0 PWL\((.*)\)$", line)
        if found:
            values = [float(value) for value in found.group(2).split()]
            sources[found.group(1)] = (values[0::2], values[1::2])
    assert sorted(sources) == ["ref0", "ref1", "ref2", "sleep"]

    def level(name, when):
        return numpy.interp(when, *sources[name]) > VDD / 2

    for code in characterise.CODES:
        start = code * characterise.SLEEP_SLOT
        for when in (start + 10e-9, start + characterise.SLEEP_SLOT - 10e-9):
            assert sum(level(f"ref{bit}", when) << bit for bit in range(3)) == code
        assert not level("sleep", start + characterise.SLEEP_RISE - 10e-9)
        assert level("sleep", start + characterise.SLEEP_RISE + 10e-9)
        assert level("sleep", start + characterise.SLEEP_FALL - 10e-9)
        assert not level("sleep", start + characterise.SLEEP_FALL + 10e-9)

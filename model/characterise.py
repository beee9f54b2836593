#!/usr/bin/env python3
"""Block simulations of the macro at one corner, and the parameter file of the real-number model."""

import argparse
import dataclasses
import os
import pathlib
import subprocess
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import gen_benches  # noqa: E402
import gen_column_bench  # noqa: E402
import gen_top  # noqa: E402
from gen_benches import Cycle, Schedule  # noqa: E402
from measure import MeasureError, crossing, read_raw, sample, vector  # noqa: E402

WORDS = gen_benches.WORDS
PERIOD = 20e-9
FIRST_EDGE = 11e-9
# Parents of the leaf cells, which the sign-off command supplies through $SIGNOFF_NETLIST
PARENTS = ["hinread_control", "hinread_rowdec"]
# A bitline leakage path for the stressed column: a kit poly resistor from RBL to VSS in the bench.
# Its length puts the droop of a stored 1 at LAT near 150 mV at tt, so the window's lower edge falls
# inside the range of codes.
STRESS = "sky130_fd_pr__res_high_po_0p35 l=250"
READ_CYCLES = ("idle", "idle", 0, 1, 0)
ACCESS_READS = (3, 4)  # the reads whose Q changes: word 1 after word 0, word 0 after word 1


class CharacteriseError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Environment:
    header: str
    netlist: str
    folder: pathlib.Path
    vdd: float

    @classmethod
    def from_signoff(cls):
        try:
            return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                       pathlib.Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
        except KeyError as missing:
            raise CharacteriseError(f"{missing} is not set: run under the sign-off command") from None


def stored(pattern, word):
    """Bit of column 0 in a word: the checkerboard holds 1 in even words, the inverse in odd ones."""
    bit = 1 if word % 2 == 0 else 0
    return bit ^ (pattern == "inverse")


def pwl(points):
    return "PWL(" + " ".join(f"{time:.5e} {level:.6g}" for time, level in points) + ")"


# Transistor read of one column

def read_schedule(pattern, code, write=False):
    cycles = []
    reads = []
    for entry in READ_CYCLES:
        if entry == "idle":
            cycles.append(Cycle("idle"))
            continue
        bit = stored(pattern, entry)
        reads.append(gen_column_bench.Read(len(cycles), f"word{entry}", bit, 1 - bit))
        cycles.append(Cycle("read", entry, bit))
    if write:
        cycles.append(Cycle("write", 2, 1 - stored(pattern, 2)))
        cycles.append(Cycle("idle"))
    schedule = Schedule("window", PERIOD, tuple(cycles), FIRST_EDGE, settings=((0.0, code, 0),))
    return schedule, tuple(reads)


def read_deck(env, pattern, code, stress=False, write=False, raw="read.raw", step=None):
    """The drawn column with the macro's control, decoder, ladder and bias, cells set to a pattern."""
    timing, reads = read_schedule(pattern, code, write)
    rows = gen_column_bench.read_rows(timing, reads)
    tap = f"xladder.string{code + 1}"
    nodes = ["clk", "vdd", "lat", "eq", "pre_b", "tail", "vref", tap, "xcol.rbl", "q", "rwl0", "rwl1",
             "xcol.xcell2_q", "xcol.xsa_out", "xcol.xsa_diode"]
    saved = " ".join(f"v({node})" for node in nodes)
    lines = [f"hinread column read, {pattern} at code {code}{', stressed bitline' if stress else ''}",
             f".include {env.header}", f".include {env.netlist}",
             *(f".include {ROOT}/spice/{name}.spice" for name in PARENTS),
             ".option num_threads=1 klu rshunt=1e12", ""]
    lines += gen_column_bench.load_column(rows) + [""]
    lines += gen_benches.supply(timing) + [""] + gen_benches.input_sources(timing) + [""]
    lines += gen_benches.static_pins(timing.settings) + [""]
    lines += gen_column_bench.load_data_sources(timing, reads) + [""]
    lines += gen_column_bench.circuit(rows) + [""]
    lines.append("* stored pattern")
    for word in range(WORDS):
        bit = stored(pattern, word)
        lines.append(f".ic v(xcol.xcell{word}_q)={env.vdd * bit:g} v(xcol.xcell{word}_qb)={env.vdd * (1 - bit):g}")
    if stress:
        lines += ["", "* stress: a leakage path from RBL to VSS, part of the bench and not of the column",
                  f"xstress xcol.rbl 0 0 {STRESS}"]
    # .save, because the control language reads a node called eq as an operator
    lines += ["", f".save {saved}", f".tran 1n {timing.stop:.4e}" + (f" 0 {step:g}" if step else ""), ".control", "run",
              "set filetype=binary", f"write {raw}", ".endc", ".end"]
    return "\n".join(lines) + "\n", timing, reads


def run(env, name, deck):
    path = env.folder / f"{name}.sp"
    path.write_text(deck)
    log = env.folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=env.folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "error" in text.lower():
        bad = [line for line in text.splitlines() if "error" in line.lower()][:3]
        raise CharacteriseError(f"ngspice failed on {path.name} (exit {result.returncode}): {' | '.join(bad)}")
    return text


def read_results(signals, timing, reads, code):
    """Decision, RBL - VREF at LAT and access of every read."""
    time = vector(signals, "time")
    supply = vector(signals, "vdd")
    clock = vector(signals, "clk")
    latch = vector(signals, "lat")
    bitline = vector(signals, "xcol.rbl")
    reference = vector(signals, "vref")
    output = vector(signals, "q")
    results = []
    for entry in reads:
        start = timing.clock_rise(entry.cycle)
        stop = start + timing.period
        vdd = sample(time, supply, start)
        edge = crossing(time, clock, vdd / 2, start - timing.period / 4, stop, True)
        if edge is None:
            raise MeasureError(f"read in cycle {entry.cycle}: no clock edge")
        strobe = crossing(time, latch, vdd / 2, edge, stop, True)
        if strobe is None:
            raise MeasureError(f"read in cycle {entry.cycle}: LAT never rose")
        expected = entry.even
        level = sample(time, output, stop - 1e-9)
        right = abs(level - expected * vdd) < 0.1 * vdd
        access = None
        if (sample(time, output, edge) > vdd / 2) != bool(level > vdd / 2):
            target = 0.9 * level if level > vdd / 2 else 0.1 * vdd
            reached = crossing(time, output, target, edge, stop, level > vdd / 2)
            access = None if reached is None else reached - edge
        results.append({"cycle": entry.cycle, "data": expected, "right": right, "code": code,
                        "margin": sample(time, bitline, strobe) - sample(time, reference, strobe),
                        "access": access, "edge": edge, "strobe": strobe})
    return results


# Edge times and bitline figures from a read of the checkerboard

def edge_after(time, values, level, start, stop, rising, name):
    when = crossing(time, values, level, start, stop, rising)
    if when is None:
        raise MeasureError(f"{name} does not cross {level:.3f} V between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return when


def read_figures(signals, timing, reads, code):
    """Edge times after CLK, the bitline lines of both states and the VREF droop at LAT."""
    time = vector(signals, "time")
    vdd = sample(time, vector(signals, "vdd"), 0)
    figures = {"t_tail": [], "t_pre": [], "t_rwl": [], "t_eq": [], "t_lat": []}
    lines = {0: [], 1: []}
    droop = []
    tap = vector(signals, f"xladder.string{code + 1}")
    for entry in reads:
        word = timing.cycles[entry.cycle].address
        start = timing.clock_rise(entry.cycle)
        stop = start + timing.period
        edge = edge_after(time, vector(signals, "clk"), vdd / 2, start - timing.period / 4, stop, True, "CLK")
        tail = edge_after(time, vector(signals, "tail"), vdd / 2, edge, stop, True, "TAIL")
        pre = edge_after(time, vector(signals, "pre_b"), vdd / 2, edge, stop, True, "PRE_B")
        wordline = edge_after(time, vector(signals, f"rwl{word}"), vdd / 2, edge, stop, True, f"RWL{word}")
        equalise = edge_after(time, vector(signals, "eq"), vdd / 2, wordline, stop, False, "EQ")
        strobe = edge_after(time, vector(signals, "lat"), vdd / 2, equalise, stop, True, "LAT")
        for name, when in (("t_tail", tail), ("t_pre", pre), ("t_rwl", wordline), ("t_eq", equalise), ("t_lat", strobe)):
            figures[name].append(when - edge)
        bitline = vector(signals, "xcol.rbl")
        if entry.even:
            # stored 1: a line from 0.1 ns after RWL to LAT
            first, last = wordline + 0.1e-9, strobe
            high, low = sample(time, bitline, first), sample(time, bitline, last)
        else:
            # stored 0: a line from 50 mV (or RWL) to 600 mV below VDD (or LAT), while the read port is
            # saturated
            first = crossing(time, bitline, vdd - 0.05, wordline, strobe, False)
            if first is None:
                if sample(time, bitline, wordline) > vdd - 0.05:
                    raise MeasureError(f"RBL of a stored 0 does not fall after RWL at {wordline * 1e9:.2f} ns")
                first = wordline
            last = crossing(time, bitline, vdd - 0.6, first, strobe, False) or strobe
            high, low = sample(time, bitline, first), sample(time, bitline, last)
        slope = (low - high) / (last - first)
        level = high - slope * (first - wordline)
        lines[entry.even].append({"slope": -slope, "kick": vdd - level, "at_lat": sample(time, bitline, strobe)})
        droop.append(sample(time, tap, strobe) - sample(time, vector(signals, "vref"), strobe))
    if not lines[0] or not lines[1]:
        raise MeasureError("the reads do not hold both stored states")
    result = {name: max(values) for name, values in figures.items()}
    # the slowest stored 0, and the stored 1 that has drooped furthest by LAT
    slowest = min(lines[0], key=lambda line: line["slope"])
    lowest = min(lines[1], key=lambda line: line["at_lat"])
    result["read_slope"], result["read_kick"] = slowest["slope"], slowest["kick"]
    result["leak_slope"], result["leak_kick"] = lowest["slope"], lowest["kick"]
    result["droop"] = max(droop)
    return result


def write_time(signals, timing):
    """CLK to the written cell's storage node crossing half the supply."""
    time = vector(signals, "time")
    vdd = sample(time, vector(signals, "vdd"), 0)
    index = next(i for i, cycle in enumerate(timing.cycles) if cycle.kind == "write")
    start = timing.clock_rise(index)
    stop = start + timing.period
    edge = edge_after(time, vector(signals, "clk"), vdd / 2, start - timing.period / 4, stop, True, "CLK")
    rising = bool(timing.cycles[index].data)
    flip = edge_after(time, vector(signals, "xcol.xcell2_q"), vdd / 2, edge, stop, rising, "the written cell")
    return flip - edge


# Ladder: taps and settling

LADDER_STEP = 1e-6      # REF from code 0 to 7
LADDER_SLEEP = 6e-6     # SLEEP rises
LADDER_WAKE = 8e-6      # SLEEP falls
LADDER_STOP = 14e-6


def ladder_deck(env, raw="ladder.raw"):
    """Ladder and bias with the 16 pairs' gates on VREF: code 0, then code 7, then a SLEEP pulse."""
    saved = " ".join(["v(vref)"] + [f"v(xladder.string{k + 1})" for k in range(8)])
    code = pwl([(0, 0), (LADDER_STEP, 0), (LADDER_STEP + 100e-12, env.vdd)])
    sleep = pwl([(0, 0), (LADDER_SLEEP, 0), (LADDER_SLEEP + 100e-12, env.vdd), (LADDER_WAKE, env.vdd),
                 (LADDER_WAKE + 100e-12, 0)])
    lines = ["hinread ladder taps and settling", f".include {env.header}", f".include {env.netlist}",
             ".option num_threads=1 klu", "",
             "v_dd vdd 0 {vdd}", "v_pre pre_b 0 0",
             f"v_sleep s_sleep 0 {sleep}", "r_sleep s_sleep sleep 500",
             *(f"v_ref{bit} s_ref{bit} 0 {code}\nr_ref{bit} s_ref{bit} ref{bit} 500" for bit in range(3)),
             "xladder ref0 ref1 ref2 sleep pre_b vref vdd 0 hinread_ladder",
             "xbias sleep vbn vbc vdd 0 hinread_bias",
             "* the 16 pairs' gates on VREF, tails off",
             *(f"xsa{bit} vdd vref 0 vdd 0 vbn vbc outp{bit} outn{bit} vdd 0 hinread_senseamp" for bit in range(16)),
             "cw_vref vref 0 15f", "",
             f".tran 20n {LADDER_STOP:g}", ".control", f"save {saved}", "run", "set filetype=binary",
             f"write {raw} {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settled_after(time, values, final, band, start, stop):
    """Time after start from which values stay within band of final, up to stop."""
    inside = (time >= start) & (time <= stop)
    away = numpy.nonzero(inside & (numpy.abs(values - final) > band))[0]
    if away.size == 0:
        return 0.0
    last = away[-1]
    if time[last] >= stop - 1e-9 or last + 1 >= time.size:
        raise MeasureError(f"VREF is still {abs(values[last] - final) * 1e3:.1f} mV from its tap at {stop * 1e6:.1f} us")
    return float(time[last + 1] - start)


def ladder_figures(signals, vdd):
    """The eight taps at rest, the time constant of a change to code 7, and the quarter-step settling
    times after that change and after SLEEP falls."""
    time = vector(signals, "time")
    before = LADDER_STEP * 0.95
    taps = {f"tap{k}": sample(time, vector(signals, f"xladder.string{k + 1}"), before) for k in range(8)}
    reference = vector(signals, "vref")
    start = sample(time, reference, before)
    if abs(start - taps["tap0"]) > 0.01:
        raise MeasureError(f"VREF at code 0 is {start:.4f} V, {abs(start - taps['tap0']) * 1e3:.1f} mV off its tap")
    final = sample(time, vector(signals, "xladder.string8"), LADDER_SLEEP * 0.99)
    target = final + (start - final) / numpy.e
    reached = crossing(time, reference, target, LADDER_STEP, LADDER_SLEEP, False)
    if reached is None:
        raise MeasureError("VREF did not come within 1/e of code 7 before SLEEP")
    band = vdd / 45 / 4
    settle = {"settle_code_ns": settled_after(time, reference, final, band, LADDER_STEP, LADDER_SLEEP - 10e-9) * 1e9,
              "settle_sleep_ns": settled_after(time, reference, final, band, LADDER_WAKE, LADDER_STOP) * 1e9}
    return taps, reached - LADDER_STEP, settle


# Ladder through SLEEP at every code

CODES = range(8)
SLEEP_SLOT = 6e-6       # one code: REF set at the start of the slot
SLEEP_RISE = 1.5e-6     # SLEEP rises, within the slot
SLEEP_FALL = 3.5e-6     # SLEEP falls, within the slot
# Times after SLEEP falls at which the model's VREF is held against the transistors'
WAKE_CHECKS = (0.0, 100e-9, 200e-9, 500e-9, 1e-6, 2e-6)


def sleep_deck(env, raw="sleep.raw"):
    """Ladder and bias with the 16 pairs' gates on VREF, a SLEEP pulse at each code in turn."""
    saved = "v(vref)"
    edge = 100e-12
    bits = {bit: [(0, 0)] for bit in range(3)}
    sleep = [(0, 0)]
    for code in CODES:
        start = code * SLEEP_SLOT
        for bit in range(3):
            level = env.vdd * ((code >> bit) & 1)
            if level != bits[bit][-1][1]:
                bits[bit] += [(start, bits[bit][-1][1]), (start + edge, level)]
        sleep += [(start + SLEEP_RISE, 0), (start + SLEEP_RISE + edge, env.vdd), (start + SLEEP_FALL, env.vdd),
                  (start + SLEEP_FALL + edge, 0)]
    lines = ["hinread ladder through SLEEP at every code", f".include {env.header}", f".include {env.netlist}",
             ".option num_threads=1 klu", "",
             "v_dd vdd 0 {vdd}", "v_pre pre_b 0 0",
             f"v_sleep s_sleep 0 {pwl(sleep)}", "r_sleep s_sleep sleep 500",
             *(f"v_ref{bit} s_ref{bit} 0 {pwl(bits[bit])}\nr_ref{bit} s_ref{bit} ref{bit} 500" for bit in range(3)),
             "xladder ref0 ref1 ref2 sleep pre_b vref vdd 0 hinread_ladder",
             "xbias sleep vbn vbc vdd 0 hinread_bias",
             "* the 16 pairs' gates on VREF, tails off",
             *(f"xsa{bit} vdd vref 0 vdd 0 vbn vbc outp{bit} outn{bit} vdd 0 hinread_senseamp" for bit in range(16)),
             "cw_vref vref 0 15f", "",
             f".tran 20n {len(CODES) * SLEEP_SLOT:g}", ".control", f"save {saved}", "run", "set filetype=binary",
             f"write {raw} {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sleep_figures(signals, vdd):
    """Time constants of VREF rising toward VDD once SLEEP rises, and returning to its tap once SLEEP
    falls, at every code.

    The ladder's enable is at the bottom of the string, so in SLEEP no current flows and the string,
    and VREF with it, floats up to VDD. The tap is VREF at the end of the slot: the string's own
    nodes ring by several mV from one time point to the next in this run, while VREF does not.
    """
    time = vector(signals, "time")
    reference = vector(signals, "vref")
    figures = {}
    for code in CODES:
        rises, falls = code * SLEEP_SLOT + SLEEP_RISE, code * SLEEP_SLOT + SLEEP_FALL
        start = sample(time, reference, rises - 10e-9)
        risen = sample(time, reference, falls)
        tap = sample(time, reference, (code + 1) * SLEEP_SLOT - 10e-9)
        if abs(start - tap) > vdd / 45 / 4:
            raise MeasureError(f"code {code}: VREF does not return to its level before SLEEP, {start:.4f} V before "
                               f"and {tap:.4f} V after")
        if risen - start < (vdd - start) / 2:
            raise MeasureError(f"code {code}: VREF does not rise toward VDD in SLEEP ({start:.4f} V to {risen:.4f} V)")
        rise = crossing(time, reference, vdd + (start - vdd) / numpy.e, rises, falls, True)
        fall = crossing(time, reference, tap + (risen - tap) / numpy.e, falls, (code + 1) * SLEEP_SLOT, False)
        if rise is None or fall is None:
            raise MeasureError(f"code {code}: VREF did not come within 1/e of VDD in SLEEP or of its tap after "
                               "SLEEP fell")
        figures[f"tau_sleep{code}"] = rise - rises
        figures[f"tau_wake{code}"] = fall - falls
    return figures


def wake_errors(signals, traces):
    """Model VREF less transistor VREF at each code and each of WAKE_CHECKS: (code, s after the fall, V).

    traces holds, for each code, the model's (time after SLEEP falls, VREF) pairs in s and V.
    """
    time = vector(signals, "time")
    reference = vector(signals, "vref")
    if time[-1] < (len(CODES) - 1) * SLEEP_SLOT + SLEEP_FALL + WAKE_CHECKS[-1]:
        raise MeasureError("the SLEEP run ends before the last checked time")
    errors = []
    for code in CODES:
        trace = traces.get(code, [])
        if len(trace) < 2:
            raise CharacteriseError(f"the model printed no VREF after SLEEP fell at code {code}")
        times = numpy.array([point[0] for point in trace])
        levels = numpy.array([point[1] for point in trace])
        if numpy.any(numpy.diff(times) <= 0) or times[0] > WAKE_CHECKS[0] or times[-1] < WAKE_CHECKS[-1]:
            raise CharacteriseError(f"code {code}: the model's VREF covers {times[0] * 1e9:.0f} to "
                                    f"{times[-1] * 1e9:.0f} ns after SLEEP fell, not the checked "
                                    f"{WAKE_CHECKS[0] * 1e9:.0f} to {WAKE_CHECKS[-1] * 1e9:.0f} ns")
        falls = code * SLEEP_SLOT + SLEEP_FALL
        errors += [(code, after, float(numpy.interp(after, times, levels)) - sample(time, reference, falls + after))
                   for after in WAKE_CHECKS]
    return errors


# Sense amplifier and output latch with a driven bitline

SENSE_SAVED = ["xcol.rbl", "vref", "lat", "eq", "q", "xcol.xsa_out", "xcol.xsa_diode", "vdd"]


def column_fixture(env, code):
    """The drawn column with its word lines low, the ladder at a code, the bias and the output latch."""
    bits = [(code >> bit) & 1 for bit in range(3)]
    return [f".include {env.header}", f".include {env.netlist}", ".option num_threads=1 klu rshunt=1e12", "",
            "v_dd vdd 0 {vdd}", "v_sleep sleep 0 0",
            *(f"v_ref{bit} ref{bit} 0 {{{'vdd' if level else '0'}}}" for bit, level in enumerate(bits)),
            "xladder ref0 ref1 ref2 sleep pre_b vref vdd 0 hinread_ladder",
            "xbias sleep vbn vbc vdd 0 hinread_bias",
            f"xcol {' '.join(['0'] * 32)} vdd vdd pre_b tail eq lat vref vbn vbc outp outn vdd vdd 0 hinread_column",
            "xq outp outn q vdd 0 hinread_qlatch", f"c_q q 0 {gen_benches.Q_LOAD}",
            f"xtail_compensation tail vref {gen_top.TAIL_COMPENSATION}"]


def sense_deck(env, edges, tap, levels, raw="sense.raw"):
    """Two sense events 20 ns apart with the read's edges and RBL driven through 1 kohm.

    RBL ramps from VDD as PRE_B rises to the tap plus the event's level at LAT, as a leaky stored 1
    near the edge of the window does. The first event has the opposite sign to the second, so the
    second moves Q.
    """
    vdd, edge = env.vdd, 80e-12
    events = [FIRST_EDGE + index * PERIOD for index in range(len(levels))]
    tail, pre, equalise, latch, bitline = [(0, 0)], [(0, 0)], [(0, vdd)], [(0, 0)], [(0, vdd)]
    for start, level in zip(events, levels):
        t_tail, t_pre, t_eq, t_lat = (start + edges[name] for name in ("t_tail", "t_pre", "t_eq", "t_lat"))
        off = start + 0.6 * PERIOD
        tail += [(t_tail, 0), (t_tail + edge, vdd), (off, vdd), (off + edge, 0)]
        pre += [(t_pre, 0), (t_pre + edge, vdd), (off, vdd), (off + edge, 0)]
        equalise += [(t_eq, vdd), (t_eq + edge, 0), (off, 0), (off + edge, vdd)]
        latch += [(t_lat, 0), (t_lat + edge, vdd), (off, vdd), (off + edge, 0)]
        bitline += [(t_pre, vdd), (t_lat, tap + level), (off, tap + level), (off + edge, vdd)]
    saved = " ".join(f"v({node})" for node in SENSE_SAVED)
    lines = ["hinread sense amplifier and output latch with a driven bitline", *column_fixture(env, 3),
             "* read edges through 100 ohm",
             f"v_tail s_tail 0 {pwl(tail)}", "r_tail s_tail tail 100",
             f"v_pre s_pre 0 {pwl(pre)}", "r_pre s_pre pre_b 100",
             f"v_eq s_eq 0 {pwl(equalise)}", "r_eq s_eq eq 100",
             f"v_lat s_lat 0 {pwl(latch)}", "r_lat s_lat lat 100",
             "* RBL driven through 1 kohm, the read port's place",
             f"v_rbl s_rbl 0 {pwl(bitline)}", "r_rbl s_rbl xcol.rbl 1k", "",
             f".save {saved}", f".tran 10p {events[-1] + 0.9 * PERIOD:.5e}", ".control", "run",
             "set filetype=binary", f"write {raw}", ".endc", ".end"]
    return "\n".join(lines) + "\n", events


def sense_event(signals, edges, start, vdd):
    """Decision, Q delay after LAT, and RBL - VREF over the integration window of one event."""
    time = vector(signals, "time")
    stop = start + PERIOD
    strobe = edge_after(time, vector(signals, "lat"), vdd / 2, start, stop, True, "LAT")
    equalise = edge_after(time, vector(signals, "eq"), vdd / 2, start, strobe, False, "EQ")
    output = vector(signals, "q")
    before, after = sample(time, output, start), sample(time, output, stop - 1e-9)
    decision = after > vdd / 2
    delay = None
    if (before > vdd / 2) != decision:
        target = 0.9 * after if decision else 0.1 * vdd
        reached = crossing(time, output, target, strobe, stop, decision)
        if reached is None:
            raise MeasureError(f"Q does not settle after LAT at {strobe * 1e9:.2f} ns")
        delay = reached - strobe
    window = (time >= equalise) & (time <= strobe)
    difference = vector(signals, "xcol.rbl") - vector(signals, "vref")
    integral = float(numpy.trapezoid(difference[window], time[window]))
    pair = vector(signals, "xcol.xsa_out") - vector(signals, "xcol.xsa_diode")
    swing = sample(time, pair, strobe) - sample(time, pair, equalise)
    return {"decision": decision, "delay": delay, "integral": integral, "span": strobe - equalise, "swing": swing}


def gm_deck(env, tap, step=0.005, raw="gm.log"):
    """Pair and mirror transconductance at rest: the output held at the diode's level, RBL at the tap +- step."""
    lines = ["hinread pair transconductance", *column_fixture(env, 3),
             "v_tail tail 0 {vdd}", "v_pre pre_b 0 {vdd}", "v_eq eq 0 0", "v_lat lat 0 0",
             "v_rbl s_rbl 0 %.6g" % tap, "r_rbl s_rbl xcol.rbl 1k",
             "* the output held at the diode's level, through a current meter",
             "e_hold hold 0 xcol.xsa_diode 0 1", "v_meter hold xcol.xsa_out 0", "",
             ".control", f"alter v_rbl dc = {tap + step:.6g}", "op", "let plus = i(v_meter)",
             "echo \"meter_plus = $&plus\"",
             f"alter v_rbl dc = {tap - step:.6g}", "op", "let minus = i(v_meter)",
             "echo \"meter_minus = $&minus\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Parameter file

ORDER = ["vdd", "t_pre", "t_rwl", "t_eq", "t_lat", "t_q", "t_write", "read_slope", "read_kick", "leak_slope",
         "leak_kick", *(f"tap{k}" for k in CODES), "droop", "tau_ref", *(f"tau_sleep{k}" for k in CODES),
         *(f"tau_wake{k}" for k in CODES), "gm", "c_out", "trip"]


def write_params(path, figures, title):
    missing = [name for name in ORDER if name not in figures]
    if missing:
        raise CharacteriseError(f"figures missing for the parameter file: {', '.join(missing)}")
    lines = [f"# {title}", "# Written by model/characterise.py; figures in SI units"]
    lines += [f"{name} {figures[name]:.6e}" for name in ORDER]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def trip_point(env, edges, tap, low=-0.06, high=0.06, steps=8):
    """Mean RBL - VREF over the integration window at which a ramped bitline flips the decision."""
    def decide(level):
        print(f"characterise: trip search at {level * 1e3:+.2f} mV", file=sys.stderr)
        deck, events = sense_deck(env, edges, tap, (-0.15 if level > 0 else 0.15, level), raw="trip.raw")
        run(env, "trip", deck)
        signals = read_raw(env.folder / "trip.raw")
        return sense_event(signals, edges, events[1], env.vdd)
    upper, lower = decide(high), decide(low)
    if not upper["decision"] or lower["decision"]:
        raise MeasureError(f"the decision does not flip between {low * 1e3:.0f} and {high * 1e3:.0f} mV at LAT")
    for _ in range(steps):
        middle = (low + high) / 2
        result = decide(middle)
        print(f"characterise: decision {int(result['decision'])}", file=sys.stderr)
        if result["decision"]:
            high, upper = middle, result
        else:
            low, lower = middle, result
    return (upper["integral"] / upper["span"] + lower["integral"] / lower["span"]) / 2


def output_delay(env, edges, tap, trip):
    """LAT to Q within 10 % of its final level, for Q rising and falling, and the pair's integrator gain.

    RBL ramps to 150 mV from the tap at LAT. The gain is the pair's output swing from EQ to LAT over
    the integral of RBL - VREF - trip, on the rising event.
    """
    delays, gain = [], None
    for levels in ((-0.15, 0.15), (0.15, -0.15)):
        deck, events = sense_deck(env, edges, tap, levels, raw="output.raw")
        run(env, "output", deck)
        result = sense_event(read_raw(env.folder / "output.raw"), edges, events[1], env.vdd)
        if result["delay"] is None or result["decision"] != (levels[1] > 0):
            raise MeasureError(f"Q did not follow a bitline {levels[1] * 1e3:+.0f} mV from the tap")
        delays.append(result["delay"])
        if levels[1] > 0:
            drive = result["integral"] - trip * result["span"]
            if drive <= 0 or result["swing"] <= 0:
                raise MeasureError("the pair's output did not move toward the bitline")
            gain = result["swing"] / drive
    return max(delays), gain


def transconductance(env, tap):
    step = 0.005
    log = run(env, "gm", gm_deck(env, tap, step))
    currents = {}
    for line in log.splitlines():
        name, _, value = line.partition(" = ")
        if name in ("meter_plus", "meter_minus"):
            currents[name] = float(value)
    if len(currents) != 2:
        raise MeasureError("the transconductance run did not print both currents")
    return abs(currents["meter_plus"] - currents["meter_minus"]) / (2 * step)


def bitline_figures(env, stress=False, name="blocks"):
    """Edge times, bitline lines, VREF droop and write time from a read of the checkerboard at code 3."""
    # the bitline's fall is fitted, so the step is capped at 50 ps
    deck, timing, reads = read_deck(env, "checkerboard", 3, stress=stress, write=True, raw=f"{name}.raw", step=50e-12)
    run(env, name, deck)
    signals = read_raw(env.folder / f"{name}.raw")
    figures = read_figures(signals, timing, reads, 3)
    figures["t_write"] = write_time(signals, timing)
    return figures


def characterise(env, stress=False, base=None):
    """Every figure of the model; with base, only the read of the column is run again (a stressed bitline)."""
    edges = bitline_figures(env, stress, "blocks_stressed" if stress else "blocks")
    if base is not None:
        figures = dict(base)
        figures.update({name: value for name, value in edges.items() if name != "t_tail"})
        return figures
    figures = {"vdd": env.vdd}
    run(env, "ladder", ladder_deck(env))
    taps, tau, _ = ladder_figures(read_raw(env.folder / "ladder.raw"), env.vdd)
    figures.update(taps)
    figures["tau_ref"] = tau
    run(env, "sleep", sleep_deck(env))
    figures.update(sleep_figures(read_raw(env.folder / "sleep.raw"), env.vdd))
    figures.update({name: value for name, value in edges.items() if name != "t_tail"})

    tap = taps["tap3"]
    figures["trip"] = trip_point(env, edges, tap)
    figures["t_q"], gain = output_delay(env, edges, tap, figures["trip"])
    figures["gm"] = transconductance(env, tap)
    figures["c_out"] = figures["gm"] / gain
    return figures


def params_title(stress=False):
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    return f"hinread model figures at {corner}{', stressed bitline' if stress else ''}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", nargs="?", help="parameter file to write")
    parser.add_argument("--settle", action="store_true",
                        help="print only the reference's settling times after a change to code 7 and after SLEEP")
    parser.add_argument("--stress", action="store_true", help="with the bench's leakage path on RBL")
    args = parser.parse_args(argv)
    try:
        env = Environment.from_signoff()
        if args.settle:
            run(env, "ladder", ladder_deck(env))
            _, _, settle = ladder_figures(read_raw(env.folder / "ladder.raw"), env.vdd)
            for name, value in settle.items():
                print(f"{name} = {value:.1f}")
            return 0
        if not args.params:
            parser.error("give the parameter file to write, or --settle")
        write_params(args.params, characterise(env, args.stress), params_title(args.stress))
    except (CharacteriseError, MeasureError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Figures of the column bench, from the waveforms it writes in its run folder."""

import argparse
import os
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import gen_column_bench  # noqa: E402
from measure import MeasureError, crossing, read_raw, sample, vector  # noqa: E402

TAP = f"xladder.string{gen_column_bench.REFERENCE_TAP}"


def read_figures(signals, timing, reads):
    """Margin, VREF droop and the Q level of every read, in schedule order."""
    time = vector(signals, "time")
    supply = vector(signals, "vdd")
    clock = vector(signals, "clk")
    latch = vector(signals, "lat")
    reference = vector(signals, "vref")
    tap = vector(signals, TAP)
    bitline = vector(signals, "xcol.rbl")
    output = vector(signals, "q")
    if time[-1] < timing.stop - 1e-9:
        raise MeasureError(f"the waveforms end at {time[-1] * 1e9:.1f} ns, before the schedule at {timing.stop * 1e9:.1f} ns")
    results = []
    for entry in reads:
        cycle = timing.cycles[entry.cycle]
        if cycle.kind != "read":
            raise MeasureError(f"cycle {entry.cycle} is a {cycle.kind}, not a read")
        start = timing.clock_rise(entry.cycle)
        stop = start + timing.period
        vdd = sample(time, supply, start)
        edge = crossing(time, clock, vdd / 2, start - timing.period / 4, stop, True)
        if edge is None:
            raise MeasureError(f"read of word {cycle.address}: no clock edge near {start * 1e9:.1f} ns")
        strobe = crossing(time, latch, vdd / 2, edge, stop, True)
        if strobe is None:
            raise MeasureError(f"read of word {cycle.address} at {edge * 1e9:.2f} ns: LAT never rose")
        difference = sample(time, bitline, strobe) - sample(time, reference, strobe)
        window = (time >= edge) & (time <= strobe)
        droop = numpy.concatenate([tap[window] - reference[window],
                                   [sample(time, tap, when) - sample(time, reference, when) for when in (edge, strobe)]])
        settled = stop - 1e-9
        results.append({
            "case": entry.case,
            "data": cycle.data,
            "margin_mv": (difference if cycle.data else -difference) * 1e3,
            "droop_mv": float(droop.max()) * 1e3,
            "q": sample(time, output, settled),
            "vdd": sample(time, supply, settled),
        })
    return results


def report(results):
    """Lines 'name = number': every read's margin, both states' least, errors and the largest droop."""
    if not results:
        raise MeasureError("no read was measured")
    states = {1: [], 0: []}
    lines = []
    errors = 0
    for result in results:
        states[result["data"]].append(result["margin_mv"])
        lines.append(f"margin_{result['case']}_mv = {result['margin_mv']:.4f}")
        if abs(result["q"] - result["data"] * result["vdd"]) > 0.1 * result["vdd"]:
            errors += 1
    if not states[0] or not states[1]:
        raise MeasureError("the reads do not hold both data states")
    lines += [f"margin1_mv = {min(states[1]):.4f}", f"margin0_mv = {min(states[0]):.4f}"]
    lines += [f"margin_mv = {value:.4f}" for value in (min(states[1]), min(states[0]))]
    lines += [f"errors = {errors}", f"vref_droop_mv = {max(result['droop_mv'] for result in results):.4f}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--raw", help="waveform file (default: column.raw in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    raw = args.raw or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "column.raw")
    try:
        timing, reads = gen_column_bench.schedule()
        lines = report(read_figures(read_raw(raw), timing, reads))
    except MeasureError as error:
        print(f"column_measure: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

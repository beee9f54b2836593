#!/usr/bin/env python3
"""Plot one read of the macro bench: clock, wordline, two bitlines against VREF, LAT and Q."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import gen_benches  # noqa: E402
import measure  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="macro.raw from a run of the macro bench")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    signals = measure.read_raw(args.raw)
    schedule = gen_benches.macro_schedule()
    index = next(number for number, cycle in enumerate(schedule.cycles) if cycle.kind == "read")
    cycle = schedule.cycles[index]
    start = schedule.clock_rise(index) - 1e-9
    stop = start + 8e-9
    time = measure.vector(signals, "time")
    window = (time >= start) & (time <= stop)
    shown = (time[window] - start - 1e-9) * 1e9

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.2), dpi=100)
    upper.plot(shown, measure.vector(signals, "xmacro.xcol0.rbl")[window], label="RBL, stored 1")
    upper.plot(shown, measure.vector(signals, "xmacro.xcol1.rbl")[window], label="RBL, stored 0")
    upper.plot(shown, measure.vector(signals, "xmacro.vref")[window], "--", label="VREF (code 3)")
    upper.set_ylabel("V")
    upper.legend(loc="lower left", fontsize=8)
    lower.plot(shown, measure.vector(signals, "clk")[window], label="CLK")
    lower.plot(shown, measure.vector(signals, f"xmacro.rwl{cycle.address}")[window], label=f"RWL{cycle.address}")
    lower.plot(shown, measure.vector(signals, "xmacro.lat")[window], label="LAT")
    lower.plot(shown, measure.vector(signals, "q0")[window], label="Q0")
    lower.plot(shown, measure.vector(signals, "q1")[window], label="Q1")
    lower.set_xlabel("time from CLK rise (ns)")
    lower.set_ylabel("V")
    lower.legend(loc="center right", fontsize=8)
    if args.title:
        upper.set_title(args.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())

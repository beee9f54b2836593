#!/usr/bin/env python3
"""Edge times of each read of the timing bench, after CLK rise at the pin, as an RST table."""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import gen_benches  # noqa: E402
import measure  # noqa: E402

# (label, node, rising); the word line and Q are added per read
EDGES = [
    ("CLOCK rise", "xmacro.xctrl.clock", True),
    ("access flop (READ) rise", "xmacro.xctrl.read", True),
    ("TAIL rise", "xmacro.tail", True),
    ("PRE_B rise", "xmacro.pre_b", True),
    ("RDP rise", "xmacro.rdp", True),
]
LATE_EDGES = [
    ("EQ fall", "xmacro.eq", False),
    ("LAT rise", "xmacro.lat", True),
]


def read_edges(signals, schedule):
    """Per read: list of (label, ns after CLK) in the order of the table."""
    time = measure.vector(signals, "time")
    supply = measure.vector(signals, "vdd")
    clock = measure.vector(signals, "clk")
    reads = []
    for index, cycle in enumerate(schedule.cycles):
        if cycle.kind != "read":
            continue
        start = schedule.clock_rise(index)
        stop = start + schedule.period
        vdd = measure.sample(time, supply, start)
        edge = measure.crossing(time, clock, vdd / 2, start - schedule.period / 4, stop, True)
        if edge is None:
            raise measure.MeasureError(f"cycle {index}: no clock edge")
        rows = []
        edges = EDGES + [("RWL rise", f"xmacro.rwl{cycle.address}", True)] + LATE_EDGES
        edges += [("sense latch output rise", "xmacro.sp0" if cycle.data & 1 else "xmacro.sn0", True)]
        for label, node, rising in edges:
            when = measure.crossing(time, measure.vector(signals, node), vdd / 2, edge, stop, rising)
            if when is None:
                raise measure.MeasureError(f"read of word {cycle.address}: {label} not found")
            rows.append((label, (when - edge) * 1e9))
        figures = {"access_ns": [], "errors": 0}
        # the slowest Q of the bits that change
        changed = []
        for bit in range(gen_benches.BITS):
            expected = (cycle.data >> bit) & 1
            output = measure.vector(signals, f"q{bit}")
            if (measure.sample(time, output, edge) > vdd / 2) != bool(expected):
                target = 0.9 * vdd if expected else 0.1 * vdd
                reached = measure.crossing(time, output, target, edge, stop, bool(expected))
                changed.append(((reached if reached is not None else stop) - edge) * 1e9)
        rows.append(("slowest changing Q at 10 % of its final level", max(changed) if changed else float("nan")))
        del figures
        reads.append((cycle, rows))
    return reads


def table(reads, title):
    labels = [label for label, _ in reads[0][1]]
    heads = [f"word {cycle.address} (0x{cycle.data:04X})" for cycle, _ in reads]
    lines = [".. list-table:: " + title, "   :header-rows: 1", "", "   * - Edge (ns after CLK)"]
    lines += [f"     - {head}" for head in heads]
    for row, label in enumerate(labels):
        lines.append(f"   * - {label}")
        lines += [f"     - {rows[row][1]:.2f}" for _, rows in reads]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="timing.raw from a run of the timing bench")
    parser.add_argument("--title", default="Read edges")
    args = parser.parse_args(argv)
    try:
        reads = read_edges(measure.read_raw(args.raw), gen_benches.timing_schedule())
    except measure.MeasureError as error:
        print(f"timing_table: {error}", file=sys.stderr)
        return 1
    print(table(reads, args.title))
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Edge times of the timing bench's reads after CLK rise at the pin, as an RST table, one column a run."""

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
        # the slowest Q of the bits that change
        changed = []
        for bit in range(gen_benches.BITS):
            expected = (cycle.data >> bit) & 1
            output = measure.vector(signals, f"q{bit}")
            if (measure.sample(time, output, edge) > vdd / 2) != bool(expected):
                target = 0.9 * vdd if expected else 0.1 * vdd
                reached = measure.crossing(time, output, target, edge, stop, bool(expected))
                changed.append(((reached if reached is not None else stop) - edge) * 1e9)
        if not changed:
            raise measure.MeasureError(f"read of word {cycle.address}: no Q changes, so no access time")
        rows.append(("slowest changing Q within 10 % of its final level", max(changed)))
        reads.append((cycle, rows))
    return reads


def latest(reads):
    """Each edge at its latest over the reads, in table order."""
    labels = [label for label, _ in reads[0][1]]
    return [(label, max(rows[row][1] for _, rows in reads)) for row, label in enumerate(labels)]


def table(columns, title):
    """One row an edge, one column a run; columns is a list of (heading, latest(reads))."""
    lines = [".. list-table:: " + title, "   :header-rows: 1", "", "   * - Edge (ns after CLK)"]
    lines += [f"     - {heading}" for heading, _ in columns]
    for row, (label, _) in enumerate(columns[0][1]):
        lines.append(f"   * - {label}")
        lines += [f"     - {edges[row][1]:.2f}" for _, edges in columns]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", metavar="HEADING=RAW", help="a column heading and timing.raw of a timing bench run")
    parser.add_argument("--title", default="Read edges, latest of the four reads")
    args = parser.parse_args(argv)
    columns = []
    try:
        for entry in args.runs:
            heading, separator, raw = entry.partition("=")
            if not separator:
                raise measure.MeasureError(f"{entry}: expected HEADING=RAW")
            columns.append((heading, latest(read_edges(measure.read_raw(raw), gen_benches.timing_schedule()))))
    except measure.MeasureError as error:
        print(f"timing_table: {error}", file=sys.stderr)
        return 1
    print(table(columns, args.title))
    return 0


if __name__ == "__main__":
    sys.exit(main())

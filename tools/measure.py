#!/usr/bin/env python3
"""Figures of the whole-macro bench, from the waveforms it writes in its run folder."""

import argparse
import os
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import gen_benches  # noqa: E402


class MeasureError(RuntimeError):
    pass


def read_raw(path):
    """Vectors of an ngspice binary raw file with one real plot, by lower-case name."""
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: no such waveform file")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not an ngspice binary raw file")
    header = blob[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    for index, line in enumerate(header):
        if ":" in line and not line.startswith("\t"):
            key, _, value = line.partition(":")
            fields[key.strip().lower()] = value.strip()
            if key.strip().lower() == "variables":
                names = [row.split()[1].lower() for row in header[index + 1:] if row.strip()]
                break
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header has no variable or point count") from None
    if "complex" in fields.get("flags", ""):
        raise MeasureError(f"{path}: complex data, expected a transient")
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} variable names for {count} variables")
    data = numpy.frombuffer(blob[marker + len(b"Binary:\n"):], dtype="<f8")
    if data.size < count * points:
        raise MeasureError(f"{path}: {data.size} values, expected {count * points}")
    table = data[: count * points].reshape(points, count)
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def vector(signals, node):
    for name in (f"v({node})".lower(), node.lower()):
        if name in signals:
            return signals[name]
    raise MeasureError(f"the waveforms hold no vector {node}")


def crossing(time, values, level, start, stop, rising):
    """First time in [start, stop] at which values pass level in the given direction, or None."""
    inside = numpy.nonzero((time >= start) & (time <= stop))[0]
    if inside.size < 2:
        return None
    first, last = max(inside[0] - 1, 0), inside[-1]
    span_t, span_v = time[first:last + 1], values[first:last + 1]
    above = span_v >= level
    edges = numpy.nonzero(~above[:-1] & above[1:])[0] if rising else numpy.nonzero(above[:-1] & ~above[1:])[0]
    for edge in edges:
        t0, t1, v0, v1 = span_t[edge], span_t[edge + 1], span_v[edge], span_v[edge + 1]
        when = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if start <= when <= stop:
            return float(when)
    return None


def sample(time, values, when):
    return float(numpy.interp(when, time, values))


FIGURES = ("vref_error_mv", "eq_diff_mv", "access_ns", "margin1_mv", "margin0_mv", "write_ns", "wde_after_wwl_ns",
           "pair_diff_mv", "vds_m1_mv", "vds_m2_mv", "vds_cascode_mv", "vds_source_mv")


def _empty():
    return {"errors": 0, "reads": 0, **{name: [] for name in FIGURES}}


def stepped(schedule, index):
    """True for an access with a supply step in its own cycle or in the one before."""
    start = schedule.clock_rise(index)
    return any(start - schedule.cycle_period(max(index - 1, 0)) <= when < start + schedule.cycle_period(index)
               for when, _ in schedule.supply_steps)


def macro_figures(signals, schedule):
    """errors, access, margins, write time and sense-amplifier probes of one run of the macro bench.

    Accesses near a supply step go to figures["step"] and nowhere else: the ideal tap follows VDD at
    LAT while VREF floats on its plate, so a step inside the sense window would read as droop."""
    time = vector(signals, "time")
    supply = vector(signals, "vdd")
    clock = vector(signals, "clk")
    latch = vector(signals, "xmacro.lat")
    reference = vector(signals, "xmacro.vref")
    enable = vector(signals, "xmacro.wde")
    figures = _empty()
    figures["step"] = _empty()
    for index, cycle in enumerate(schedule.cycles):
        if cycle.kind == "wait":
            continue  # a planned wait has no clock edge
        start = schedule.clock_rise(index)
        stop = start + schedule.period
        vdd = sample(time, supply, start)
        edge = crossing(time, clock, vdd / 2, start - schedule.period / 4, stop, True)
        if edge is None:
            raise MeasureError(f"cycle {index}: no clock edge")
        target = figures["step"] if stepped(schedule, index) else figures
        if cycle.kind == "read":
            target["reads"] += 1
            _read(signals, schedule, cycle, edge, stop, vdd, latch, reference, target)
        elif cycle.kind == "write":
            _write(signals, cycle, edge, stop, vdd, enable, target)
    if schedule.supply_steps and not figures["step"]["reads"]:
        raise MeasureError("the schedule steps the supply but no read is near a step")
    return figures


def _read(signals, schedule, cycle, edge, stop, vdd, latch, reference, figures):
    time = vector(signals, "time")
    strobe = crossing(time, latch, vdd / 2, edge, stop, True)
    if strobe is None:
        raise MeasureError(f"read of word {cycle.address} at {edge * 1e9:.2f} ns: LAT never rose")
    settled = stop - 1e-9
    # Q is judged against the supply at the end of the cycle, which a supply step may have moved
    final = sample(time, vector(signals, "vdd"), settled)
    for bit in range(gen_benches.BITS):
        expected = (cycle.data >> bit) & 1
        output = vector(signals, f"q{bit}")
        level = sample(time, output, settled)
        if abs(level - expected * final) > 0.1 * final:
            figures["errors"] += 1
        if (sample(time, output, edge) > vdd / 2) != bool(expected):
            target = 0.9 * final if expected else 0.1 * final
            reached = crossing(time, output, target, edge, stop, bool(expected))
            figures["access_ns"].append(((reached if reached is not None else stop) - edge) * 1e9)
        bitline = sample(time, vector(signals, gen_benches.column_net(bit, "rbl")), strobe)
        vref = sample(time, reference, strobe)
        if bit == 0:
            code, _ = schedule.setting(strobe)
            ideal = sample(time, vector(signals, "vdd"), strobe) * (1 - (code + 1) / 45)
            figures["vref_error_mv"].append((vref - ideal) * 1e3)
        figures["margin1_mv" if expected else "margin0_mv"].append((bitline - vref if expected else vref - bitline) * 1e3)
    wordline = vector(signals, f"xmacro.rwl{cycle.address}")
    opened = crossing(time, wordline, vdd / 2, edge, stop, True)
    if opened is None:
        raise MeasureError(f"read of word {cycle.address} at {edge * 1e9:.2f} ns: RWL never rose")
    window = (time >= opened) & (time <= strobe)
    # What the equaliser leaves is taken as RWL rises: EQ is fully on and the precharged RBL steers
    # the pair hardest. After that the residual follows the data, in the direction of the decision.
    if crossing(time, vector(signals, "xmacro.eq"), vdd / 2, opened, strobe, False) is None:
        raise MeasureError(f"read of word {cycle.address} at {edge * 1e9:.2f} ns: EQ did not fall before LAT")
    nets = gen_benches.SENSE_NETS
    for bit in gen_benches.PROBED_COLUMNS:
        expected = (cycle.data >> bit) & 1
        out1, out2, source, tail = (vector(signals, gen_benches.column_net(bit, "xsa." + nets[name]))
                                    for name in ("out1", "out2", "source", "tail"))
        difference = sample(time, out2, strobe) - sample(time, out1, strobe)
        figures["eq_diff_mv"].append(abs(sample(time, out2, opened) - sample(time, out1, opened)) * 1e3)
        figures["pair_diff_mv"].append((difference if expected else -difference) * 1e3)
        figures["vds_m1_mv"].append(float(numpy.min(out1[window] - source[window])) * 1e3)
        figures["vds_m2_mv"].append(float(numpy.min(out2[window] - source[window])) * 1e3)
        figures["vds_cascode_mv"].append(float(numpy.min(source[window] - tail[window])) * 1e3)
        figures["vds_source_mv"].append(float(numpy.min(tail[window])) * 1e3)


def _write(signals, cycle, edge, stop, vdd, enable, figures):
    time = vector(signals, "time")
    wordline = vector(signals, f"xmacro.wwl{cycle.address}")
    opened = crossing(time, wordline, vdd / 2, edge, stop, True)
    closed = crossing(time, wordline, vdd / 2, opened or edge, stop, False)
    released = crossing(time, enable, vdd / 2, opened or edge, stop, False)
    if opened is None or closed is None or released is None:
        raise MeasureError(f"write of word {cycle.address} at {edge * 1e9:.2f} ns: WWL or WDE did not pulse")
    figures["wde_after_wwl_ns"].append((released - closed) * 1e9)
    for bit in gen_benches.WATCHED_COLUMNS:
        expected = (cycle.data >> bit) & 1
        node = vector(signals, gen_benches.column_net(bit, f"xcell{cycle.address}.q"))
        before = sample(time, node, opened)
        if (before > vdd / 2) == bool(expected):
            continue
        target = 0.9 * vdd if expected else 0.1 * vdd
        done = crossing(time, node, target, opened, stop, bool(expected))
        figures["write_ns"].append(((done if done is not None else stop) - opened) * 1e9)


def report(figures):
    """Lines 'name = number'; the worst case where the row takes a worst."""
    worst = {"access_ns": max, "write_ns": max, "wde_after_wwl_ns": min, "pair_diff_mv": min, "eq_diff_mv": max,
             "vds_m1_mv": min, "vds_m2_mv": min, "vds_cascode_mv": min, "vds_source_mv": min,
             "margin1_mv": min, "margin0_mv": min}
    lines = [f"errors = {figures['errors']}"]
    for name, pick in worst.items():
        if not figures[name]:
            raise MeasureError(f"no value of {name} was measured")
        lines.append(f"{name} = {pick(figures[name]):.4f}")
    lines += [f"margin_mv = {min(figures['margin1_mv']):.4f}", f"margin_mv = {min(figures['margin0_mv']):.4f}"]
    lines += [f"vref_error_mv = {max(figures['vref_error_mv'], key=abs):.4f}"]
    lines += [f"vref_droop_mv = {-min(figures['vref_error_mv']):.4f}"]

    # reads through supply steps
    step = figures.get("step")
    if step and step["reads"]:
        for name in ("access_ns", "margin1_mv", "margin0_mv"):
            if not step[name]:
                raise MeasureError(f"no value of {name} was measured through a supply step")
        lines += [f"step_errors = {step['errors']}", f"step_access_ns = {max(step['access_ns']):.4f}",
                  f"step_margin_mv = {min(step['margin1_mv']):.4f}", f"step_margin_mv = {min(step['margin0_mv']):.4f}"]
    return lines


def settle_report(figures, schedule):
    """Read errors and the VREF error at the last reads after each planned wait."""
    reads = [index for index, cycle in enumerate(schedule.cycles) if cycle.kind == "read"]
    errors = [f"errors = {figures['errors']}"]
    names = ["start", "code0", "code0", "code7", "code7", "wake", "wake"]
    if not len(figures["vref_error_mv"]) == len(reads) == len(names):
        raise MeasureError(f"{len(figures['vref_error_mv'])} VREF samples for {len(reads)} reads")
    return errors + [f"vref_error_{name}_mv = {value:.4f}"
                     for name, value in zip(names, figures["vref_error_mv"]) if name != "start"]


def _levels(signals, when):
    """The sixteen Q levels at a time."""
    time = vector(signals, "time")
    return [sample(time, vector(signals, f"q{bit}"), when) for bit in range(gen_benches.BITS)]


def _wrong_bits(levels, data, vdd):
    return sum(abs(level - ((data >> bit) & 1) * vdd) > 0.1 * vdd for bit, level in enumerate(levels))


def start_errors(signals, when):
    """Cells whose Q is off the stored checkerboard at a time, against VDDA at that time.

    The standby and retention benches hold every cell at its word only through the operating point,
    so a cell that was held wrong, or flips once let go, shows here before any access is judged."""
    time = vector(signals, "time")
    level = sample(time, vector(signals, "xmacro.vdda"), when)
    if not level > 0.5:
        raise MeasureError(f"VDDA is {level:.3f} V at {when * 1e9:.1f} ns, too low to judge the cells")
    wrong = 0
    for row in range(gen_benches.WORDS):
        for bit in range(gen_benches.BITS):
            expected = (gen_benches.stored(row) >> bit) & 1
            node = vector(signals, gen_benches.column_net(bit, f"xcell{row}.q"))
            wrong += abs(sample(time, node, when) - expected * level) > 0.1 * level
    return int(wrong)


def retention_figures(signals, schedule, marks):
    """Errors, wake time, VDDA and the entry write's WDE margin of one run of the retention bench.

    Every cell off its stored word at the first clock edge counts an error. Reads after each wait
    are judged like the macro's. A held cycle counts an error for any wordline that rises in it and
    for any Q that does not hold the last read's data; before the first read, Q must keep the level
    it has at the end of the first cycle, since the output latches start from the operating point.
    Wake reads are not judged: the first of them from which every later read is right sets the wake
    time, counted from the fall of RET."""
    time = vector(signals, "time")
    supply = vector(signals, "vdd")
    clock = vector(signals, "clk")
    ret = vector(signals, "ret")
    lines = [vector(signals, f"xmacro.{kind}wl{row}") for kind in "rw" for row in range(gen_benches.WORDS)]
    figures = {"errors": 0, "wake": []}
    figures["start_errors"] = start_errors(signals, schedule.clock_rise(0))
    figures["errors"] += figures["start_errors"]
    woke = crossing(time, ret, sample(time, supply, 0.0) / 2, 0.0, schedule.clock_rise(marks["wake"]), False)
    if woke is None:
        raise MeasureError("RET did not fall before the wake")
    wake_reads = [index for index, cycle in enumerate(schedule.cycles) if cycle.kind == "wake_read"]
    if not wake_reads:
        raise MeasureError("the schedule has no wake reads")
    # the first read after the wait closes the wake
    closing = next(index for index in range(wake_reads[-1], len(schedule.cycles)) if schedule.cycles[index].kind == "read")
    held_q, last_read = None, None
    for index, cycle in enumerate(schedule.cycles):
        if cycle.kind == "wait":
            continue
        start = schedule.clock_rise(index)
        stop = start + schedule.period
        vdd = sample(time, supply, start)
        edge = crossing(time, clock, vdd / 2, start - schedule.period / 4, stop, True)
        if edge is None:
            raise MeasureError(f"cycle {index}: no clock edge")
        settled = stop - 1e-9
        if cycle.kind.startswith("held"):
            span = (time >= edge) & (time <= stop)
            figures["errors"] += sum(int(numpy.max(line[span]) > vdd / 2) for line in lines)
            now = _levels(signals, settled)
            if last_read is not None:
                figures["errors"] += _wrong_bits(now, last_read, vdd)
            elif held_q is None:
                held_q = now
            else:
                figures["errors"] += sum(abs(a - b) > 0.1 * vdd for a, b in zip(now, held_q))
            continue
        if cycle.kind not in ("read", "wake_read"):
            continue
        wrong = _wrong_bits(_levels(signals, settled), cycle.data, vdd)
        last_read = cycle.data
        if cycle.kind == "read":
            figures["errors"] += wrong
        if cycle.kind == "wake_read" or index == closing:
            figures["wake"].append(((edge - woke) * 1e9, wrong == 0))
    entry = schedule.clock_rise(marks["entry_write"])
    row = schedule.cycles[marks["entry_write"]].address
    vdd = sample(time, supply, entry)
    wordline = vector(signals, f"xmacro.wwl{row}")
    closed = crossing(time, wordline, vdd / 2, entry, entry + schedule.period, False)
    released = crossing(time, vector(signals, "xmacro.wde"), vdd / 2, entry, entry + schedule.period, False)
    if closed is None or released is None:
        raise MeasureError("the write that RET interrupts has no WWL or WDE pulse")
    figures["entry_wde_after_wwl_ns"] = (released - closed) * 1e9
    figures["vdda_start_v"] = sample(time, vector(signals, "xmacro.vdda"), schedule.clock_rise(0))
    return figures


def retention_report(figures):
    wake = figures["wake"]
    if not wake:
        raise MeasureError("no read after the wake")
    first = None
    for when, right in wake:
        if not right:
            first = None
        elif first is None:
            first = when
    lines = [f"errors = {figures['errors']}"]
    # with no right read at all, the wake is taken as the last read's time, so the row fails
    lines.append(f"wake_ns = {first if first is not None else wake[-1][0] + 1e3:.1f}")
    lines.append(f"entry_wde_after_wwl_ns = {figures['entry_wde_after_wwl_ns']:.4f}")
    lines.append(f"vdda_start_v = {figures['vdda_start_v']:.4f}")
    lines.append(f"start_errors = {figures['start_errors']}")
    return lines


SCHEDULES = {"macro": gen_benches.macro_schedule, "settle": gen_benches.settle_schedule, "timing": gen_benches.timing_schedule}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(SCHEDULES) + ["retention"])
    parser.add_argument("--raw", help="waveform file (default: BENCH.raw in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    raw = args.raw or os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{args.bench}.raw")
    try:
        signals = read_raw(raw)
        if args.bench == "retention":
            schedule, marks = gen_benches.retention_schedule()
            lines = retention_report(retention_figures(signals, schedule, marks))
        else:
            schedule = SCHEDULES[args.bench]()
            figures = macro_figures(signals, schedule)
            lines = settle_report(figures, schedule) if args.bench == "settle" else report(figures)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

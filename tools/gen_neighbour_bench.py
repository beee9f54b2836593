#!/usr/bin/env python3
"""Checkerboard read of the middle column of three drawn, abutted columns: bench, row netlist and figures."""

import argparse
import dataclasses
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import gen_benches  # noqa: E402
import gen_column_bench  # noqa: E402
import gen_top  # noqa: E402
from gen_benches import Cycle, Schedule  # noqa: E402
from measure import MeasureError, crossing, read_raw, sample, vector  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORDS = gen_benches.WORDS
BITS = gen_benches.BITS
ROW = "neighbour_row"
SIDES = ("L", "M", "R")
# Bits of the word held by the left, middle and right column
SIDE_BITS = {"L": 0, "M": 1, "R": 2}
MIDDLE_BIT = SIDE_BITS["M"]
LOAD_COLUMNS = range(len(SIDES), BITS)
# Column ports that every column keeps to itself; the rest are joined across the row by abutment
PER_COLUMN = ("WBL", "WBLB", "OUTP", "OUTN")
# Inner nets that the bench probes in each column
PROBED = ("RBL",)
FOLDER = ROOT / "build" / "neighbours"
EXTRACTED = FOLDER / "neighbours.spice"
WRAPPED = FOLDER / f"{ROW}.spice"
# The same row with every capacitor between two columns left out, the reference for the coupling's cost
UNCOUPLED = FOLDER / f"{ROW}_uncoupled.spice"
PITCH_UM = 4.6
COLUMN_SCHEMATIC = ROOT / "spice" / "hinread_column.spice"
SCALES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class RowError(ValueError):
    pass


# Row netlist

def column_ports(text):
    """Port names of the hinread_column subcircuit, in order."""
    lines = []
    for line in text.splitlines():
        if lines and line.startswith("+"):
            lines.append(line[1:])
        elif lines:
            break
        elif re.match(r"\.subckt\s+hinread_column\s", line, re.IGNORECASE):
            lines.append(line.split(None, 2)[2])
    if not lines:
        raise RowError("no .subckt hinread_column in the column schematic")
    return " ".join(lines).split()


def cards(text):
    """Device and capacitor cards of a flat Magic netlist, as (kind, tokens), continuation lines joined."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r"\s\$", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise RowError(f"line {number}: continuation with no card before it")
            found[-1][1].extend(line[1:].split())
            continue
        if line.lower().startswith((".subckt", ".ends")):
            raise RowError(f"line {number}: the row netlist must be flat, found '{line.split()[0]}'")
        if line.lower() == ".end":
            continue
        kind = line[0].upper()
        if kind not in "XC":
            raise RowError(f"line {number}: unexpected card '{line[:40]}'")
        found.append((kind, line.split()))
    if not any(kind == "X" for kind, _ in found):
        raise RowError("the row netlist holds no device")
    return found


def node_count(kind, tokens):
    """How many of a card's tokens after its name are nodes."""
    if kind == "C":
        if len(tokens) < 4:
            raise RowError(f"unreadable capacitor: {' '.join(tokens)}")
        return 2
    plain = [token for token in tokens[1:] if "=" not in token]
    if len(plain) < 2:
        raise RowError(f"unreadable device: {' '.join(tokens)}")
    return len(plain) - 1


def farads(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)([afpnum]?)", text, re.IGNORECASE)
    if not match:
        raise RowError(f"not a capacitance: {text}")
    return float(match[1]) * SCALES[match[2].lower()]


def row_nets(found):
    nets = set()
    for kind, tokens in found:
        nets.update(tokens[1:1 + node_count(kind, tokens)])
    return nets


def row_ports(ports):
    """Ports of the wrapped row: a per-column port once for each column, a shared one once."""
    result = []
    for port in ports:
        result += [f"{side}_{port}" for side in SIDES] if port in PER_COLUMN else [port]
    return result


def renaming(nets, ports):
    """{netlist name: name in the wrapper} for every net, with the shared ports under their bare names."""
    known = {net.lower(): net for net in nets}
    names = {}
    for port in ports:
        present = [f"{side}_{port}" for side in SIDES if f"{side}_{port}".lower() in known]
        if port in PER_COLUMN or port in PROBED:
            missing = sorted({f"{side}_{port}" for side in SIDES} - set(present))
            if missing:
                raise RowError(f"the row netlist has no net {', '.join(missing)}")
            continue
        if not present:
            raise RowError(f"the shared net {port} is in the row netlist under none of "
                           f"{', '.join(side + '_' + port for side in SIDES)}")
        if len(present) > 1:
            raise RowError(f"the shared net {port} is ambiguous: the row netlist holds {', '.join(present)}, "
                           "which abutment should have joined")
        if port.lower() in known:
            raise RowError(f"the row netlist already holds a net {known[port.lower()]}, so {present[0]} can't be renamed")
        names[known[present[0].lower()]] = port
    for net in nets:
        names.setdefault(net, net.replace("/", "_"))
    seen = {}
    for old, new in names.items():
        if new.lower() in seen:
            raise RowError(f"the nets {seen[new.lower()]} and {old} would both be named {new}")
        seen[new.lower()] = old
    return names


def between_columns(tokens, side):
    """True for a capacitor between nets of two different columns; side(net) gives L, M, R or S (shared)."""
    sides = {side(net) for net in tokens[1:3]}
    if not sides <= set(SIDES) | {"S"}:
        raise RowError(f"no column known for a net of {' '.join(tokens[:3])}")
    return "S" not in sides and len(sides) == 2


def wrap(text, ports, side=None):
    """The flat row netlist as the subcircuit neighbour_row, and the farads left out.

    With side, every capacitor between nets of two different columns is left out.
    """
    found = cards(text)
    names = renaming(row_nets(found), list(ports) + list(PROBED))
    body = []
    removed = 0.0
    for kind, tokens in found:
        if side and kind == "C" and between_columns(tokens, side):
            removed += farads(tokens[3])
            continue
        count = node_count(kind, tokens)
        nodes = [names[node] for node in tokens[1:1 + count]]
        body.append(" ".join([tokens[0], *nodes, *tokens[1 + count:]]))
    header = [f"* {ROW}: three abutted hinread columns extracted by Magic, capacitance only",
              "* Generated by tools/gen_neighbour_bench.py wrap; do not edit by hand."]
    if side:
        header.append(f"* Without the {removed * 1e15:.3f} fF between columns.")
    header.append(f".subckt {ROW} {' '.join(row_ports(ports))}")
    return "\n".join(header + body + [f".ends {ROW}"]) + "\n", removed


def column_of(ext_text, pitch_um=PITCH_UM):
    """side(net) for the row, from Magic's .ext: L, M or R by label or place, S for a shared net."""
    sys.path.insert(0, str(ROOT / "layout"))
    import neighbours

    scale = re.search(r"^scale \d+ \d+ (\d+)", ext_text, re.M)
    if not scale:
        raise RowError("the .ext file has no scale record")
    # Magic's length unit is lscale in 1e-5 centimicrons, so 1e8 / lscale of them make one um
    pitch = pitch_um * 1e8 / int(scale[1])
    groups, places = neighbours.aliases(ext_text), neighbours.places(ext_text)

    def side(net):
        try:
            return neighbours.side_of(net, groups, places, pitch)
        except ValueError as error:
            raise RowError(str(error)) from None

    return side


# Bench

@dataclasses.dataclass(frozen=True)
class Read:
    cycle: int
    case: str
    # Data of the cells of the even and odd load columns in the row being read
    even: int
    odd: int


def load_group(data, parity):
    levels = {(data >> bit) & 1 for bit in LOAD_COLUMNS if bit % 2 == parity}
    if len(levels) != 1:
        raise ValueError(f"the {'even' if parity == 0 else 'odd'} load columns differ in the word {data:#06x}")
    return levels.pop()


def schedule():
    """Every word written with the checkerboard, then two reads of each state, the middle bit alternating.

    Words 0 and 14 hold 0x5555 and words 1 and 15 0xAAAA, and each read of a stored 1 follows one of a 0.
    """
    cycles = [Cycle("idle")] * 2
    cycles += [Cycle("write", word, gen_benches.checkerboard(word)) for word in range(WORDS)]
    reads = []
    for word in (WORDS - 2, 1, 0, WORDS - 1):
        data = gen_benches.checkerboard(word)
        state = "one" if (data >> MIDDLE_BIT) & 1 else "zero"
        reads.append(Read(len(cycles), f"{state}_word{word}", load_group(data, 0), load_group(data, 1)))
        cycles.append(Cycle("read", word, data))
    return Schedule("neighbours", 20e-9, tuple(cycles), 11e-9), tuple(reads)


def gate_loads(rows):
    count = len(LOAD_COLUMNS)
    lines = [f"* Gates of the other {count} columns, each device the width of {count}. On a WWL one device stands",
             "* for the access devices on the cells' low nodes, whose channel forms, and one for those on the",
             "* high nodes, which stay off while WBL and WBLB idle high."]
    for row in range(WORDS):
        lines += [gen_column_bench.gate(f"wwl{row}_low", "0", f"wwl{row}", "nfet", 0.55 * count),
                  gen_column_bench.gate(f"wwl{row}_high", "vdd", f"wwl{row}", "nfet", 0.55 * count)]
    lines.append("* read access gates on the word lines that the bench never raises")
    lines += [gen_column_bench.gate(f"rwl{row}", "0", f"rwl{row}", "nfet", 0.42 * count)
              for row in range(WORDS) if row not in rows]
    lines += [f"* WDE into the {count} write drivers: pull-ups, the pull-downs that write a 0, the idle pull-downs",
              gen_column_bench.gate("wde_up", "vdd", "wde", "pfet", 2 * count),
              gen_column_bench.gate("wde_down", "0", "wde", "nfet", 2 * count),
              gen_column_bench.gate("wde_idle", "vdd", "wde", "nfet", 2 * count)]
    return lines


def bench_node(port):
    """Bench net on a port of the wrapped row."""
    match = re.fullmatch(r"([LMR])_(\w+)", port)
    if match and match[2] in PER_COLUMN:
        return f"{match[2].lower()}{SIDE_BITS[match[1]]}"
    return {"VDDA": "vdd", "VDD": "vdd", "VSS": "0"}.get(port, port.lower())


def circuit(rows, ports):
    pins_d = " ".join(f"d{bit}" for bit in range(BITS))
    registered = " ".join(f"dr{bit}" for bit in range(BITS))
    lines = ["* control, decoder, reference and bias of the macro; the ladder and bias sleep on the control's",
             "* SLEEP_IDLE",
             f"xctrl clk en we a0 a1 a2 a3 {pins_d} sleep ret ar0 ar1 ar2 ar3 {registered} pre_b tail eq lat rdp wrp "
             "wde sleep_idle ret_idle vdd 0 hinread_control",
             f"xdec ar0 ar1 ar2 ar3 rdp wrp {gen_column_bench.ports('rwl')} {gen_column_bench.ports('wwl')} vdd 0 "
             "hinread_rowdec",
             "xladder ref0 ref1 ref2 sleep_idle pre_b vref vdd 0 hinread_ladder",
             "xbias sleep_idle vbn vbc vdd 0 hinread_bias", "",
             "* three drawn columns, bits 0 to 2, with the victim in the middle",
             f"xrow {' '.join(bench_node(port) for port in row_ports(ports))} {ROW}"]
    for bit in SIDE_BITS.values():
        lines += [f"xwd{bit} dr{bit} wde wbl{bit} wblb{bit} vdd 0 hinread_wdriver",
                  f"xq{bit} outp{bit} outn{bit} q{bit} vdd 0 hinread_qlatch",
                  f"c_q{bit} q{bit} 0 {gen_benches.Q_LOAD}"]
    lines += ["", f"* the other {len(LOAD_COLUMNS)} columns"]
    read_lines = " ".join(f"rwl{row}" for row in rows)
    for bit in LOAD_COLUMNS:
        group = "even" if bit % 2 == 0 else "odd"
        lines.append(f"xload{bit} {read_lines} pre_b tail eq lat vref vbn vbc qb_{group} vdd 0 load_column")
    lines += [""] + gate_loads(rows)
    lines += ["", "* estimated wire loads across the array, as in the top level"]
    lines += [f"cwr{row} rwl{row} 0 12f" for row in range(WORDS)]
    lines += [f"cww{row} wwl{row} 0 12f" for row in range(WORDS)]
    lines += [f"cw_{net} {net} 0 12f" for net in ("pre_b", "tail", "eq", "lat", "wde")]
    lines += [f"cw_dr{bit} dr{bit} 0 8f" for bit in range(BITS)]
    lines += ["cw_vref vref 0 15f", f"xtail_compensation tail vref {gen_top.TAIL_COMPENSATION}"]
    return lines


SAVED = (["clk", "vdd", "lat", "vref", f"xladder.string{gen_column_bench.REFERENCE_TAP}"]
         + [f"xrow.{side.lower()}_rbl" for side in SIDES] + [f"q{bit}" for bit in SIDE_BITS.values()])
HEADER = "* Generated by tools/gen_neighbour_bench.py; do not edit by hand."
BLOCKS = ["senseamp", "inv", "nand2", "nand3", "nor2", "dff", "dffr", "delay", "predrv", "drv", "control", "rowdec",
          "ladder", "bias", "wdriver", "qlatch"]


def deck(ports=None):
    ports = ports or column_ports(COLUMN_SCHEMATIC.read_text())
    timing, reads = schedule()
    nodes = " ".join(f"v({node})" for node in SAVED)
    lines = ["hinread middle column of three drawn columns, checkerboard read", HEADER,
             f"* The row subcircuit {ROW} comes from the sign-off configuration, as wrapped from the",
             "* extraction of three abutted columns.",
             *(f".include spice/hinread_{block}.spice" for block in BLOCKS),
             ".option num_threads=1 klu", ""]
    rows = gen_column_bench.read_rows(timing, reads)
    lines += gen_column_bench.load_column(rows) + [""]
    lines += gen_benches.supply(timing) + [""] + gen_benches.input_sources(timing) + [""]
    lines += gen_benches.static_pins(timing.settings) + [""]
    lines += gen_column_bench.load_data_sources(timing, reads) + [""]
    lines += circuit(rows, ports)
    lines += ["", "* 1 ns output step, which also caps the internal step between edges",
              f".tran 1n {timing.stop:.4e}", "",
              ".control", f"save {nodes}", "run", "set filetype=binary", f"write neighbours.raw {nodes}", ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# Figures

def read_figures(signals, timing, reads):
    """Middle column's margin, the neighbours' fall and the three Q levels of every read, in schedule order."""
    time = vector(signals, "time")
    supply = vector(signals, "vdd")
    clock = vector(signals, "clk")
    latch = vector(signals, "lat")
    reference = vector(signals, "vref")
    bitlines = {side: vector(signals, f"xrow.{side.lower()}_rbl") for side in SIDES}
    outputs = {bit: vector(signals, f"q{bit}") for bit in SIDE_BITS.values()}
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
        stored = (cycle.data >> MIDDLE_BIT) & 1
        difference = sample(time, bitlines["M"], strobe) - sample(time, reference, strobe)
        fall = min(sample(time, bitlines[side], edge) - sample(time, bitlines[side], strobe) for side in "LR")
        settled = stop - 1e-9
        final = sample(time, supply, settled)
        wrong = [bit for bit, output in outputs.items()
                 if abs(sample(time, output, settled) - ((cycle.data >> bit) & 1) * final) > 0.1 * final]
        results.append({"case": entry.case, "data": stored, "margin_mv": (difference if stored else -difference) * 1e3,
                        "neighbour_fall_mv": fall * 1e3, "wrong": wrong})
    return results


def report(results):
    """Lines 'name = number': every read's margin, the least for each state, the neighbours' fall, errors."""
    if not results:
        raise MeasureError("no read was measured")
    states = {1: [], 0: []}
    lines = []
    for result in results:
        states[result["data"]].append(result["margin_mv"])
        lines.append(f"margin_{result['case']}_mv = {result['margin_mv']:.4f}")
    if not states[0] or not states[1]:
        raise MeasureError("the reads do not hold both data states")
    lines += [f"margin1_mv = {min(states[1]):.4f}", f"margin0_mv = {min(states[0]):.4f}"]
    lines += [f"margin_mv = {min(states[data]):.4f}" for data in (1, 0)]
    falls = [result["neighbour_fall_mv"] for result in results if result["data"]]
    lines += [f"neighbour_fall_mv = {min(falls):.4f}", f"errors = {sum(len(result['wrong']) for result in results)}"]
    return lines


def figures(path):
    """{name: [values]} from lines 'name = number'; any other line fails."""
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: no such figure log")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*", line)
        if not match:
            raise MeasureError(f"{path}: unreadable line '{line}'")
        try:
            found.setdefault(match[1], []).append(float(match[2]))
        except ValueError:
            raise MeasureError(f"{path}: unreadable number in '{line}'") from None
    for name in ("margin1_mv", "margin0_mv", "errors"):
        if name not in found:
            raise MeasureError(f"{path}: no figure {name}")
    return found


def comparison(row, uncoupled, column):
    """Table lines: the middle column beside its neighbours, without the coupling, alone, and the coupling's cost."""
    rows = [("beside the drawn neighbours", row), ("same, no capacitance between columns", uncoupled),
            ("single column, column bench", column)]
    lines = [f"{'middle column':38s} {'stored 1, mV':>13s} {'stored 0, mV':>13s} {'errors':>7s}"]
    for name, found in rows:
        lines.append(f"{name:38s} {found['margin1_mv'][0]:13.2f} {found['margin0_mv'][0]:13.2f} "
                     f"{found['errors'][0]:7.0f}")
    lines.append(f"{'cost of the coupling':38s} {row['margin1_mv'][0] - uncoupled['margin1_mv'][0]:+13.2f} "
                 f"{row['margin0_mv'][0] - uncoupled['margin0_mv'][0]:+13.2f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command")
    commands.add_parser("deck", help="write bench/neighbours.sp (the default)")
    wrapping = commands.add_parser("wrap", help="wrap the extracted row as neighbour_row, with and without coupling")
    wrapping.add_argument("--netlist", default=str(EXTRACTED))
    wrapping.add_argument("--out", default=str(WRAPPED))
    wrapping.add_argument("--uncoupled", default=str(UNCOUPLED))
    measuring = commands.add_parser("measure", help="figures of a run, from neighbours.raw in $SIGNOFF_DIR")
    measuring.add_argument("--raw")
    comparing = commands.add_parser("compare", help="the middle column's figures against the uncoupled row's and "
                                                    "the single column's")
    comparing.add_argument("row_log")
    comparing.add_argument("uncoupled_log")
    comparing.add_argument("column_log")
    args = parser.parse_args(argv)

    try:
        if args.command == "wrap":
            netlist = pathlib.Path(args.netlist)
            ext = netlist.with_suffix(".ext")
            for path in (netlist, ext):
                if not path.exists():
                    raise RowError(f"{path} is missing; run make neighbours")
            text, ports = netlist.read_text(), column_ports(COLUMN_SCHEMATIC.read_text())
            coupled, _ = wrap(text, ports)
            uncoupled, removed = wrap(text, ports, column_of(ext.read_text()))
            if removed <= 0:
                raise RowError("no capacitor lies between two columns, so this is not a row of abutted columns")
            for path, content in ((args.out, coupled), (args.uncoupled, uncoupled)):
                pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
                pathlib.Path(path).write_text(content)
            print(f"{ROW}: {removed * 1e15:.3f} fF between columns, left out of {args.uncoupled}")
        elif args.command == "measure":
            raw = args.raw or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "neighbours.raw")
            timing, reads = schedule()
            print("\n".join(report(read_figures(read_raw(raw), timing, reads))))
        elif args.command == "compare":
            logs = (args.row_log, args.uncoupled_log, args.column_log)
            print("\n".join(comparison(*(figures(log) for log in logs))))
        else:
            (ROOT / "bench" / "neighbours.sp").write_text(deck())
    except (RowError, MeasureError) as error:
        print(f"gen_neighbour_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

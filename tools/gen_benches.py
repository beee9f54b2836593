#!/usr/bin/env python3
"""Type out the whole-macro benches (bench/macro.sp, power.sp, leakage.sp, settle.sp) and their schedules."""

import dataclasses
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORDS = 16
BITS = 16
ALL_ONES = (1 << BITS) - 1

EDGE = 100e-12
SOURCE_OHMS = 500
Q_LOAD = "20f"
REFERENCE_CODE = 3

# Cells whose storage node the macro bench records for the write time: both ends of every row
WATCHED_COLUMNS = (0, BITS - 1)
# Columns whose sense amplifier internals the macro bench records
PROBED_COLUMNS = (0, BITS - 1)
# Sense amplifier nets: pair outputs (M1 side, M2 side), common source, tail mid node
SENSE_NETS = {"out1": "diode", "out2": "out", "source": "common", "tail": "source"}


def column_net(bit, path):
    """A net inside column bit, by its path in the column's schematic (xsa.diode, xcell3.q, rbl).

    The column is simulated as its flat extracted netlist, in which xsa/diode is the net xsa_diode.
    The sign-off command renames such nets only below an instance in the deck itself, and the columns
    sit one level further down, inside the macro, so the decks name them in the flat form.
    """
    return f"xmacro.xcol{bit}." + path.replace(".", "_")


@dataclasses.dataclass(frozen=True)
class Cycle:
    # idle, write, read or wait (no clock edge); held_write, held_read and held_idle drive the pins of a
    # cycle while SLEEP or RET blocks it; wake_read is a read inside the wait after a wake, not an error if wrong
    kind: str
    address: int = 0
    data: int = 0  # written data, or the data a read must return


@dataclasses.dataclass(frozen=True)
class Schedule:
    name: str
    period: float
    cycles: tuple
    first_edge: float
    supply_steps: tuple = ()  # (time, 1 for the stepped level or 0 for the corner's vdd)
    # (time, reference code, sleep) or (time, reference code, sleep, ret) from that time on
    settings: tuple = ((0.0, REFERENCE_CODE, 0),)
    # the first fast_count cycles run at fast_period (the power bench's fill), the rest at period
    fast_count: int = 0
    fast_period: float = 20e-9

    def setting(self, when):
        """Reference code and sleep level in force at a time."""
        return [entry for entry in self.settings if entry[0] <= when][-1][1:3]

    def clock_rise(self, index):
        fast = min(index, self.fast_count)
        return self.first_edge + fast * self.fast_period + (index - fast) * self.period

    def cycle_period(self, index):
        return self.fast_period if index < self.fast_count else self.period

    @property
    def stop(self):
        return self.clock_rise(len(self.cycles))


def checkerboard(address):
    return 0x5555 if address % 2 == 0 else 0xAAAA


# Supply steps inside the sense window start this long after CLK. The windows from PRE_B to LAT
# run 1.1 to 1.4 ns (ff), 1.4 to 2.3 ns (tt) and 2.2 to 3.5 ns (ss), so the sweep crosses each of them.
WINDOW_STEPS = (1.2e-9, 1.8e-9, 2.4e-9, 3.0e-9)


# Back-to-back reads of the all-zeros word, where all sixteen sense amplifiers draw on VREF at once.
# Runs of 32 such reads (cm_m_plain_tt, cm_m_plain_ss) put VREF furthest below its tap at the second
# read at tt (7.80 mV) and the first at ss (6.40 mV), against 1.9 to 3.0 mV for the checkerboard.
# Over the rest it rose by 1.3 and 2.2 mV rather than building up, so four are kept.
DROOP_READS = 4


def macro_schedule():
    """The checkerboard and its inverse written to every word and read back, the all-zeros word read
    back to back, the all-ones word, then reads through supply steps 5 ns before CLK and across the
    sense window.

    Each step moves the supply during one read and the next step moves it back during the next, so
    every offset is seen in both directions, on the all-ones and all-zeros words as on the checkerboard.
    The idle cycle ahead of the steps keeps the first step out of the last read without one."""
    cycles = [Cycle("idle")] * 3
    cycles += [Cycle("write", word, checkerboard(word)) for word in range(WORDS)]
    cycles += [Cycle("read", word, checkerboard(word)) for word in range(WORDS)]
    cycles += [Cycle("write", word, checkerboard(word) ^ ALL_ONES) for word in range(WORDS)]
    cycles += [Cycle("read", word, checkerboard(word) ^ ALL_ONES) for word in range(WORDS)]
    cycles += [Cycle("write", 0, 0)] + [Cycle("read", 0, 0)] * DROOP_READS
    cycles += [Cycle("write", 1, ALL_ONES), Cycle("read", 1, ALL_ONES)]

    # words 2 and 3 still hold the inverse checkerboard
    cycles += [Cycle("idle")]
    before = len(cycles)
    cycles += [Cycle("read", 3, 0x5555), Cycle("read", 2, 0xAAAA)]
    inside = len(cycles)
    for _ in WINDOW_STEPS:
        cycles += [Cycle("read", 1, ALL_ONES), Cycle("read", 0, 0x0000)]
    cycles += [Cycle("read", 3, 0x5555)]
    schedule = Schedule("macro", 20e-9, tuple(cycles), 11e-9)

    steps = [(schedule.clock_rise(before) - 5e-9, 1), (schedule.clock_rise(before + 1) - 5e-9, 0)]
    for number, offset in enumerate(WINDOW_STEPS):
        read = inside + 2 * number
        steps += [(schedule.clock_rise(read) + offset, 1), (schedule.clock_rise(read + 1) + offset, 0)]
    return dataclasses.replace(schedule, supply_steps=tuple(steps))


def timing_schedule():
    """A short read test: one word of each pattern written and read back, for timing and design runs."""
    words = (0x5555, 0xAAAA, 0x0000, ALL_ONES)
    cycles = [Cycle("idle")] * 2
    cycles += [Cycle("write", word, data) for word, data in enumerate(words)]
    cycles += [Cycle("read", word, data) for word, data in enumerate(words)]
    return Schedule("timing", 20e-9, tuple(cycles), 11e-9)


def settle_schedule():
    """Reads a planned wait of 1 us after REF steps 3 to 0 to 7 and after SLEEP falls; no clock while waiting."""
    wait = [Cycle("wait")] * 50
    cycles = [Cycle("idle")] * 2 + [Cycle("write", 0, 0x5555), Cycle("write", 1, 0xAAAA), Cycle("read", 0, 0x5555)]
    marks = {}
    marks["code0"] = len(cycles)
    cycles += wait + [Cycle("read", 1, 0xAAAA), Cycle("read", 0, 0x5555)]
    marks["code7"] = len(cycles)
    cycles += wait + [Cycle("read", 1, 0xAAAA), Cycle("read", 0, 0x5555)]
    marks["sleep"] = len(cycles)
    cycles += [Cycle("wait")] * 25
    marks["wake"] = len(cycles)
    cycles += wait + [Cycle("read", 1, 0xAAAA), Cycle("read", 0, 0x5555)]
    schedule = Schedule("settle", 20e-9, tuple(cycles), 11e-9)
    before = lambda mark: schedule.clock_rise(marks[mark]) - 10e-9
    settings = ((0.0, REFERENCE_CODE, 0), (before("code0"), 0, 0), (before("code7"), 7, 0),
                (before("sleep"), REFERENCE_CODE, 1), (before("wake"), REFERENCE_CODE, 0))
    return dataclasses.replace(schedule, settings=settings)


def power_schedule():
    # Reads of checkerboard words alternate with writes of the inverse, so every written cell flips
    measured = []
    for index in range(10):
        word = index
        if index % 2 == 0:
            measured.append(Cycle("read", word, checkerboard(word)))
        else:
            measured.append(Cycle("write", word, checkerboard(word) ^ ALL_ONES))
    # The cells are held at the checkerboard through the operating point, so the fill writes only the
    # last word, which leaves D, the data registers and the write bitlines as a write of every word
    # would. It runs at the 20 ns cycle, which the macro bench already proves.
    fill = [Cycle("idle")] * 2 + [Cycle("write", WORDS - 1, checkerboard(WORDS - 1))]
    return Schedule("power", 50e-9, tuple(fill + measured), 11e-9, fast_count=len(fill)), len(fill)


ACCESSES = ("read", "write", "held_read", "held_write", "wake_read")


def pin_levels(schedule):
    """Per-cycle level of every input pin, applied half a period before that cycle's clock edge."""
    levels = []
    previous = {"EN": 0, "WE": 0, **{f"A{bit}": 0 for bit in range(4)}, **{f"D{bit}": 0 for bit in range(BITS)}}
    for cycle in schedule.cycles:
        now = dict(previous)
        now["EN"] = int(cycle.kind in ACCESSES)
        if now["EN"]:
            now["WE"] = int(cycle.kind in ("write", "held_write"))
            now.update({f"A{bit}": (cycle.address >> bit) & 1 for bit in range(4)})
        if cycle.kind in ("write", "held_write"):
            now.update({f"D{bit}": (cycle.data >> bit) & 1 for bit in range(BITS)})
        levels.append(now)
        previous = now
    return levels


def pwl(points):
    return "PWL(" + " ".join(f"{time:.4e} {level}" for time, level in points) + ")"


def input_sources(schedule):
    lines = ["* inputs through a source impedance, 100 ps edges, changed on the clock's falling edge"]
    levels = pin_levels(schedule)
    for pin in levels[0]:
        points, old = [(0, "0")], 0
        for index, level in enumerate(levels):
            new = level[pin]
            if new != old:
                when = schedule.clock_rise(index) - schedule.cycle_period(max(index - 1, 0)) / 2
                points += [(when, "{%s}" % ("vdd" if old else "0")), (when + EDGE, "{%s}" % ("vdd" if new else "0"))]
                old = new
        if len(points) == 1:
            points = [(0, "{%s}" % ("vdd" if old else "0"))]
        else:
            points[0] = (0, "{0}")
        lines.append(f"v_{pin.lower()} s_{pin.lower()} 0 {pwl(points)}")
        lines.append(f"r_{pin.lower()} s_{pin.lower()} {pin.lower()} {SOURCE_OHMS}")
    clock = [(0, "{0}")]
    for index, cycle in enumerate(schedule.cycles):
        if cycle.kind == "wait":
            continue
        rise = schedule.clock_rise(index)
        fall = rise + schedule.cycle_period(index) / 2
        clock += [(rise, "{0}"), (rise + EDGE, "{vdd}"), (fall, "{vdd}"), (fall + EDGE, "{0}")]
    lines.append(f"v_clk s_clk 0 {pwl(clock)}")
    lines.append(f"r_clk s_clk clk {SOURCE_OHMS}")
    return lines


def static_pins(settings):
    """REF, SLEEP and RET, which the macro does not register, from a list of (time, code, sleep[, ret])."""
    lines = ["* static pins: reference code, sleep and retention"]
    levels = {f"ref{bit}": [(entry[0], (entry[1] >> bit) & 1) for entry in settings] for bit in range(3)}
    levels["sleep"] = [(entry[0], entry[2]) for entry in settings]
    levels["ret"] = [(entry[0], entry[3] if len(entry) > 3 else 0) for entry in settings]
    for pin, steps in levels.items():
        points, old = [(0, "{%s}" % ("vdd" if steps[0][1] else "0"))], steps[0][1]
        for time, new in steps[1:]:
            if new != old:
                points += [(time, "{%s}" % ("vdd" if old else "0")), (time + EDGE, "{%s}" % ("vdd" if new else "0"))]
                old = new
        source = pwl(points) if len(points) > 1 else points[0][1]
        lines += [f"v_{pin} s_{pin} 0 {source}", f"r_{pin} s_{pin} {pin} {SOURCE_OHMS}"]
    return lines


# The stepped supply stays inside 1.62 to 1.98 V: 180 mV down from the top half, up from the bottom half
STEPPED = "{vdd > 1.79 ? vdd - 0.18 : vdd + 0.18}"


def supply(schedule):
    if not schedule.supply_steps:
        return ["v_dd vdd 0 {vdd}"]
    points, level = [(0, "{vdd}")], "{vdd}"
    for time, stepped in schedule.supply_steps:
        new = STEPPED if stepped else "{vdd}"
        points += [(time, level), (time + 1e-9, new)]
        level = new
    return [f"v_dd vdd 0 {pwl(points)}"]


def macro_instance():
    pins = ("clk en we " + " ".join(f"a{bit}" for bit in range(4)) + " " + " ".join(f"d{bit}" for bit in range(BITS)) + " "
            + " ".join(f"q{bit}" for bit in range(BITS)) + " ref0 ref1 ref2 sleep ret vdd 0")
    lines = [f"xmacro {pins} hinread"]
    lines += [f"c_q{bit} q{bit} 0 {Q_LOAD}" for bit in range(BITS)]
    return lines


def macro_saves():
    nodes = ["clk", "vdd", "xmacro.lat", "xmacro.vref", "xmacro.wde", "xmacro.eq", "xmacro.tail", "xmacro.pre_b",
             "xmacro.vbn", "xmacro.vbc", "xmacro.rdp", "xmacro.xctrl.clock", "xmacro.xctrl.read", "xmacro.sp0",
             "xmacro.sn0"]
    nodes += [f"q{bit}" for bit in range(BITS)]
    nodes += [column_net(bit, "rbl") for bit in range(BITS)]
    nodes += [f"xmacro.wwl{row}" for row in range(WORDS)] + [f"xmacro.rwl{row}" for row in range(WORDS)]
    nodes += [column_net(bit, f"xcell{row}.q") for bit in WATCHED_COLUMNS for row in range(WORDS)]
    nodes += [column_net(bit, f"xsa.{net}") for bit in PROBED_COLUMNS for net in SENSE_NETS.values()]
    return nodes


HEADER = "* Generated by tools/gen_benches.py; do not edit by hand."
# Levels above the leaf cells, which the sign-off configuration supplies itself
PARENTS = ["hinread_bitcell", "hinread_column", "hinread_control", "hinread_rowdec", "hinread"]
INCLUDES = [f".include spice/{name}.spice" for name in PARENTS]


def macro_deck(schedule, title):
    nodes = " ".join(f"v({node})" for node in macro_saves())
    lines = [title, HEADER, *INCLUDES, ".option num_threads=1 klu", ""]
    lines += supply(schedule) + [""] + input_sources(schedule) + [""] + static_pins(schedule.settings) + [""]
    lines += macro_instance() + ["", f".tran 1n {schedule.stop:.4e}", "", ".control", f"save {nodes}", "run",
                                 "rusage all", "set filetype=binary", f"write {schedule.name}.raw {nodes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def power_deck():
    schedule, fill = power_schedule()
    start, stop = schedule.clock_rise(fill), schedule.stop
    lines = ["hinread power at 20 MHz, alternating read and write", HEADER,
             "* Every cell starts with the checkerboard, so none rests at its trip point.",
             *INCLUDES, ".option num_threads=1 klu", ""]
    lines += cell_states("{vdd}") + [""]
    lines += supply(schedule) + [""] + input_sources(schedule) + [""] + static_pins(schedule.settings) + [""]
    lines += macro_instance() + ["", f".tran 1n {stop:.4e}", "",
                                 ".control", "save i(v_dd) v(vdd)", "run", "rusage all",
                                 f"meas tran supply_current avg i(v_dd) from={start:.4e} to={stop:.4e}",
                                 "let power_uw = -supply_current * v(vdd)[0] * 1e6",
                                 "echo \"power_uw = $&power_uw\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Accesses that SLEEP or RET must block, four cycles that repeat: two writes of different data, a read
# and an idle cycle, so that CLK, EN, WE, A and D all toggle
HELD = (Cycle("held_write", 3, 0x1234), Cycle("held_read", 12), Cycle("held_write", 9, 0xEDCB), Cycle("held_idle"))


def held_cycles(count, first=0):
    return [HELD[index % len(HELD)] for index in range(first, first + count)]


def held_window(schedule, first):
    """Start and end of a current average over whole periods of the held pattern from cycle first.

    Each pin's edges couple charge onto the supply through the gates' overlap capacitance, tens of fC
    an edge, against a few fC a cycle of leakage. The window starts and ends 1 ns after a clock edge
    with every pin at the same level, so what the edges put on the supply they take back inside it."""
    periods = 0
    while first + (periods + 1) * len(HELD) < len(schedule.cycles) and all(
            schedule.cycles[index].kind.startswith("held") for index in range(first, first + (periods + 1) * len(HELD) + 1)):
        periods += 1
    if not periods:
        raise ValueError("no whole period of held cycles after the start of the window")
    return schedule.clock_rise(first) + 1e-9, schedule.clock_rise(first + periods * len(HELD)) + 1e-9


def stored(word):
    """Data that the standby and retention benches set into every cell before the run."""
    return checkerboard(word)


# The holds let go this long into the run, well before the inputs first move at 1 ns
HOLD_RELEASE = 10e-12


def cell_states(high, supply=None):
    """Every cell's Q held at its stored word through the operating point, a one at the level high.

    The holds are behavioural sources of 1 S to each level, scaled by v(hold), which falls to 0 V
    10 ps into the run and leaves neither current nor conductance behind. .ic set the same levels
    until now, but ngspice applies .ic by clearing each held node's row of the matrix, a search over
    every one of the macro's 27629 equations for each of the 257 nodes at every Newton iteration.
    That made an iteration of the operating point about 0.5 s instead of 16 ms, and the retention
    bench needs about 1900 of them in gmin stepping at sf (runs before_retention_sf, opx_ret_sf_opgmin).
    Holds of 1 mS failed gmin stepping, which starts at 1 mS on every node (runs ops2_ret_tt,
    ops3_leak_tt).

    A high Q is held at the cells' own supply, VDD in SLEEP, where the header is on, and the start
    level of VDDA in retention, so nothing is back-driven. supply names a node to hold at high as
    well (VDDA in retention)."""
    lines = ["* every cell starts with the checkerboard, a one at the array's own supply",
             f"v_hold hold 0 PWL(0 1 {HOLD_RELEASE:.0e} 0)"]
    held = [("vdda", supply, high)] if supply else []
    for row in range(WORDS):
        for bit in range(BITS):
            level = high if (stored(row) >> bit) & 1 else None
            held.append((f"{row}_{bit}", column_net(bit, f"xcell{row}.q"), level))
    for name, node, level in held:
        pull = f"(v({node})-{level})" if level else f"v({node})"
        lines.append(f"b_hold_{name} {node} 0 I=v(hold)*{pull}")
    return lines


def periphery_states():
    """The registers and output latches of the retention bench held at rest through the operating
    point: A, D, READ and WRITE registered low and every Q low.

    In RET the internal clock is high, so each register's master keeps its node M in a loop of its
    own, and each output latch keeps its state in QN. Left to the operating point they come out as
    its algorithm leaves them. At ss and fs, where the holds let plain Newton iteration converge,
    output latches came out balanced at their trip point. At ss one took more than a cycle to settle,
    which counted 64 errors in the held cycles, and the retention current read 0.0192 uA at ss and
    0.0684 uA at fs against 0.0024 and 0.044 uA with .ic (runs ops7_ret_ss, ops7_ret_fs).

    The standby bench does without: with these holds its operating point failed at tt by gmin and
    source stepping alike (runs ops4_leak_tt, ops5_leak_tt)."""
    lines = ["* registers and output latches start at rest: A, D and the access flops low, Q low"]
    registers = [f"a{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(BITS)] + ["read", "write"]
    held = [(f"{name}_reg", f"xmacro.xctrl.x{name}_reg.m", None) for name in registers]
    held += [(f"q{bit}", f"xmacro.xq{bit}.qn", "{vdd}") for bit in range(BITS)]
    for name, node, level in held:
        pull = f"(v({node})-{level})" if level else f"v({node})"
        lines.append(f"b_hold_{name} {node} 0 I=v(hold)*{pull}")
    return lines


def start_nodes():
    """Nodes that the start check of the standby and retention benches reads: VDDA and every Q."""
    return ["xmacro.vdda"] + [column_net(bit, f"xcell{row}.q") for row in range(WORDS) for bit in range(BITS)]


# The standby current is averaged over three periods of the held pattern, after the first
LEAKAGE_CYCLES = 17
LEAKAGE_SKIP = 4


def leakage_schedule():
    settings = ((0.0, REFERENCE_CODE, 1, 0),)
    return Schedule("leakage", 20e-9, tuple(held_cycles(LEAKAGE_CYCLES)), 11e-9, settings=settings)


def leakage_deck():
    schedule = leakage_schedule()
    start, stop = held_window(schedule, LEAKAGE_SKIP)
    nodes = " ".join(f"v({node})" for node in start_nodes())
    lines = ["hinread standby current in SLEEP", HEADER,
             "* SLEEP is high from the start, so the operating point already has the reference and bias off. CLK",
             "* runs at 20 MHz and EN, WE, A and D toggle as for accesses, which SLEEP must block.",
             *INCLUDES, ".option num_threads=1 klu", ""]
    lines += cell_states("{vdd}") + [""]
    lines += supply(schedule) + [""] + input_sources(schedule) + [""] + static_pins(schedule.settings) + [""]
    lines += macro_instance() + ["", f".tran 1n {stop:.4e}", "",
                                 ".control", "save i(v_dd)", f"save {nodes}", "run", "rusage all",
                                 f"meas tran standby_current avg i(v_dd) from={start:.4e} to={stop:.4e}",
                                 "let standby_ua = -standby_current * 1e6",
                                 "echo \"standby_ua = $&standby_ua\"",
                                 "set filetype=binary", f"write {schedule.name}.raw {nodes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Retention: the run starts in RET, so the operating point gives VDDA its settled level. Both waits
# after RET falls are the datasheet's 2 us; reads inside the first one find the wake time.
RETENTION_HOLD = 9           # held cycles at the start, the current averaged over one period of four
RETENTION_SKIP = 3
WAKE_WAIT = 100              # 2 us of 20 ns cycles
WAKE_READ_EVERY = 24         # a read every 480 ns while waking
ENTRY_HOLD = 3               # held cycles after each RET that rises during an access
WRITTEN = ((0, 0x0000), (1, ALL_ONES), (2, 0x3C3C), (3, 0xC3C3))
ENTRY_WRITE = (4, 0xA5A5)
# RET rises this long after the clock edge of the entry write, while WWL is high
RET_AFTER_WRITE = 1e-9
# RET rises this long after the clock edge of the entry read, just after LAT at the corner: LAT rises
# about 1.4 ns after CLK at ff, 2.3 ns at tt and 3.5 ns at ss (read timing note)
RET_AFTER_READ = "{vdd > 1.9 ? 1.6e-9 : (vdd > 1.7 ? 2.5e-9 : 3.7e-9)}"
# Settled VDDA in retention by supply, from the retention level bench (runs ret2_retention_level_C:
# tt 1.116, ss 0.947, ff 1.298, sf 0.995, fs 0.965 V). A deck parameter sees the supply but not the
# temperature, so the three corners at 1.62 V start at the lowest of their levels and drift up.
RETENTION_LEVEL = "{vdd > 1.9 ? 1.298 : (vdd > 1.7 ? 1.116 : 0.947)}"
# Steps of 20 ns in the waits cut the transient by 8 % at sf but moved entry_wde_after_wwl_ns by
# 3 % at tt (runs ops_ret_tt, ops7_ret5n_tt), so the waits keep 5 ns
RETENTION_MAX_STEP = "5n"


def retention_schedule():
    """Cycles and marks of the retention bench.

    marks: hold (first held cycle), wake (first wait cycle after RET falls), entry_write, entry_read and
    the cycles where RET falls after each entry."""
    marks = {}
    cycles = list(held_cycles(RETENTION_HOLD))
    marks["wake"] = len(cycles)
    for index in range(WAKE_WAIT):
        if index % WAKE_READ_EVERY == WAKE_READ_EVERY - 1:
            word = 5 + (index // WAKE_READ_EVERY) % 11
            cycles.append(Cycle("wake_read", word, stored(word)))
        else:
            cycles.append(Cycle("wait"))
    cycles += [Cycle("read", 5, stored(5))]
    cycles += [Cycle("write", word, data) for word, data in WRITTEN]
    marks["entry_write"] = len(cycles)
    cycles.append(Cycle("write", *ENTRY_WRITE))
    cycles += held_cycles(ENTRY_HOLD, 1)
    marks["after_write"] = len(cycles)
    cycles += [Cycle("wait")] * WAKE_WAIT
    cycles += [Cycle("read", word, data) for word, data in WRITTEN + (ENTRY_WRITE,)]
    marks["entry_read"] = len(cycles)
    cycles.append(Cycle("read", 1, ALL_ONES))
    cycles += held_cycles(ENTRY_HOLD, 2)
    schedule = Schedule("retention", 20e-9, tuple(cycles), 11e-9)
    rise = schedule.clock_rise
    settings = ((0.0, REFERENCE_CODE, 0, 1), (rise(marks["wake"]) - 10e-9, REFERENCE_CODE, 0, 0),
                (rise(marks["entry_write"]) + RET_AFTER_WRITE, REFERENCE_CODE, 0, 1),
                (rise(marks["after_write"]) - 10e-9, REFERENCE_CODE, 0, 0),
                (rise(marks["entry_read"]), REFERENCE_CODE, 0, 1))
    return dataclasses.replace(schedule, settings=settings), marks


def retention_deck():
    schedule, marks = retention_schedule()
    # the window closes before RET falls, 10 ns ahead of the first wait, and VDDA starts to recharge
    start, stop = held_window(schedule, RETENTION_SKIP)
    if stop > schedule.settings[1][0]:
        raise ValueError("the retention current window reaches past the fall of RET")
    nodes = " ".join(f"v({node})" for node in retention_saves())
    lines = ["hinread retention: held data, blocked accesses, wake and RET during a write and a read", HEADER,
             "* RET is high from the start. VDDA takes tens of microseconds to fall to its level through the",
             "* bleed, so it is held there with the cells through the operating point and let go at once.",
             *INCLUDES, ".option num_threads=1 klu", f".param ret_after_read = {RET_AFTER_READ}",
             f".param retention_level = {RETENTION_LEVEL}", ""]
    lines += cell_states("{retention_level}", supply="xmacro.vdda") + periphery_states() + [""]
    # The last rise of RET follows the entry read's LAT at the corner, so its time is an expression
    entry = schedule.clock_rise(marks["entry_read"])
    pins = static_pins(schedule.settings)
    plain = f"{entry:.4e} {{0}} {entry + EDGE:.4e} {{vdd}}"
    late = f"{{{entry:.4e}+ret_after_read}} {{0}} {{{entry + EDGE:.4e}+ret_after_read}} {{vdd}}"
    if sum(line.count(plain) for line in pins) != 1:
        raise ValueError("the entry read's RET edge is not in the static pins")
    pins = [line.replace(plain, late) for line in pins]
    lines += supply(schedule) + [""] + input_sources(schedule) + [""] + pins + [""]
    # Most of the run is the two quiet waits, so the largest step is longer than the 1 ns default
    lines += macro_instance() + ["", f".tran 1n {schedule.stop:.4e} 0 {RETENTION_MAX_STEP}", "",
                                 ".control", f"save i(v_dd) {nodes}", "run", "rusage all",
                                 f"meas tran retention_current avg i(v_dd) from={start:.4e} to={stop:.4e}",
                                 "let retention_ua = -retention_current * 1e6",
                                 "echo \"retention_ua = $&retention_ua\"",
                                 "set filetype=binary", f"write {schedule.name}.raw {nodes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def retention_saves():
    nodes = ["clk", "vdd", "ret", "xmacro.lat", "xmacro.wde", "xmacro.ret_idle", "xmacro.eq"]
    nodes += [f"q{bit}" for bit in range(BITS)]
    nodes += [column_net(bit, "rbl") for bit in range(BITS)]
    nodes += [f"xmacro.wwl{row}" for row in range(WORDS)] + [f"xmacro.rwl{row}" for row in range(WORDS)]
    nodes += ["xmacro.vref"] + start_nodes()
    return nodes


def decks():
    """Every generated deck, by its path under bench/."""
    return {
        "macro.sp": macro_deck(macro_schedule(), "hinread whole macro: checkerboard and inverse, VREF droop and supply steps"),
        "timing.sp": macro_deck(timing_schedule(), "hinread short read test: edge times of one read of each pattern"),
        "settle.sp": macro_deck(settle_schedule(), "hinread reference settling after REF steps and SLEEP"),
        "power.sp": power_deck(),
        "leakage.sp": leakage_deck(),
        "retention.sp": retention_deck(),
    }


def main():
    for name, text in decks().items():
        (ROOT / "bench" / name).write_text(text)


if __name__ == "__main__":
    main()

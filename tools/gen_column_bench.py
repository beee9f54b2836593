#!/usr/bin/env python3
"""Type out bench/column.sp, the drawn column driven alone at the macro's read timing."""

import dataclasses
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import gen_benches  # noqa: E402
import gen_top  # noqa: E402
from gen_benches import Cycle, Schedule  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORDS = gen_benches.WORDS
LOAD_COLUMNS = range(1, gen_benches.BITS)
# Ladder tap that code 3 switches onto VREF, counted from VDD
REFERENCE_TAP = gen_benches.REFERENCE_CODE + 1


@dataclasses.dataclass(frozen=True)
class Read:
    cycle: int
    case: str
    # Data held by the cells of the even and odd load columns in the row being read
    even: int
    odd: int


# Data written to every word before the first read, a lone 1 in word 0: the worst case for a stored
# 1, whose bitline leaks through the 15 read ports of stored 0s. Setting the cells by .ic instead
# made a run a third as long, but the levels are lost whenever the operating point fails (about
# one mismatch sample in 20), and a read then returns whatever the cell came up as.
FILL = tuple(int(word == 0) for word in range(WORDS))


def schedule():
    """The cycles and, for each read, its case and the data of the load columns.

    Every word is written with FILL and two idle cycles follow, as in a macro left idle. The lone 1
    is read among zeros, then a 0 among zeros, then word 1 is written to 1 and word 0 to 0 and each
    is read back, so Q changes at every read.
    """
    cycles = [Cycle("idle")] * 2
    cycles += [Cycle("write", word, data) for word, data in enumerate(FILL)]
    cycles += [Cycle("idle")] * 2
    reads = []

    def read(word, data, case, even, odd):
        reads.append(Read(len(cycles), case, even, odd))
        cycles.append(Cycle("read", word, data))

    read(0, 1, "one_among_zeros", 1, 1)
    read(1, 0, "zero_among_zeros", 0, 0)
    cycles.append(Cycle("write", 1, 1))
    read(1, 1, "written_one", 1, 0)
    cycles.append(Cycle("write", 0, 0))
    read(0, 0, "written_zero", 0, 1)
    return Schedule("column", 20e-9, tuple(cycles), 11e-9), tuple(reads)


def load_data_sources(timing, reads):
    """Storage levels (QB) on the read-port drivers of the load columns, changed 5 ns before each read."""
    lines = ["* QB of the load columns' cells: high discharges their bitlines, as a stored 0 does"]
    for group in ("even", "odd"):
        levels = [(timing.clock_rise(entry.cycle) - 5e-9, 1 - getattr(entry, group)) for entry in reads]
        points, old = [(0, "{%s}" % ("vdd" if levels[0][1] else "0"))], levels[0][1]
        for when, new in levels[1:]:
            if new != old:
                points += [(when, "{%s}" % ("vdd" if old else "0")),
                           (when + gen_benches.EDGE, "{%s}" % ("vdd" if new else "0"))]
                old = new
        lines += [f"v_qb_{group} s_qb_{group} 0 {gen_benches.pwl(points)}",
                  f"r_qb_{group} s_qb_{group} qb_{group} {gen_benches.SOURCE_OHMS}"]
    return lines


def ports(prefix):
    return " ".join(f"{prefix}{row}" for row in range(WORDS))


def read_rows(timing, reads):
    return sorted({timing.cycles[entry.cycle].address for entry in reads})


def load_column(rows):
    lines = [
        "* Another column as its shared lines see it: precharge, sense amplifier, bitline wire and a read",
        "* port on each word line that the bench reads. The read ports share one driver, whose gate takes",
        "* the cells' stored level. The sense amplifier's outputs are left unloaded because nothing shared",
        "* sees them.",
        f".subckt load_column {' '.join(f'RWL{row}' for row in rows)} PRE_B TAIL EQ LAT VREF VBN VBC QB VDD VSS",
        "Xpre rbl PRE_B VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xsa rbl VREF TAIL EQ LAT VBN VBC outp outn VDD VSS hinread_senseamp",
        "Xdrive rn QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
    ]
    lines += [f"Xaccess{row} rbl RWL{row} rn VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 "
              "pd=1.42 ps=1.42" for row in rows]
    lines += ["Crbl rbl VSS 16.5f", ".ends load_column"]
    return lines


def gate(name, drain, gate_net, kind, width):
    """One device standing for the gates of the 15 other columns, drain and source on one rail."""
    area, perimeter = f"{0.29 * width:.4g}", f"{2 * (width + 0.29):.4g}"
    return (f"X{name} {drain} {gate_net} {drain} {'vdd' if kind == 'pfet' else '0'} sky130_fd_pr__{kind}_01v8 "
            f"W={width:.4g} L=0.15 ad={area} as={area} pd={perimeter} ps={perimeter}")


def gate_loads(rows):
    count = len(LOAD_COLUMNS)
    lines = ["* Gates of the other 15 columns, each device the width of 15. On a WWL one device stands for the",
             "* access devices on the cells' low nodes, whose channel forms, and one for those on the high",
             "* nodes, which stay off while WBL and WBLB idle high."]
    for row in range(WORDS):
        lines += [gate(f"wwl{row}_low", "0", f"wwl{row}", "nfet", 0.55 * count),
                  gate(f"wwl{row}_high", "vdd", f"wwl{row}", "nfet", 0.55 * count)]
    lines.append("* read access gates on the word lines that the bench never raises")
    lines += [gate(f"rwl{row}", "0", f"rwl{row}", "nfet", 0.42 * count) for row in range(WORDS) if row not in rows]
    lines.append("* WDE into the 15 write drivers: pull-ups, the pull-downs that write a 0, the idle pull-downs")
    lines += [gate("wde_up", "vdd", "wde", "pfet", 2 * count), gate("wde_down", "0", "wde", "nfet", 2 * count),
              gate("wde_idle", "vdd", "wde", "nfet", 2 * count)]
    return lines


def circuit(rows):
    pins_d = " ".join(f"d{bit}" for bit in range(gen_benches.BITS))
    registered = " ".join(f"dr{bit}" for bit in range(gen_benches.BITS))
    lines = ["* control, decoder, reference and bias of the macro; the ladder and bias sleep on the control's",
             "* SLEEP_IDLE",
             f"xctrl clk en we a0 a1 a2 a3 {pins_d} sleep ret ar0 ar1 ar2 ar3 {registered} pre_b tail eq lat rdp wrp "
             "wde sleep_idle ret_idle vdd 0 hinread_control",
             f"xdec ar0 ar1 ar2 ar3 rdp wrp {ports('rwl')} {ports('wwl')} vdd 0 hinread_rowdec",
             "xladder ref0 ref1 ref2 sleep_idle pre_b vref vdd 0 hinread_ladder",
             "xbias sleep_idle vbn vbc vdd 0 hinread_bias", "",
             "* column under test, with its write driver and output latch",
             f"xcol {ports('rwl')} {ports('wwl')} wbl wblb pre_b tail eq lat vref vbn vbc outp outn vdd vdd 0 "
             "hinread_column",
             "xwd dr0 wde wbl wblb vdd 0 hinread_wdriver",
             "xq outp outn q vdd 0 hinread_qlatch",
             f"c_q q 0 {gen_benches.Q_LOAD}", "",
             "* the other 15 columns"]
    read_lines = " ".join(f"rwl{row}" for row in rows)
    for bit in LOAD_COLUMNS:
        group = "even" if bit % 2 == 0 else "odd"
        lines.append(f"xload{bit} {read_lines} pre_b tail eq lat vref vbn vbc qb_{group} vdd 0 load_column")
    lines += [""] + gate_loads(rows)
    lines += ["", "* estimated wire loads across the array, as in the top level"]
    lines += [f"cwr{row} rwl{row} 0 12f" for row in range(WORDS)]
    lines += [f"cww{row} wwl{row} 0 12f" for row in range(WORDS)]
    lines += [f"cw_{net} {net} 0 12f" for net in ("pre_b", "tail", "eq", "lat", "wde")]
    lines += [f"cw_dr{bit} dr{bit} 0 8f" for bit in range(gen_benches.BITS)]
    lines += ["cw_vref vref 0 15f", f"xtail_compensation tail vref {gen_top.TAIL_COMPENSATION}"]
    return lines


SAVED = ["clk", "vdd", "lat", "vref", f"xladder.string{REFERENCE_TAP}", "xcol.rbl", "q"]
HEADER = "* Generated by tools/gen_column_bench.py; do not edit by hand."
BLOCKS = ["halfcell", "bitcell", "senseamp", "column", "inv", "nand2", "nand3", "nor2", "dff", "dffr", "delay",
          "predrv", "drv", "control", "rowdec", "ladder", "bias", "wdriver", "qlatch"]


def deck():
    timing, reads = schedule()
    nodes = " ".join(f"v({node})" for node in SAVED)
    lines = ["hinread column alone at the macro's read timing", HEADER,
             *(f".include spice/hinread_{block}.spice" for block in BLOCKS),
             "* A 1 Tohm shunt on every node, the size of the default gmin. Without it one mismatch sample",
             "* (sf, sample 16) failed the operating point and the transient operating point as well.",
             ".option num_threads=1 klu rshunt=1e12", ""]
    rows = read_rows(timing, reads)
    lines += load_column(rows) + [""]
    lines += gen_benches.supply(timing) + [""] + gen_benches.input_sources(timing) + [""]
    lines += gen_benches.static_pins(timing.settings) + [""] + load_data_sources(timing, reads) + [""]
    lines += circuit(rows)
    lines += ["", "* 1 ns output step, which also caps the internal step between edges",
              f".tran 1n {timing.stop:.4e}", "",
              ".control", f"save {nodes}", "run", "rusage all", "set filetype=binary", f"write column.raw {nodes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    (ROOT / "bench" / "column.sp").write_text(deck())


if __name__ == "__main__":
    main()

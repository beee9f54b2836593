import pathlib
import re
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import gen_neighbour_bench as bench  # noqa: E402
from measure import MeasureError  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "neighbour_row.spice").read_text()
PORTS = ["RWL0", "WBL", "VREF", "VDD", "VSS"]


# row netlist

def body(text):
    return [line for line in text.splitlines() if line.startswith(("X", "C"))]


def test_column_ports_come_from_the_schematic():
    ports = bench.column_ports((ROOT / "spice" / "hinread_column.spice").read_text())
    assert ports[:2] == ["RWL0", "RWL1"] and ports[-3:] == ["VDDA", "VDD", "VSS"]
    assert len(ports) == 46 and set(bench.PER_COLUMN) <= set(ports)
    with pytest.raises(bench.RowError):
        bench.column_ports(".subckt hinread_bitcell A B\n.ends\n")


def test_wrapped_row_has_each_column_port_per_side_and_shared_nets_once():
    text = bench.wrap(CASE, PORTS)[0]
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[1:] == ["neighbour_row", "RWL0", "L_WBL", "M_WBL", "R_WBL", "VREF", "VDD", "VSS"]
    assert text.rstrip().endswith(".ends neighbour_row")
    lines = body(text)
    assert len(lines) == len(body(CASE))
    assert lines[0] == ("X0 M_RBL RWL0 a_645_1794# VSS sky130_fd_pr__nfet_01v8 ad=0.0735 pd=0.77 as=0.1344 ps=1.48 "
                        "w=0.42 l=0.15")
    # the continued card is joined and its nodes renamed, the size kept
    assert lines[3].startswith("X3 M_xsa_diode VREF M_xsa_common VSS ") and lines[3].endswith("w=1.25 l=0.5")
    assert lines[-2] == "C3 VREF VSS 1.2f"
    for name in ("L_VSS", "L_VREF", "L_RWL0", "L_VDD", "/", "$"):
        assert all(name not in line.split()[1:3] and "$" not in line for line in lines), name


def test_missing_shared_net_fails():
    with pytest.raises(bench.RowError, match="VBN"):
        bench.wrap(CASE, PORTS + ["VBN"])


def test_shared_net_under_two_names_is_ambiguous():
    with pytest.raises(bench.RowError, match="ambiguous"):
        bench.wrap(CASE.replace("C3 L_VREF", "C3 R_VREF"), PORTS)


def test_missing_column_net_fails():
    broken = "\n".join(line for line in CASE.splitlines() if not line.startswith("X6"))
    with pytest.raises(bench.RowError, match="R_WBL"):
        bench.wrap(broken, PORTS)
    with pytest.raises(bench.RowError, match="L_RBL"):
        bench.wrap(CASE.replace("X1 L_RBL", "X1 a_1_1#").replace("C0 M_RBL L_RBL", "C0 M_RBL a_1_1#"), PORTS)


def test_bare_name_already_taken_fails():
    with pytest.raises(bench.RowError, match="already"):
        bench.wrap(CASE + "C9 VSS L_VSS 1f\n", PORTS)


@pytest.mark.parametrize("line", ["R0 M_RBL L_VSS 1k", ".subckt neighbours", "C9 M_RBL", "garbage here"])
def test_unexpected_or_garbled_card_fails(line):
    with pytest.raises(bench.RowError):
        bench.wrap(CASE + line + "\n", PORTS)


def test_netlist_without_devices_fails():
    with pytest.raises(bench.RowError):
        bench.wrap("* empty\nC0 L_VSS L_VDD 1f\n", PORTS)


def column_by_name(net):
    """Side by label for the test netlist; nets are placed by the pitch of their first coordinate."""
    if net in ("L_VSS", "L_VDD", "L_VREF", "L_RWL0"):
        return "S"
    if net[:2] in ("L_", "M_", "R_"):
        return net[0]
    x = int(net.split("_")[1])
    return "LMR"[min(2, x // 920)]


def test_uncoupled_row_leaves_out_only_capacitors_between_columns():
    coupled, nothing = bench.wrap(CASE, PORTS)
    text, removed = bench.wrap(CASE, PORTS, column_by_name)
    assert nothing == 0
    assert removed == pytest.approx(0.20e-15)
    kept = body(text)
    assert [line.split()[0] for line in kept if line.startswith("C")] == ["C2", "C3", "C4"]
    assert [line for line in kept if line.startswith("X")] == [line for line in body(coupled) if line.startswith("X")]
    assert "0.200 fF" in text.splitlines()[2]


def test_columns_from_magic_ext():
    side = bench.column_of((ROOT / "tests" / "cases" / "neighbours_three_ext.txt").read_text())
    assert [side(net) for net in ("M_RBL", "L_VSS", "a_100_40#", "a_2000_40#")] == ["M", "S", "L", "R"]
    with pytest.raises(bench.RowError):
        side("a_missing#")
    with pytest.raises(bench.RowError):
        bench.column_of("node \"a\" 0 0 10 10 li\n")


def test_uncoupling_fails_on_a_net_of_no_known_column():
    with pytest.raises(bench.RowError):
        bench.wrap(CASE, PORTS, lambda net: "?")


@pytest.mark.parametrize("value, farads", [("0.85614f", 0.85614e-15), ("20a", 2e-17), ("3e-16", 3e-16),
                                           ("1.5F", 1.5e-15)])
def test_capacitor_values(value, farads):
    assert bench.farads(value) == pytest.approx(farads)


def test_garbled_capacitor_value_fails():
    with pytest.raises(bench.RowError):
        bench.farads("0.1ff")


def test_wrap_command_fails_on_a_missing_netlist_or_ext(tmp_path):
    assert bench.main(["wrap", "--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "row.spice"),
                       "--uncoupled", str(tmp_path / "uncoupled.spice")]) == 1
    # a netlist without its .ext beside it
    netlist = tmp_path / "neighbours.spice"
    netlist.write_text(CASE)
    assert bench.main(["wrap", "--netlist", str(netlist), "--out", str(tmp_path / "row.spice"),
                       "--uncoupled", str(tmp_path / "uncoupled.spice")]) == 1
    assert not (tmp_path / "row.spice").exists() and not (tmp_path / "uncoupled.spice").exists()


# deck and schedule

def test_committed_deck_matches_its_generator():
    assert (ROOT / "bench" / "neighbours.sp").read_text() == bench.deck()


def test_row_instance_matches_the_wrapped_ports():
    ports = bench.column_ports((ROOT / "spice" / "hinread_column.spice").read_text())
    instance = next(line for line in bench.deck().splitlines() if line.startswith("xrow "))
    nodes = instance.split()[1:-1]
    assert instance.split()[-1] == "neighbour_row"
    assert len(nodes) == len(bench.row_ports(ports))
    named = dict(zip(bench.row_ports(ports), nodes))
    assert (named["L_WBL"], named["M_WBL"], named["R_WBL"]) == ("wbl0", "wbl1", "wbl2")
    assert (named["L_OUTN"], named["R_OUTP"]) == ("outn0", "outp2")
    assert (named["VREF"], named["VDDA"], named["VSS"]) == ("vref", "vdd", "0")


def test_reads_hold_the_middle_opposite_both_neighbours():
    timing, reads = bench.schedule()
    stored = {}
    states = []
    for index, cycle in enumerate(timing.cycles):
        if cycle.kind == "write":
            stored[cycle.address] = cycle.data
        elif cycle.kind == "read":
            assert len(stored) == bench.WORDS and stored[cycle.address] == cycle.data
            entry = next(entry for entry in reads if entry.cycle == index)
            middle, left, right = ((cycle.data >> bench.SIDE_BITS[side]) & 1 for side in "MLR")
            assert left == right == 1 - middle
            assert entry.even == (cycle.data >> 4) & 1 and entry.odd == (cycle.data >> 3) & 1
            states.append(middle)
    assert sorted(states) == [0, 0, 1, 1]


def test_middle_output_changes_at_every_read():
    timing, reads = bench.schedule()
    data = [(timing.cycles[entry.cycle].data >> bench.MIDDLE_BIT) & 1 for entry in reads]
    assert all(first != second for first, second in zip(data, data[1:]))


def test_deck_has_no_m_on_own_subcircuits_and_junction_areas_on_every_device():
    for line in bench.deck().splitlines():
        if line.lower().startswith("x"):
            assert not re.search(r"\bm\s*=", line, re.IGNORECASE), line
            if "sky130_fd_pr__" in line and "fet" in line:
                assert all(f"{key}=" in line for key in ("ad", "as", "pd", "ps")), line


# figures

VDD = 1.62
STEP = 10e-12
TAP = 1.30
LAT_DELAY = 2.5e-9
FALL = 1.2


def ramp(time, start, stop, low, high):
    return numpy.clip(low + (high - low) * (time - start) / (stop - start), min(low, high), max(low, high))


def synthetic(margins, stuck=None, falls=(FALL, FALL)):
    """Waveforms in which the middle RBL is margins[i] mV on its data's side of VREF at the i-th read's LAT rise.

    Every RBL keeps moving after LAT at the same slope, so a level taken on the wrong edge is another one.
    The left and right RBLs fall by falls (V) at LAT where they hold a 0. stuck = (read, bit) leaves that Q
    unchanged.
    """
    timing, reads = bench.schedule()
    time = numpy.arange(0, timing.stop + 1e-12, STEP)
    flat = numpy.zeros_like(time)
    clock, latch = flat.copy(), flat.copy()
    bitlines = {side: flat + VDD for side in bench.SIDES}
    outputs = {bit: flat.copy() for bit in bench.SIDE_BITS.values()}
    for index in range(len(timing.cycles)):
        edge = timing.clock_rise(index)
        clock += ramp(time, edge - 50e-12, edge + 50e-12, 0, VDD) - ramp(time, edge + 10e-9, edge + 10.1e-9, 0, VDD)
    for number, (entry, margin) in enumerate(zip(reads, margins)):
        edge = timing.clock_rise(entry.cycle)
        strobe = edge + LAT_DELAY
        latch += ramp(time, strobe - 50e-12, strobe + 50e-12, 0, VDD) - ramp(time, edge + 6e-9, edge + 6.1e-9, 0, VDD)
        data = timing.cycles[entry.cycle].data
        for side, bit in bench.SIDE_BITS.items():
            stored = (data >> bit) & 1
            if side == "M":
                level = TAP + margin / 1e3 if stored else TAP - margin / 1e3
            else:
                level = VDD if stored else VDD - falls[side == "R"]
            slope = (VDD - level) / (LAT_DELAY - 1e-9)
            fall = numpy.clip(VDD - slope * (time - edge - 1e-9), level - slope * 3.5e-9, VDD)
            window = (time > edge + 1e-9) & (time < edge + 6e-9)
            bitlines[side] = numpy.where(window, fall, bitlines[side])
            if stuck == (number, bit):
                continue
            old = outputs[bit][int((edge - 1e-9) / STEP)]
            outputs[bit] = numpy.where(time < edge + 3e-9, outputs[bit],
                                       ramp(time, edge + 3e-9, edge + 3.3e-9, old, VDD * stored))
    signals = {"time": time, "v(vdd)": flat + VDD, "v(clk)": clock, "v(lat)": latch, "v(vref)": flat + TAP}
    signals.update({f"v(xrow.{side.lower()}_rbl)": values for side, values in bitlines.items()})
    signals.update({f"v(q{bit})": values for bit, values in outputs.items()})
    return timing, reads, signals


def table(lines):
    found = {}
    for line in lines:
        name, _, value = line.partition(" = ")
        found.setdefault(name, []).append(float(value))
    return found


# stored 0 (word 14), 1 (word 1), 0 (word 0), 1 (word 15)
MARGINS = [1300.0, 150.0, 1400.0, 170.0]


def run(margins, stuck=None, falls=(FALL, FALL)):
    timing, reads, signals = synthetic(margins, stuck, falls)
    return table(bench.report(bench.read_figures(signals, timing, reads)))


def test_known_margins_fall_and_no_errors():
    found = run(MARGINS)
    assert found["margin_one_word1_mv"] == [pytest.approx(150.0, abs=0.5)]
    assert found["margin_zero_word14_mv"] == [pytest.approx(1300.0, abs=0.5)]
    assert found["margin1_mv"] == [pytest.approx(150.0, abs=0.5)]
    assert found["margin0_mv"] == [pytest.approx(1300.0, abs=0.5)]
    assert sorted(found["margin_mv"]) == [pytest.approx(150.0, abs=0.5), pytest.approx(1300.0, abs=0.5)]
    assert found["neighbour_fall_mv"] == [pytest.approx(FALL * 1e3, abs=1.0)]
    assert found["errors"] == [0]


@pytest.mark.parametrize("order", [(120.0, 180.0), (180.0, 120.0)])
def test_least_margin_of_each_state_in_either_order(order):
    found = run([1300.0, order[0], 1400.0, order[1]])
    assert found["margin1_mv"] == [pytest.approx(120.0, abs=0.5)]
    found = run([order[0] * 10, 150.0, order[1] * 10, 170.0])
    assert found["margin0_mv"] == [pytest.approx(1200.0, abs=0.5)]


def test_bitline_on_the_wrong_side_gives_a_negative_margin():
    found = run([1300.0, -40.0, 1400.0, 170.0])
    assert found["margin1_mv"] == [pytest.approx(-40.0, abs=0.5)]


@pytest.mark.parametrize("falls", [(1.2, 0.9), (0.9, 1.2)])
def test_neighbour_fall_is_the_lesser_side(falls):
    assert run(MARGINS, falls=falls)["neighbour_fall_mv"] == [pytest.approx(900.0, abs=1.0)]


@pytest.mark.parametrize("bit", [0, 1, 2])
def test_a_stuck_output_in_any_column_is_counted(bit):
    assert run(MARGINS, stuck=(2, bit))["errors"] == [1]


def test_missing_lat_vector_or_short_waveform_fails():
    timing, reads, signals = synthetic(MARGINS)
    quiet = dict(signals, **{"v(lat)": numpy.zeros_like(signals["time"])})
    with pytest.raises(MeasureError):
        bench.read_figures(quiet, timing, reads)
    missing = {name: values for name, values in signals.items() if name != "v(xrow.r_rbl)"}
    with pytest.raises(MeasureError):
        bench.read_figures(missing, timing, reads)
    keep = signals["time"] < timing.stop / 2
    with pytest.raises(MeasureError):
        bench.read_figures({name: values[keep] for name, values in signals.items()}, timing, reads)


def test_missing_or_garbled_raw_file_fails(tmp_path, capsys):
    assert bench.main(["measure", "--raw", str(tmp_path / "neighbours.raw")]) == 1
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: x\nNo. Variables: 3\nNo. Points: 10\nBinary:\n" + bytes(16))
    assert bench.main(["measure", "--raw", str(garbled)]) == 1
    assert "margin_mv" not in capsys.readouterr().out


# comparison

def test_comparison_of_the_three_runs(tmp_path, capsys):
    row = tmp_path / "row.log"
    row.write_text("margin1_mv = 137.0\nmargin0_mv = 1466.1\nerrors = 0\n")
    uncoupled = tmp_path / "uncoupled.log"
    uncoupled.write_text("margin1_mv = 140.8\nmargin0_mv = 1466.0\nerrors = 0\n")
    column = tmp_path / "column.log"
    column.write_text("margin_one_among_zeros_mv = 124.1\nmargin1_mv = 124.1\nmargin0_mv = 1461.2\nerrors = 1\n")
    assert bench.main(["compare", str(row), str(uncoupled), str(column)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split()[-3:] == ["137.00", "1466.10", "0"]
    assert lines[2].split()[-3:] == ["140.80", "1466.00", "0"]
    assert lines[3].split()[-3:] == ["124.10", "1461.20", "1"]
    assert lines[4].split()[-2:] == ["-3.80", "+0.10"]


def test_comparison_fails_on_a_missing_or_garbled_log(tmp_path):
    column = tmp_path / "column.log"
    column.write_text("margin1_mv = 154.3\nmargin0_mv = 1444.9\nerrors = 0\n")
    assert bench.main(["compare", str(tmp_path / "none.log"), str(column), str(column)]) == 1
    garbled = tmp_path / "garbled.log"
    garbled.write_text("margin1_mv = 154.3\ncolumn_measure: LAT never rose\nmargin0_mv = 1444.9\nerrors = 0\n")
    assert bench.main(["compare", str(column), str(garbled), str(column)]) == 1
    short = tmp_path / "short.log"
    short.write_text("margin1_mv = 154.3\nerrors = 0\n")
    assert bench.main(["compare", str(column), str(column), str(short)]) == 1

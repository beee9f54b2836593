import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import gen_column_bench  # noqa: E402


def test_committed_deck_matches_its_generator():
    assert (ROOT / "bench" / "column.sp").read_text() == gen_column_bench.deck()


def stored_levels(timing):
    """The data of every written word before each cycle."""
    stored = {}
    for cycle in timing.cycles:
        yield cycle, dict(stored)
        if cycle.kind == "write":
            stored[cycle.address] = cycle.data


def test_every_cell_is_written_before_the_first_read_and_reads_return_what_is_stored():
    timing, reads = gen_column_bench.schedule()
    for cycle, stored in stored_levels(timing):
        if cycle.kind == "read":
            assert len(stored) == gen_column_bench.WORDS
            assert stored[cycle.address] == cycle.data
    assert ".ic" not in gen_column_bench.deck()


def test_lone_one_is_read_after_idle_cycles():
    timing, reads = gen_column_bench.schedule()
    entry = next(entry for entry in reads if entry.case == "one_among_zeros")
    assert [cycle.kind for cycle in timing.cycles[entry.cycle - 2:entry.cycle]] == ["idle", "idle"]


def test_worst_stored_one_holds_the_rest_of_the_column_at_zero():
    timing, reads = gen_column_bench.schedule()
    cases = {}
    for index, (cycle, stored) in enumerate(stored_levels(timing)):
        entry = next((entry for entry in reads if entry.cycle == index), None)
        if entry is None:
            continue
        others = {data for word, data in stored.items() if word != cycle.address}
        cases[entry.case] = (cycle.data, others, entry)
    data, others, entry = cases["one_among_zeros"]
    assert data == 1 and others == {0}
    # the rest of the row holds the same data, so VREF moves least for a 1
    assert entry.even == entry.odd == 1
    data, others, entry = cases["zero_among_zeros"]
    assert data == 0 and entry.even == entry.odd == 0
    assert {cycle.data for cycle, _ in stored_levels(timing) if cycle.kind == "read"} == {0, 1}


def test_output_changes_at_every_read():
    timing, reads = gen_column_bench.schedule()
    data = [timing.cycles[entry.cycle].data for entry in reads]
    assert all(first != second for first, second in zip(data, data[1:]))


def test_deck_has_no_m_on_own_subcircuits_and_junction_areas_on_every_device():
    for line in gen_column_bench.deck().splitlines():
        if line.lower().startswith("x"):
            assert not re.search(r"\bm\s*=", line, re.IGNORECASE), line
            if "sky130_fd_pr__" in line and "fet" in line:
                assert all(f"{key}=" in line for key in ("ad", "as", "pd", "ps")), line

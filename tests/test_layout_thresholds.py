import pathlib
import re
import sys

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import column  # noqa: E402

# kit rules on the threshold implants
GATE_ENCLOSURE = 0.18   # hvtp.3, lvtn.4b
GATE_SPACING = 0.18     # hvtp.4, lvtn.3a
HVTP_LVTN = 0.38        # lvtn.9
MINIMUM = 0.38          # hvtp.1, hvtp.2
SLACK = 1e-4


def netlist_kinds():
    """Gates of each PMOS kind in the column, counted from the netlists."""
    texts = {name: (ROOT / "spice" / f"hinread_{name}.spice").read_text() for name in ("halfcell", "senseamp", "column")}
    kinds = {}
    for name, count in (("halfcell", 2 * column.ROWS), ("senseamp", 1), ("column", 1)):
        for kind in re.findall(r"^X\S+ .*? sky130_fd_pr__(pfet_01v8\w*) ", texts[name], re.M):
            kinds[kind] = kinds.get(kind, 0) + count
    return kinds


@pytest.fixture(scope="module")
def layers():
    top = column.build("hinread_column")["hinread_column"].cell
    found = {}
    for polygon in top.get_polygons():
        found.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    merged = {key: gdstk.boolean(shapes, [], "or") for key, shapes in found.items()}
    gates = gdstk.boolean(gdstk.boolean(merged[column.POLY], merged[column.DIFF], "and"), merged[column.PSDM], "and")
    return merged, gates


def inside(shape, cover):
    return not gdstk.boolean(shape, cover, "not")


def touches(shape, cover):
    return bool(gdstk.boolean(shape, cover, "and"))


def test_hvt_gates_are_the_netlists_and_clear_of_other_pfets(layers):
    merged, gates = layers
    hvtp, lvtn = merged[column.HVTP], merged[column.LVTN]
    hvt = [gate for gate in gates if touches(gate, hvtp)]
    for gate in hvt:
        assert inside(gdstk.offset(gate, GATE_ENCLOSURE - SLACK, "miter"), hvtp), gate.bounding_box()
    for gate in gates:
        if gate not in hvt:
            assert not touches(gdstk.offset(gate, GATE_SPACING - SLACK, "miter"), hvtp), gate.bounding_box()
    # each hvt device is drawn as a single gate
    kinds = netlist_kinds()
    assert len(hvt) == kinds["pfet_01v8_hvt"] == 35
    assert not any(touches(gate, lvtn) for gate in hvt)


def test_hvtp_is_wide_enough_and_clear_of_lvtn(layers):
    merged, _ = layers
    hvtp, lvtn = merged[column.HVTP], merged[column.LVTN]
    assert hvtp and lvtn
    assert not touches(gdstk.offset(hvtp, HVTP_LVTN - SLACK, "miter"), lvtn)
    # an opening and closing by half the minimum leaves the shapes as they are
    opened = gdstk.offset(gdstk.offset(hvtp, -MINIMUM / 2 + SLACK, "miter"), MINIMUM / 2 - SLACK, "miter")
    assert not gdstk.boolean(hvtp, opened, "xor")
    closed = gdstk.offset(gdstk.offset(hvtp, MINIMUM / 2 - SLACK, "miter"), -MINIMUM / 2 + SLACK, "miter")
    assert not gdstk.boolean(closed, hvtp, "xor")

"""Layout of one hinread column: sixteen 8T cells, read bitline precharge and sense amplifier."""

import argparse
import math
from pathlib import Path

import gdstk

# device sizes (total W, L in um) as in the column, bit cell, half cell and sense amplifier netlists
SIZES = {
    "cell_access": (0.55, 0.15),
    "cell_pulldown": (0.55, 0.15),
    "cell_pullup": (0.42, 0.15),
    "cell_read": (0.42, 0.15),
    "precharge": (2.0, 0.15),
    "pair": (10.0, 0.5),
    "mirror": (10.0, 0.5),
    "tail_source": (1.0, 0.5),      # each of the units
    "tail_cascode": (8.0, 0.15),
    "foot": (4.0, 0.15),
    "keep": (0.5, 2.5),
    "eq_n": (2.0, 0.15),
    "eq_p": (8.0, 0.35),            # Xeq_p1 and Xeq_p2 together, lvt
    "eq_inv_n": (0.84, 0.15),
    "eq_inv_p": (1.68, 0.15),
    "lat_clock": (2.0, 0.15),
    "lat_in": (2.0, 1.0),
    "cross_n": (1.0, 0.3),
    "cross_p": (1.0, 0.3),
    "reset": (0.84, 0.15),
    "out_n": (0.84, 0.15),
    "out_p": (1.68, 0.15),
}

LVT = {"mirror", "eq_p"}
HVT = {"cell_pullup", "eq_inv_p", "out_p"}
TAIL_UNITS = 8


def drawable():
    """Sizes that share a strip or a gate in the drawing must stay equal; stop rather than draw another circuit."""
    ties = [("cell_access", "cell_pulldown", 0), ("cross_n", "cross_p", 1), ("out_n", "out_p", 1), ("lat_in", "lat_clock", 0)]
    for one, other, index in ties:
        if SIZES[one][index] != SIZES[other][index]:
            raise SystemExit(f"{one} and {other} share a strip or gate in the drawing; their {'WL'[index]} must be equal")
    unit = SIZES["tail_source"][0]
    for name in ("tail_cascode", "foot"):
        if not math.isclose(SIZES[name][0] / unit, round(SIZES[name][0] / unit)):
            raise SystemExit(f"{name} is drawn in fingers of the tail unit width, {unit} um")
    for name in ("pair", "mirror"):
        if SIZES[name][0] / FINGERS > STACK_WIDTH:
            raise SystemExit(f"{name} fingers wider than {STACK_WIDTH} um do not fit the pitch")

# sky130 layers
NWELL, DIFF, TAP, POLY, LICON, LI, MCON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA, MET2, VIA2, MET3, VIA3, MET4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
NSDM, PSDM, NPC, LVTN, HVTP = (93, 44), (94, 20), (95, 20), (125, 44), (78, 44)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

PITCH = 4.6          # column width
GRID = 0.005


class V(float):
    """A contact place that also gets a via up to metal 2."""


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Canvas:
    """A gdstk cell with rectangle, contact and transistor helpers."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def around(self, layer, x, y, half_x, half_y=None):
        half_y = half_x if half_y is None else half_y
        self.box(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def label(self, layer, text, x, y):
        number, kind = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))

    def place(self, other, x=0, y=0, mirror=False):
        self.cell.add(gdstk.Reference(other.cell, (snap(x), snap(y)), x_reflection=mirror))

    # contacts; "along" is the axis that gets the wider enclosure
    def mcon(self, x, y, along="y"):
        self.around(MCON, x, y, 0.085)
        wide, narrow = 0.145, 0.115
        self.around(MET1, x, y, *((narrow, wide) if along == "y" else (wide, narrow)))

    def via(self, x, y, along="y"):
        self.around(VIA, x, y, 0.075)
        wide, narrow = 0.16, 0.13
        for layer in (MET1, MET2):
            self.around(layer, x, y, *((narrow, wide) if along == "y" else (wide, narrow)))

    def via2(self, x, y, along="y"):
        self.around(VIA2, x, y, 0.1)
        self.around(MET2, x, y, *((0.14, 0.185) if along == "y" else (0.185, 0.14)))
        self.around(MET3, x, y, 0.165)

    def via3(self, x, y):
        self.around(VIA3, x, y, 0.1)
        self.around(MET3, x, y, 0.19, 0.16)
        self.around(MET4, x, y, 0.165)

    def stack_to(self, top, x, y, along="y"):
        """mcon, via and via2 on one spot, from li up to the named metal."""
        self.mcon(x, y, along)
        if top in (MET2, MET3):
            self.via(x, y, along)
        if top == MET3:
            self.via2(x, y, along)

    def poly_contact(self, x, y, along="y", li_along=None, npc=True):
        """licon on a poly pad, with its li and npc."""
        li_along = li_along or along
        self.around(LICON, x, y, 0.085)
        self.around(POLY, x, y, *((0.135, 0.165) if along == "y" else (0.165, 0.135)))
        self.around(LI, x, y, *((0.085, 0.17) if li_along == "y" else (0.17, 0.085)))
        if npc:
            # 0.1 beyond the licon and no more, so a pad 0.275 from the diffusion stays 0.09 off the gate (npc.4)
            self.around(NPC, x, y, 0.185)

    def tap(self, kind, x, y, count=1):
        """Substrate (p) or well (n) tie: a row of licons along x on tap diffusion."""
        span = 0.34 * (count - 1)
        self.box(TAP, x - span / 2 - 0.205, y - 0.145, x + span / 2 + 0.205, y + 0.145)
        self.box(PSDM if kind == "p" else NSDM, x - span / 2 - 0.33, y - 0.27, x + span / 2 + 0.33, y + 0.27)
        for k in range(count):
            self.around(LICON, x - span / 2 + 0.34 * k, y, 0.085)
        self.box(LI, x - span / 2 - 0.165, y - 0.085, x + span / 2 + 0.165, y + 0.085)

    def row(self, x, y, width, items, kind="n", space=0.09):
        """Transistors along x on one diffusion strip of the given width (in y) from (x, y), the lower left corner.

        items alternate source/drain names and gate lengths, e.g. ["a", 0.15, "b"]. Every source/drain gets a
        column of licons under li. Returns the x centres of the source/drains and of the gates."""
        contacts, gates, at = [], [], x + 0.145
        for item in items:
            if isinstance(item, str):
                contacts.append(at)
                at += 0.085
            else:
                at += space
                gates.append(at + item / 2)
                self.box(POLY, at, y - 0.13, at + item, y + width + 0.13)
                at += item + space + 0.085
        self.box(DIFF, x, y, at + 0.06, y + width)
        self.box(NSDM if kind == "n" else PSDM, x - 0.125, y - 0.125, at + 0.185, y + width + 0.125)
        count = max(1, int((width - 0.29) / 0.34 + 1e-9) + 1)
        for cx in contacts:
            first = y + width / 2 - 0.17 * (count - 1)
            for k in range(count):
                self.around(LICON, cx, first + 0.34 * k, 0.085)
            self.box(LI, cx - 0.085, first - 0.17, cx + 0.085, first + 0.34 * (count - 1) + 0.17)
        return contacts, gates

    def stack(self, x, y, width, items, kind="n", rows=(), gates=(), lvt=False, pad_li="x"):
        """Transistors along y (gates across x) on one diffusion strip of the given width (in x) from (x, y), its
        top left corner, going down. items alternate source/drain nets and gates (length, net).

        rows maps a net to the x places where its source/drains get an mcon; gates maps a gate net to
        (pad x, [x places on li for an mcon]), pad x None for a plain end. Returns the rows and gates as
        (y, net) lists and the bottom of the diffusion."""
        rows, gates = dict(rows), dict(gates)
        found_rows, found_gates, at = [], [], y - 0.145
        for item in items:
            if isinstance(item, str):
                found_rows.append((at, item))
                at -= 0.085
            else:
                length, net = item
                at -= 0.09
                found_gates.append((at - length / 2, net))
                self.box(POLY, x - 0.13, at, x + width + 0.13, at - length)
                at -= length + 0.09 + 0.085
        bottom = at - 0.06
        self.box(DIFF, x, y, x + width, bottom)
        self.box(NSDM if kind == "n" else PSDM, x - 0.125, y + 0.125, x + width + 0.125, bottom - 0.125)
        lengths = [item[0] for item in items if not isinstance(item, str)]
        if lvt:
            self.box(LVTN, x - 0.31, found_gates[0][0] + lengths[0] / 2 + 0.18, x + width + 0.31,
                     found_gates[-1][0] - lengths[-1] / 2 - 0.18)
        count = max(1, int((width - 0.29) / 0.34 + 1e-9) + 1)
        first = x + width / 2 - 0.17 * (count - 1)
        for cy, net in found_rows:
            places = rows.get(net, [])
            for k in range(count):
                self.around(LICON, first + 0.34 * k, cy, 0.085)
            left = min([first - 0.17] + [p - 0.085 for p in places])
            right = max([first + 0.34 * (count - 1) + 0.17] + [p + 0.085 for p in places])
            self.box(LI, left, cy - 0.085, right, cy + 0.085)
            for place in places:
                self.mcon(place, cy)
                if isinstance(place, V):
                    self.via(place, cy)
        for (gy, net), length in zip(found_gates, lengths):
            if net not in gates or gates[net][0] is None:
                continue
            pad, places = gates[net]
            self.box(POLY, min(pad, x), gy - length / 2, max(pad, x + width), gy + length / 2)
            self.poly_contact(pad, gy, li_along=pad_li)
            if places:
                self.box(LI, min(places + [pad]) - 0.085, gy - 0.085, max(places + [pad]) + 0.085, gy + 0.085)
            for place in places:
                self.mcon(place, gy)
                if isinstance(place, V):
                    self.via(place, gy)
        return found_rows, found_gates, bottom

# bit cell

CELL_HEIGHT = 3.44


def bitcell(labels=False):
    """8T cell between a VSS rail at y = 0 and a VDDA rail at the top, both shared with the mirrored neighbours."""
    c = Canvas("hinread_bitcell")
    height = CELL_HEIGHT
    wide, narrow, pullup = SIZES["cell_access"][0], SIZES["cell_read"][0], SIZES["cell_pullup"][0]
    bottom, p_bottom = 1.09, 2.6
    y_wwl, y_rwl = 0.425, 0.795
    y_q, y_qb = bottom + wide + 0.3, bottom + wide + 0.64

    # write core NMOS, read port, pull-ups
    a, ag = c.row(0.155, bottom, wide, ["wbl", 0.15, "q", 0.15, "vss", 0.15, "qb", 0.15, "wblb"])
    b, bg = c.row(a[4] + 0.455, bottom, narrow, ["rbl", 0.15, "rn", 0.15, "vss"])
    p, pg = c.row(a[1] - 0.145, p_bottom, pullup, ["q", 0.15, "vdda", 0.15, "qb"], kind="p")
    c.box(NSDM, a[0], bottom - 0.125, b[2], bottom + wide + 0.125)
    c.box(NWELL, 0, p_bottom - 0.18, PITCH, height + 0.33)
    if "cell_pullup" in HVT:
        # up to the shared rail, so it merges with the mirrored neighbour's
        c.box(HVTP, 0, p_bottom - 0.18, PITCH, height)
    a_mid, b_mid, p_mid = bottom + wide / 2, bottom + narrow / 2, p_bottom + pullup / 2

    # write word line gates down to their pads
    for x in (ag[0], ag[3]):
        c.box(POLY, x - 0.075, y_wwl, x + 0.075, bottom)
        c.poly_contact(x, y_wwl)
        c.mcon(x, y_wwl, along="x")
    c.box(POLY, bg[0] - 0.075, y_rwl, bg[0] + 0.075, bottom)
    c.poly_contact(bg[0], y_rwl)
    c.mcon(bg[0], y_rwl, along="x")

    # storage gates run up through the pull-ups; the read driver's gate reaches the QB track
    for x in ag[1:3]:
        c.box(POLY, x - 0.075, bottom, x + 0.075, p_bottom + pullup + 0.13)
    c.box(POLY, bg[1] - 0.075, bottom, bg[1] + 0.075, y_qb)
    c.poly_contact(ag[2], y_q, li_along="x", npc=False)
    c.poly_contact(ag[1], y_qb, li_along="x", npc=False)
    c.box(NPC, ag[1] - 0.185, y_q - 0.185, ag[2] + 0.185, y_qb + 0.185)
    c.poly_contact(bg[1], y_qb, li_along="x")

    # Q: core drain up to the track and across to its gate, the pull-up's drain down on metal 1
    c.box(LI, a[1] - 0.085, a_mid, a[1] + 0.085, y_q + 0.085)
    c.box(LI, a[1] - 0.085, y_q - 0.085, ag[2] + 0.17, y_q + 0.085)
    c.mcon(p[0], p_mid)
    c.mcon(a[1], y_q)
    c.box(MET1, p[0] - 0.115, y_q, p[0] + 0.115, p_mid)

    # QB: pull-up drain down to the track, across to both gates, the core drain up on metal 1
    c.box(LI, p[2] - 0.085, y_qb, p[2] + 0.085, p_mid)
    c.box(LI, ag[1] - 0.17, y_qb - 0.085, bg[1] + 0.17, y_qb + 0.085)
    c.mcon(a[3], a_mid)
    c.mcon(a[3], y_qb)
    c.box(MET1, a[3] - 0.115, a_mid, a[3] + 0.115, y_qb)

    # rails, taps and word lines
    c.box(MET1, 0, -0.17, PITCH, 0.17)
    c.box(MET1, 0, height - 0.17, PITCH, height + 0.17)
    c.box(MET1, 0, y_wwl - 0.115, PITCH, y_wwl + 0.115)
    c.box(MET1, 0, y_rwl - 0.115, PITCH, y_rwl + 0.115)
    for x in (a[2], b[2]):
        c.tap("p", x, 0)
        c.box(LI, x - 0.085, 0, x + 0.085, a_mid)
        c.mcon(x, 0, along="x")
    c.tap("n", p[1], height)
    c.box(LI, p[1] - 0.085, p_mid, p[1] + 0.085, height)
    c.mcon(p[1], height, along="x")

    # bit lines on metal 2, the read bit line between WBLB and a VSS line
    for x, y in ((a[0], a_mid), (a[4], a_mid), (b[0], b_mid)):
        c.mcon(x, y)
        c.via(x, y)
        c.box(MET2, x - 0.13, 0, x + 0.13, height)
    c.via(b[2], 0, along="x")
    c.box(MET2, b[2] - 0.13, 0, b[2] + 0.13, height)
    c.via(p[1], height, along="x")
    c.box(MET2, p[1] - 0.13, 0, p[1] + 0.13, height)

    ports = ((MET1, "RWL", PITCH / 2, y_rwl), (MET1, "WWL", PITCH / 2, y_wwl), (MET2, "RBL", b[0], height / 2),
             (MET2, "WBL", a[0], height / 2), (MET2, "WBLB", a[4], height / 2),
             (MET1, "VDDA", PITCH / 2, height), (MET1, "VSS", PITCH / 2, 0))
    for layer, name, x, y in ports if labels else ():
        c.label(layer, name, x, y)
    return c


# sense amplifier

TRACKS = [0.23, 0.69, 1.15, 1.61, 2.07, 2.53, 2.99, 3.45, 3.91, 4.37]
CENTRE = PITCH / 2
STACK_WIDTH = 1.25
LEFT, RIGHT = CENTRE - 1.15 - STACK_WIDTH / 2, CENTRE + 1.15 - STACK_WIDTH / 2
FINGERS = 8         # pair and mirror fingers per device
SUPPLY_X = (1.0, 3.6)


def units(order, source, length, dummy):
    """Finger pairs sharing their drain, (gate, drain) in the given order, with a dummy at each end."""
    items = [source, (length, dummy), source]
    for gate, drain in order:
        items += [(length, gate), drain, (length, gate), source]
    return items + [(length, dummy), source]


def track(c, x, y0, y1):
    c.box(MET2, x - 0.13, y0, x + 0.13, y1)


def strap(c, x, y0, y1):
    c.box(MET1, x - 0.13, y0, x + 0.13, y1)


def global_line(c, lines, name, y):
    c.box(MET3, 0, y - 0.15, PITCH, y + 0.15)
    lines.setdefault(name, []).append(y)


def senseamp(labels=False):
    c = Canvas("hinread_senseamp")
    lines = {}
    c.probes = {}
    y = pair(c, 0, lines)
    y = load(c, y, lines)
    y = tail(c, y, lines)
    y = latch(c, y, lines)

    # supplies: every VDD and VSS line joins a strap on metal 4
    for name, x in (("VDD", SUPPLY_X[0]), ("VSS", SUPPLY_X[1])):
        c.box(MET4, x - 0.15, 0, x + 0.15, y)
        for at in lines[name]:
            c.via3(x, at)
    c.lines = lines
    if labels:
        for name, at in lines.items():
            c.label(MET3, {"VREF": "INN"}.get(name, name), 0.1, at[0])
        c.label(MET2, "INP", CENTRE, -1)
        for name, x in c.output_x:
            c.label(MET2, name, x, c.outputs[name])
    return c


def pair(c, y, lines):
    """Input pair, ABBA over BAAB in finger pairs; INP and dummy pads in the centre, INN pads at the edges."""
    t, (width, length) = TRACKS, SIZES["pair"]
    finger = width / FINGERS
    c.tap("p", CENTRE, y - 0.35, count=11)
    c.box(MET1, 0.3, y - 0.52, PITCH - 0.3, y - 0.18)
    for x in (t[1], t[8]):
        c.mcon(x, y - 0.35, along="x")
        c.via(x, y - 0.35, along="x")
        c.via2(x, y - 0.35, along="x")
    global_line(c, lines, "VSS", y - 0.35)
    top = y - 0.8
    left = [("INP", "diode"), ("INN", "out"), ("INN", "out"), ("INP", "diode")]
    rows, gates, bottom = c.stack(
        LEFT + STACK_WIDTH - finger, top, finger, units(left, "common", length, "common"),
        rows={"common": [V(t[1])], "diode": [V(t[3])], "out": [V(t[2])]},
        gates={"INP": (LEFT + STACK_WIDTH + 0.275, [V(CENTRE)]), "INN": (0.25, [V(t[0])]),
               "common": (LEFT + STACK_WIDTH + 0.275, [t[1]])})
    right = [("INN", "out"), ("INP", "diode"), ("INP", "diode"), ("INN", "out")]
    c.stack(RIGHT, top, finger, units(right, "common", length, "common"),
            rows={"common": [V(t[8])], "diode": [V(t[6])], "out": [V(t[7])]},
            gates={"INP": (RIGHT - 0.275, [V(CENTRE)]), "INN": (PITCH - 0.25, [V(t[9])]),
                   "common": (LEFT + STACK_WIDTH + 0.275, [t[8]])})

    # dummies share the outer common rows; the right common track joins the left one at the bottom;
    # VREF runs the full length of the edge tracks to screen common from the next column
    for x in (t[1], t[8]):
        strap(c, x, rows[0][0], rows[1][0])
        strap(c, x, rows[-1][0], rows[-2][0])
    c.box(MET1, t[1], rows[-1][0] - 0.13, t[8], rows[-1][0] + 0.13)
    inp = [gy for gy, net in gates if net == "INP"]
    middle = (top + bottom) / 2
    for x in (t[0], t[9]):
        track(c, x, rows[0][0], rows[-1][0])
        c.via2(x, middle)
    global_line(c, lines, "VREF", middle)
    for name, x in (("common", t[1]), ("out", t[2]), ("diode", t[3])):
        c.probes[name] = (x, middle + 0.5)
    track(c, CENTRE, y, inp[-1] - 0.16)
    track(c, t[8], rows[0][0] + 0.16, rows[-1][0] - 0.16)
    for x in t[1:4] + t[6:8]:
        track(c, x, rows[0][0] + 0.16, bottom)
    return bottom


def load(c, y, lines):
    """Mirror and balance device (lvt, common centroid), equaliser PMOS and the EQ inverter, in one n-well."""
    t, (width, length) = TRACKS, SIZES["mirror"]
    finger = width / FINGERS
    well_top = y - 0.34
    tap_y = well_top - 0.325
    c.tap("n", CENTRE, tap_y, count=11)
    c.box(NSDM, LEFT - 0.125, y, RIGHT + STACK_WIDTH + 0.125, tap_y)
    c.box(MET1, 0.1, tap_y - 0.17, PITCH - 0.1, tap_y + 0.17)
    for x in (t[1] + 0.46 * k for k in range(0, 8, 2)):
        c.mcon(x, tap_y, along="x")
    for x in (t[0], t[9]):
        c.via(x, tap_y, along="x")
        c.via2(x, tap_y, along="x")
    global_line(c, lines, "VDD", tap_y)

    # mirror: A = M3 (drain diode), B = M4 (drain out), C = balance (gate out); all gates cross the centre
    top = tap_y - 0.445
    a, b, bal = ("diode", "diode"), ("diode", "out"), ("out", "vdd")
    rows, gates, bottom = c.stack(LEFT + STACK_WIDTH - finger, top, finger, units([a, b, bal, bal, b, a], "vdd", length, "vdd"), kind="p",
                                  lvt="mirror" in LVT, rows={"vdd": [V(t[0])], "diode": [V(t[3])], "out": [V(t[2])]},
                                  gates={"diode": (CENTRE, [V(t[3])]), "out": (CENTRE, [V(t[2])]), "vdd": (CENTRE, [t[0]])})
    c.stack(RIGHT, top, finger, units([b, a, bal, bal, a, b], "vdd", length, "vdd"), kind="p", lvt="mirror" in LVT,
            rows={"vdd": [V(t[9])], "diode": [V(t[6])], "out": [V(t[7])]},
            gates={"diode": (CENTRE, [V(t[6])]), "out": (CENTRE, [V(t[7])]), "vdd": (CENTRE, [t[9]])})
    diode = [gy for gy, net in gates if net == "diode"]
    for x in (t[3], t[6]):
        strap(c, x, diode[0], diode[-1])
    for x in (t[0], t[9]):
        track(c, x, tap_y, rows[-1][0])

    # equaliser PMOS, split over both sides with its gates across the centre
    mirror_bottom = [gy for gy, _ in gates][-1] - length / 2 - 0.18
    width, length = SIZES["eq_p"]
    fingers = math.ceil(width / 2 / STACK_WIDTH)
    side = width / 2 / fingers
    items = ["diode"]
    for k in range(int(fingers)):
        items += [(length, "eq_b"), "out" if k % 2 == 0 else "diode"]
    top = bottom - 0.4
    lvt = "eq_p" in LVT
    rows, gates, bottom = c.stack((t[2] + t[3]) / 2 - side / 2, top, side, items, kind="p", lvt=lvt,
                                  rows={"diode": [V(t[3])], "out": [V(t[2])]}, gates={"eq_b": (CENTRE, [V(CENTRE)])})
    c.stack((t[6] + t[7]) / 2 - side / 2, top, side, items, kind="p", lvt=lvt,
            rows={"diode": [V(t[6])], "out": [V(t[7])]}, gates={"eq_b": (CENTRE, [])})
    eq_b_top = gates[0][0]
    if lvt:
        c.box(LVTN, LEFT - 0.31, mirror_bottom, RIGHT + STACK_WIDTH + 0.31, gates[-1][0] - length / 2 - 0.18)
    c.box(PSDM, LEFT - 0.125, rows[0][0], RIGHT + STACK_WIDTH + 0.125, bottom - 0.125)
    c.box(PSDM, LEFT - 0.125, tap_y - 0.445, RIGHT + STACK_WIDTH + 0.125, bottom)

    # second well tie, then the EQ inverter: PMOS here, NMOS below the well edge, one gate
    tie = bottom - 0.445
    c.tap("n", CENTRE, tie, count=11)
    c.box(MET1, 0.1, tie - 0.17, PITCH - 0.1, tie + 0.17)
    for x in (t[1] + 0.46 * k for k in range(0, 8, 2)):
        c.mcon(x, tie, along="x")
    width_p, width_n = SIZES["eq_inv_p"][0], SIZES["eq_inv_n"][0]
    top = tie - 0.445 - width_p
    contacts, inverter = c.row(CENTRE - 0.645, top, width_p, ["vdd", SIZES["eq_inv_p"][1], "eq_b"], kind="p")
    n_top = top - 0.6
    c.row(CENTRE - 0.645, n_top - width_n, width_n, ["vss", SIZES["eq_inv_n"][1], "eq_b"])
    c.box(POLY, inverter[0] - 0.075, n_top, inverter[0] + 0.075, top)
    if "eq_inv_p" in HVT:
        c.box(HVTP, 0, top - 0.18, PITCH, top + width_p + 0.18)
    pad = top - 0.32
    c.poly_contact(inverter[0], pad, li_along="x")
    c.mcon(inverter[0], pad, along="x")
    c.box(MET1, inverter[0], pad - 0.115, t[8] + 0.13, pad + 0.115)
    c.via(t[8], pad)
    for yy in (top + width_p / 2, n_top - width_n / 2):
        c.mcon(contacts[1], yy)
        c.via(contacts[1], yy)
        c.mcon(contacts[0], yy)
        c.box(MET1, t[0] - 0.13, yy - 0.115, contacts[0] + 0.115, yy + 0.115)
        c.via(t[0], yy, along="x")
    track(c, CENTRE, eq_b_top, n_top - width_n / 2)
    strap(c, t[0], tap_y, top + width_p / 2)
    strap(c, t[9], tap_y, tie)
    well_bottom = top - 0.18
    c.box(NWELL, 0, well_top, PITCH, well_bottom)
    for x in t[1:4] + t[6:8]:
        track(c, x, y, n_top - width_n)
    track(c, t[8], pad, n_top - width_n)
    track(c, t[0], n_top - width_n / 2, n_top - width_n)
    return n_top - width_n


def ties(c, y, lines, name=None):
    """Substrate tie strip with its VSS bar on metal 1, joined to the edge tracks."""
    t = TRACKS
    c.tap("p", CENTRE, y, count=11)
    c.box(MET1, 0.1, y - 0.17, PITCH - 0.1, y + 0.17)
    for x in (t[1] + 0.46 * k for k in range(0, 8, 2)):
        c.mcon(x, y, along="x")
    for x in (t[0], t[9]):
        c.via(x, y, along="x")
    if name:
        for x in (t[0], t[9]):
            c.via2(x, y, along="x")
        global_line(c, lines, name, y)


def jog(c, lines, name, x, y):
    """From li at (x, y) over to the spare track on the right and up to a global line."""
    t = TRACKS
    c.mcon(x, y, along="x")
    c.box(MET1, x, y - 0.115, t[8] + 0.13, y + 0.115)
    c.via(t[8], y)
    c.via2(t[8], y)
    global_line(c, lines, name, y)


def tail(c, y, lines):
    """Equaliser NMOS, then the tail: cascode, eight source units between dummies, keep-alive device, foot switch."""
    t = TRACKS

    # equaliser NMOS, half on each side, straight between the diode and out tracks
    width, length = SIZES["eq_n"]
    top = y - 0.4
    pad = top - width / 2 - 0.13 - 0.145
    for x0, nets in ((t[2] - 0.145, ["out", "diode"]), (t[6] - 0.145, ["diode", "out"])):
        contacts, gate = c.row(x0, top - width / 2, width / 2, [nets[0], length, nets[1]], space=0.07)
        for x in contacts:
            c.mcon(x, top - width / 4)
            c.via(x, top - width / 4)
        c.box(POLY, gate[0] - 0.075, pad, gate[0] + 0.075, top - width / 2)
        c.poly_contact(gate[0], pad, li_along="x")
        c.mcon(gate[0], pad, along="x")
    c.box(NSDM, t[2] - 0.27, y + 0.4, t[7] + 0.27, top - width / 2 - 0.125)
    c.box(MET1, t[2] + 0.23, pad - 0.115, t[8] + 0.13, pad + 0.115)
    c.via(t[8], pad)
    track(c, t[8], pad, y)
    c.via2(t[8], y + 0.2)
    global_line(c, lines, "EQ", y + 0.2)
    for x in (t[3], t[7]):
        track(c, x, y, top - width / 4)

    # substrate ties
    tie = pad - 0.6
    ties(c, tie, lines, "VSS")
    track(c, t[0], y, tie)

    # cascode and units, one strip in the centre
    (width_c, length_c), (unit, length_u) = SIZES["tail_cascode"], SIZES["tail_source"]
    cascode = ["source"]
    for _ in range(round(width_c / unit / 2)):
        cascode += [(length_c, "VBC"), "common", (length_c, "VBC"), "source"]
    units = [(length_u, "source"), "source"]
    for _ in range(TAIL_UNITS // 2):
        units += [(length_u, "VBN"), "foot", (length_u, "VBN"), "source"]
    units += [(length_u, "source"), "source"]
    x0 = CENTRE - 0.5
    top = tie - 0.5
    rows, gates, bottom = c.stack(x0, top, unit, cascode + units,
                                  rows={"source": [V(t[4])], "foot": [V(t[5])], "common": [V(t[1])]},
                                  gates={"VBC": (x0 + 1.275, []), "VBN": (x0 + 1.275, []), "source": (x0 + 1.275, [t[4]])},
                                  pad_li="y")
    vbc = [gy for gy, net in gates if net == "VBC"]
    vbn = [gy for gy, net in gates if net == "VBN"]
    dummies = [gy for gy, net in gates if net == "source"]
    c.box(POLY, x0 + 1.14, vbc[0], x0 + 1.41, vbc[-1])
    c.box(NPC, x0 + 1.09, vbc[0] + 0.195, x0 + 1.46, vbc[-1] - 0.195)
    c.box(LI, x0 + 1.19, vbc[0], x0 + 1.36, vbc[-1])
    c.box(LI, x0 + 1.19, vbn[0], x0 + 1.36, vbn[-1])
    for gy in dummies:
        strap(c, t[4], gy + 0.425, gy - 0.425)
    jog(c, lines, "VBC", x0 + 1.275, (vbc[1] + vbc[2]) / 2)
    last_common = max(i for i, (_, net) in enumerate(rows) if net == "common")
    track(c, t[1], y, rows[last_common][0])
    track(c, t[4], rows[0][0], rows[-1][0])
    c.probes["source"] = (t[4], rows[1][0])

    # keep-alive device between common and VSS
    width, length = SIZES["keep"]
    top = bottom - 0.35 - width
    contacts, gate = c.row(t[1] - 0.145, top, width, ["common", length, "vss"])
    c.mcon(contacts[0], top + width / 2)
    c.via(contacts[0], top + width / 2)
    c.box(LI, contacts[1], top + width / 2 - 0.085, t[9] + 0.085, top + width / 2 + 0.085)
    c.mcon(t[9], top + width / 2)
    c.via(t[9], top + width / 2)
    keep_pad = top + width + 0.275
    c.box(POLY, x0 + 1.275 - 0.075, top + width, x0 + 1.275 + 0.075, keep_pad)
    c.poly_contact(x0 + 1.275, keep_pad, li_along="y")
    c.box(NPC, x0 + 1.09, vbn[-1], x0 + 1.46, keep_pad)
    units_bottom = bottom
    jog(c, lines, "VBN", x0 + 1.275, (vbn[3] + vbn[4]) / 2)
    c.mcon(x0 + 1.275, keep_pad)
    strap(c, x0 + 1.275, (vbn[3] + vbn[4]) / 2, keep_pad)
    track(c, t[1], rows[last_common][0], top + width / 2)

    # foot switch
    width, length = SIZES["foot"]
    fingers = round(width / unit)
    items = ["foot"]
    for k in range(fingers):
        items += [(length, "TAIL"), "vss" if k % 2 == 0 else "foot"]
    top = top - 0.35
    rows, gates, bottom = c.stack(x0, top, width / fingers, items, rows={"foot": [V(t[5])], "vss": [V(t[0])]},
                                  gates={"TAIL": (x0 + 1.275, [])}, pad_li="y")
    c.box(NSDM, t[1] - 0.27, units_bottom, contacts[1] + 0.27, top)
    c.box(POLY, x0 + 1.14, gates[0][0], x0 + 1.41, gates[-1][0])
    c.box(NPC, x0 + 1.09, gates[0][0] + 0.195, x0 + 1.46, gates[-1][0] - 0.195)
    c.box(LI, x0 + 1.19, gates[0][0], x0 + 1.36, gates[-1][0])
    jog(c, lines, "TAIL", x0 + 1.275, (gates[1][0] + gates[2][0]) / 2)
    track(c, t[5], tie, rows[-1][0])
    tie = bottom - 0.445
    ties(c, tie, lines)
    track(c, t[0], y - 0.2, tie)
    track(c, t[9], y - 0.2, tie)
    for x in (t[2], t[6]):
        track(c, x, y, tie - 0.145)
    return tie - 0.145


def latch(c, y, lines):
    """StrongARM latch: inputs and clock, cross-coupled inverters across the well edge, resets, output inverters."""
    t = TRACKS

    # diode comes down on the inner right track; move it out to mirror the out track
    track(c, t[6], y, y - 0.4)
    c.via(t[6], y - 0.4)
    c.box(MET1, t[6] - 0.13, y - 0.515, t[7] + 0.13, y - 0.285)
    c.via(t[7], y - 0.4)

    # input pair and clock: two strips, clock gates across the centre
    width, length = SIZES["lat_in"]
    finger = width / 2
    clock = SIZES["lat_clock"][1]
    top = y - 0.8
    items = ["ltail", (length, "in"), "fall", (length, "in"), "ltail", (clock, "LAT"), "vss"]
    x_left, x_right = t[2] - finger / 2, t[7] - finger / 2
    rows, gates, bottom = c.stack(x_left, top, finger, items, rows={"ltail": [t[3]], "fall": [V(t[1])], "vss": [V(t[0])]},
                                  gates={"in": (x_left + finger + 0.275, [V(t[2])]), "LAT": (CENTRE, [])})
    c.stack(x_right, top, finger, items, rows={"ltail": [t[6]], "fall": [V(t[8])], "vss": [V(t[9])]},
            gates={"in": (x_right - 0.275, [V(t[7])]), "LAT": (CENTRE, [])})
    for x in (t[3], t[6]):
        strap(c, x, rows[0][0], rows[2][0])
    c.box(LI, x_left + finger, rows[0][0] - 0.085, x_right, rows[0][0] + 0.085)
    lat = gates[-1][0]
    c.mcon(CENTRE, lat)
    c.via(CENTRE, lat)
    c.via2(CENTRE, lat)
    global_line(c, lines, "LAT", lat)
    track(c, t[2], y, gates[1][0])
    track(c, t[7], y - 0.4, gates[1][0])
    for x in (t[1], t[8]):
        track(c, x, rows[2][0], rows[2][0])

    # cross-coupled inverters: vertical gates through the well edge, pads at two heights
    width, length = SIZES["cross_n"]
    n_top = bottom - 0.4
    space = (t[3] - t[1] - 0.17 - length) / 2
    left_n, gate_left = c.row(t[1] - 0.145, n_top - width, width, ["fall_p", length, "low_p"], space=space)
    right_n, gate_right = c.row(t[6] - 0.145, n_top - width, width, ["low_n", length, "fall_n"], space=space)
    c.box(NSDM, t[1] - 0.27, n_top - width - 0.125, t[8] + 0.27, bottom + 0.125)
    mid_n = n_top - width / 2
    for x in (t[1], t[3], t[6], t[8]):
        c.mcon(x, mid_n)
        c.via(x, mid_n)
    pad_upper = n_top - width - 0.275
    pad_lower = pad_upper - 0.4
    p_top = pad_lower - 0.32
    width_p = SIZES["cross_p"][0]
    left_p, _ = c.row(t[1] - 0.145, p_top - width_p, width_p, ["vdd", length, "low_p"], kind="p", space=space)
    right_p, _ = c.row(t[6] - 0.145, p_top - width_p, width_p, ["low_n", length, "vdd"], kind="p", space=space)
    mid_p = p_top - width_p / 2
    for x in (t[3], t[6]):
        c.mcon(x, mid_p)
        c.via(x, mid_p)
    for x, edge in ((t[1], t[0]), (t[8], t[9])):
        c.box(LI, min(x, edge) - 0.085, mid_p - 0.085, max(x, edge) + 0.085, mid_p + 0.085)
        c.mcon(edge, mid_p)
        c.via(edge, mid_p)
    for gate, pad, target in ((gate_left[0], pad_upper, t[6]), (gate_right[0], pad_lower, t[3])):
        c.box(POLY, gate - length / 2, p_top, gate + length / 2, n_top - width)
        c.poly_contact(gate, pad, along="x", li_along="x")
        c.mcon(gate, pad, along="x")
        c.box(MET1, min(gate, target) - 0.13, pad - 0.115, max(gate, target) + 0.13, pad + 0.115)
        c.via(target, pad, along="x")
    well_top = p_top + 0.18

    # well ties
    tie = p_top - width_p - 0.445
    c.tap("n", CENTRE, tie, count=11)
    c.box(MET1, 0.1, tie - 0.17, PITCH - 0.1, tie + 0.17)
    for x in (t[1] + 0.46 * k + 0.23 for k in range(0, 8, 2)):
        c.mcon(x, tie, along="x")
    for x in (t[0], t[9]):
        c.via(x, tie, along="x")
        c.via2(x, tie, along="x")
    global_line(c, lines, "VDD", tie)

    # resets, gates across the centre
    width, length = SIZES["reset"]
    top = tie - 0.445
    items = ["fall", (length, "LAT"), "vdd", (length, "LAT"), "low"]
    rows, gates, bottom = c.stack(t[2] - width / 2, top, width, items, kind="p",
                                  rows={"fall": [V(t[1])], "vdd": [V(t[0])], "low": [V(t[3])]}, gates={"LAT": (CENTRE, [])},
                                  pad_li="y")
    c.stack(t[7] - width / 2, top, width, items, kind="p",
            rows={"fall": [V(t[8])], "vdd": [V(t[9])], "low": [V(t[6])]}, gates={"LAT": (CENTRE, [])}, pad_li="y")
    c.box(POLY, CENTRE - 0.135, gates[0][0], CENTRE + 0.135, gates[1][0])
    c.box(NPC, CENTRE - 0.185, gates[0][0] + 0.195, CENTRE + 0.185, gates[1][0] - 0.195)
    c.box(LI, CENTRE - 0.085, gates[0][0], CENTRE + 0.085, gates[1][0])
    c.mcon(CENTRE, (gates[0][0] + gates[1][0]) / 2)
    c.via(CENTRE, (gates[0][0] + gates[1][0]) / 2)
    track(c, CENTRE, lat, (gates[0][0] + gates[1][0]) / 2)
    for x in (t[1], t[8]):
        track(c, x, y - 0.8, rows[0][0])
    for x in (t[3], t[6]):
        track(c, x, mid_n, rows[-1][0])

    # output inverters
    width_p, length = SIZES["out_p"]
    width_n = SIZES["out_n"][0]
    p_top = bottom - 0.35
    left_p, gate_left = c.row(t[1] - 0.145, p_top - width_p, width_p, ["vdd", length, "OUTP"], kind="p", space=0.07)
    right_p, gate_right = c.row(t[7] - 0.145, p_top - width_p, width_p, ["OUTN", length, "vdd"], kind="p", space=0.07)
    c.box(PSDM, t[1] - 0.27, p_top + 0.125, t[8] + 0.27, top + 0.125)
    pad = p_top - width_p - 0.32
    n_top = pad - 0.275
    c.row(t[1] - 0.145, n_top - width_n, width_n, ["vss", length, "OUTP"], space=0.07)
    c.row(t[7] - 0.145, n_top - width_n, width_n, ["OUTN", length, "vss"], space=0.07)
    well_bottom = p_top - width_p - 0.18
    c.box(NWELL, 0, well_top, PITCH, well_bottom)
    if "out_p" in HVT:
        # ends 0.18 above the gates, short of the standard-vt resets above
        c.box(HVTP, 0, p_top + 0.18, PITCH, well_bottom)
    for gate, target in ((gate_left[0], t[3]), (gate_right[0], t[6])):
        c.box(POLY, gate - 0.075, n_top - width_n, gate + 0.075, p_top - width_p)
        c.poly_contact(gate, pad, along="x", li_along="x")
        c.box(LI, min(gate, target) - 0.085, pad - 0.085, max(gate, target) + 0.085, pad + 0.085)
        c.mcon(target, pad, along="x")
        c.via(target, pad, along="x")
    for mid, edges in ((p_top - width_p / 2, (t[0], t[9])), (n_top - width_n / 2, (t[0], t[9]))):
        for x, edge in ((t[1], edges[0]), (t[8], edges[1])):
            c.box(LI, min(x, edge) - 0.085, mid - 0.085, max(x, edge) + 0.085, mid + 0.085)
            c.mcon(edge, mid)
            c.via(edge, mid)
        for x in (t[2], t[7]):
            c.mcon(x, mid)
            c.via(x, mid)
    for x in (t[3], t[6]):
        track(c, x, rows[-1][0], pad)
    c.outputs, c.output_x = {}, (("OUTP", t[2]), ("OUTN", t[7]))
    for name, x in c.output_x:
        track(c, x, p_top - width_p / 2, n_top - width_n / 2)
        c.outputs[name] = pad
    tie = n_top - width_n - 0.445
    ties(c, tie, lines, "VSS")
    for x in (t[0], t[9]):
        track(c, x, y + 0.2, mid_n)
        track(c, x, mid_p, p_top - width_p / 2)
        track(c, x, n_top - width_n / 2, tie)
    return tie - 0.145


# column

ARRAY_BOTTOM = 3.6
ROWS = 16


def array(c, cell, y):
    """Sixteen cells, every other one mirrored so that neighbours share their rails."""
    for row in range(ROWS):
        c.place(cell, 0, y + (row + row % 2) * CELL_HEIGHT, mirror=row % 2 == 1)
    return cell


def column(sa, cell):
    c = Canvas("hinread_column")
    c.place(sa)
    t, lines = TRACKS, {name: list(at) for name, at in sa.lines.items()}

    # read bit line precharge in its own well on VDD
    width, length = SIZES["precharge"]
    bottom = 0.7
    contacts, gate = c.row(CENTRE - 0.645, bottom, width, ["vdd", length, "rbl"], kind="p")
    c.box(NWELL, 0, 0.3, PITCH, bottom + width + 0.18)
    pad = bottom - 0.32
    c.box(POLY, gate[0] - 0.075, pad, gate[0] + 0.075, bottom)
    c.poly_contact(gate[0], pad, li_along="x")
    c.box(LI, 1.4 - 0.085, pad - 0.085, gate[0], pad + 0.085)
    c.stack_to(MET3, 1.4, pad, along="x")
    global_line(c, lines, "PRE_B", pad)
    supply = bottom + width / 2 - 0.3
    c.tap("n", 0.6, supply)
    for x in (0.6, contacts[0]):
        c.stack_to(MET3, x, supply)
    c.box(MET3, 0, supply - 0.2, PITCH, supply + 0.2)
    c.via3(SUPPLY_X[0], supply)
    c.mcon(contacts[1], supply)
    c.via(contacts[1], supply)

    # read bit line: centre track down to the pair, over to the cells' track below the array
    turn = ARRAY_BOTTOM - 0.3
    c.box(MET2, CENTRE - 0.13, -0.2, CENTRE + 0.13, turn + 0.13)
    c.box(MET2, CENTRE - 0.13, turn - 0.13, 2.9 + 0.13, turn + 0.13)
    c.box(MET2, 2.9 - 0.13, turn - 0.13, 2.9 + 0.13, ARRAY_BOTTOM + 0.2)

    # array VSS joins the sense amplifier's on metal 4
    c.box(MET2, 3.9 - 0.13, turn - 0.16, 3.9 + 0.13, ARRAY_BOTTOM + 0.2)
    c.via2(3.9, turn)
    c.box(MET3, 0, turn - 0.15, PITCH, turn + 0.15)
    c.via3(SUPPLY_X[1], turn)
    for x, top in ((SUPPLY_X[0], supply), (SUPPLY_X[1], turn)):
        c.box(MET4, x - 0.15, -0.2, x + 0.15, top + 0.165)
    array(c, cell, ARRAY_BOTTOM)

    # ports and probed nets
    top = ARRAY_BOTTOM + ROWS * CELL_HEIGHT
    for row in range(ROWS):
        base = ARRAY_BOTTOM + (row + row % 2) * CELL_HEIGHT
        sign = -1 if row % 2 else 1
        c.label(MET1, f"RWL{row}", PITCH / 2, base + sign * 0.795)
        c.label(MET1, f"WWL{row}", PITCH / 2, base + sign * 0.425)
        c.label(MET1, f"xcell{row}/Q", 0.8, base + sign * 2.3)
    c.label(MET2, "WBL", 0.3, top - 0.5)
    c.label(MET2, "WBLB", 2.3, top - 0.5)
    c.label(MET1, "VDDA", PITCH / 2, ARRAY_BOTTOM + CELL_HEIGHT)
    c.label(MET2, "RBL", CENTRE, 2.5)
    for name in ("PRE_B", "TAIL", "EQ", "LAT", "VREF", "VBN", "VBC", "VDD", "VSS"):
        c.label(MET3, name, 0.1, lines[name][0])
    for name, x in (("OUTP", t[2]), ("OUTN", t[7])):
        c.label(MET2, name, x, sa.outputs[name])
    for name, (x, y) in sa.probes.items():
        c.label(MET2, f"xsa/{name}", x, y)
    return c


def build(top):
    """Every cell; the one named top carries its own port labels."""
    drawable()
    cell, sa = bitcell(top == "hinread_bitcell"), senseamp(top == "hinread_senseamp")
    return {one.cell.name: one for one in (cell, sa, column(sa, cell))}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds/hinread_column.gds")
    parser.add_argument("--top", default="hinread_column")
    args = parser.parse_args()
    top = build(args.top)[args.top].cell
    library = gdstk.Library("hinread", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)


if __name__ == "__main__":
    main()

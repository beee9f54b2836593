"""Coupling of the middle column's read bit line to its neighbours, from three abutted columns extracted by Magic."""

import argparse
import collections
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

SIDES = "LMR"
SCALES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

MAGIC = """crashbackups stop
drc off
gds read {gds}
if {{[cellname list exists neighbours] eq 0}} {{ error "no cell neighbours" }}
load neighbours
select top cell
extract do local
extract do aliases
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice -o neighbours.spice
puts "EXTRACTED"
quit -noprompt
"""


def abut(column_gds, out, pitch):
    """Three copies of the column side by side, flattened, each label marked L_, M_ or R_ by its column."""
    library = gdstk.read_gds(column_gds)
    column = next(cell for cell in library.top_level() if cell.name == "hinread_column")
    row = gdstk.Cell("neighbours")
    for k in range(3):
        row.add(gdstk.Reference(column, (k * pitch, 0)))
    row.flatten()
    labels = list(row.labels)
    row.remove(*labels)
    for label in labels:
        side = SIDES[int(label.origin[0] // pitch)]
        row.add(gdstk.Label(f"{side}_{label.text}", label.origin, layer=label.layer, texttype=label.texttype))
    flat = gdstk.Library("neighbours", unit=1e-6, precision=1e-9)
    flat.add(row)
    flat.write_gds(out)


def value(text):
    match = re.fullmatch(r"([-+\d.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a capacitance: {text}")
    unit = match[2][:1].lower()
    if unit not in SCALES:
        raise ValueError(f"unknown unit in {text}")
    return float(match[1]) * SCALES[unit]


def capacitors(spice_text):
    """{(net, net): farads}, summed over every capacitor card between two nets."""
    found = collections.defaultdict(float)
    count = 0
    for line in spice_text.splitlines():
        if not line[:1] in ("C", "c"):
            continue
        parts = line.split()
        if len(parts) < 4:
            raise ValueError(f"unreadable capacitor: {line}")
        found[tuple(sorted(parts[1:3]))] += value(parts[3])
        count += 1
    if not count:
        raise ValueError("the netlist holds no capacitor")
    return dict(found)


def aliases(ext_text):
    """{name: its net's other names}, from Magic's equiv records."""
    groups = {}
    for first, second in re.findall(r'^equiv "([^"]+)" "([^"]+)"', ext_text, re.M):
        merged = groups.get(first, {first}) | groups.get(second, {second})
        for name in merged:
            groups[name] = merged
    return groups


def places(ext_text):
    """{node: x in Magic's units} for every node record of the .ext file."""
    return {name: int(x) for name, x in re.findall(r'^node "([^"]+)" \S+ \S+ (-?\d+) -?\d+', ext_text, re.M)}


def side_of(net, groups, at, pitch_units):
    """L, M or R for a net that lies in one column, S for one that the columns share (rails, word lines)."""
    names = groups.get(net, {net})
    marked = {name[0] for name in names if re.match(r"[LMR]_", name)}
    if len(marked) > 1:
        return "S"
    if marked:
        return marked.pop()
    xs = [at[name] for name in names if name in at]
    if not xs:
        raise ValueError(f"no place known for the net {net}")
    return SIDES[min(2, max(0, int(min(xs) // pitch_units)))]


def coupling(caps, victim, groups, at, pitch_units):
    """{side: {net: farads}} of every capacitor from the victim to a net in another column or shared."""
    found = collections.defaultdict(dict)
    for (one, other), farads in caps.items():
        if victim not in (one, other) or one == other:
            continue
        net = other if one == victim else one
        side = side_of(net, groups, at, pitch_units)
        if side != "M":
            found[side][net] = found[side].get(net, 0.0) + farads
    return found


def wiring(caps, net):
    """Farads of every capacitor on the net, matched without regard to case."""
    net = net.lower()
    found = [farads for pair, farads in caps.items() if net in (pair[0].lower(), pair[1].lower()) and pair[0] != pair[1]]
    if not found:
        raise ValueError(f"no capacitor on {net}")
    return sum(found)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/gds/hinread_column.gds")
    parser.add_argument("--out", default="build/neighbours")
    parser.add_argument("--pitch", type=float, default=4.6)
    parser.add_argument("--totals", help="only print the wiring capacitance of the main nets of this extracted column")
    args = parser.parse_args()
    if args.totals:
        caps = capacitors(Path(args.totals).read_text())
        for net in ("RBL", "WBL", "WBLB", "xsa_diode", "xsa_out", "xsa_common"):
            print(f"{net.lower()}_ff = {wiring(caps, net) * 1e15:.3f}")
        return

    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    abut(args.gds, folder / "neighbours.gds", args.pitch)

    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    (folder / "extract.tcl").write_text(MAGIC.format(gds="neighbours.gds"))
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"], cwd=folder,
                         capture_output=True, text=True, timeout=1200)
    (folder / "extract.log").write_text(run.stdout + run.stderr)
    if "EXTRACTED" not in run.stdout or not (folder / "neighbours.spice").exists():
        sys.exit(f"Magic did not finish the extraction; see {folder}/extract.log")

    ext = (folder / "neighbours.ext").read_text()
    # Magic's length unit is lscale in 1e-5 centimicrons, so 1e8 / lscale of them make one um.
    scale = re.search(r"^scale \d+ \d+ (\d+)", ext, re.M)
    if not scale:
        sys.exit("neighbours.ext has no scale record")
    units_per_um = 1e8 / int(scale[1])
    groups, at = aliases(ext), places(ext)
    caps = capacitors((folder / "neighbours.spice").read_text())
    pitch_units = args.pitch * units_per_um
    for name, figure in (("RBL", "rbl"), ("xsa/diode", "diode"), ("xsa/out", "out"), ("xsa/common", "common")):
        victim = "M_" + name
        if not any(victim in pair for pair in caps):
            sys.exit(f"the middle column's {name} is not in the extracted netlist")
        found = coupling(caps, victim, groups, at, pitch_units)
        for side, word in (("L", "left"), ("R", "right")):
            if figure == "rbl":
                for net, farads in sorted(found.get(side, {}).items(), key=lambda item: -item[1]):
                    if farads >= 1e-18:
                        print(f"  {word:5s} {net:24s} {farads * 1e15:8.4f} fF")
            print(f"{figure}_{word}_ff = {sum(found.get(side, {}).values()) * 1e15:.4f}")
        total = sum(farads for pair, farads in caps.items() if victim in pair and pair[0] != pair[1])
        print(f"{figure}_total_ff = {total * 1e15:.4f}")


if __name__ == "__main__":
    main()

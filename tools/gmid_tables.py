#!/usr/bin/env python3
"""Generate gm/ID, mismatch and gate-delay tables for hinread sizing in ngspice."""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIBRARY = "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice"

# Corners of the sign-off configuration: process, supply, temperature
CORNERS = {
    "tt": ("tt", 1.80, 25),
    "ss": ("ss", 1.62, -20),
    "ff": ("ff", 1.98, 85),
    "sf": ("sf", 1.62, -20),
    "fs": ("fs", 1.62, 85),
}

DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.5, 1.0, 2.0]),
    "pfet_01v8": ("p", [0.15, 0.5, 1.0, 2.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 2.0]),
}

# Mismatch sample sizes (W, L in um) for each device
MISMATCH_SIZES = {
    "nfet_01v8": [(0.42, 0.15), (1.0, 0.5), (2.0, 1.0), (5.0, 0.5)],
    "pfet_01v8": [(0.42, 0.15), (1.0, 0.5), (2.0, 1.0)],
    "pfet_01v8_lvt": [(1.0, 0.35), (2.0, 1.0), (5.0, 4.0)],
}
MISMATCH_COPIES = 60
WIDTH = 2.0


def junctions(width):
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def run_ngspice(deck):
    with tempfile.TemporaryDirectory(prefix="hinread_tables_") as folder:
        path = pathlib.Path(folder) / "run.sp"
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=600)
        output = result.stdout + result.stderr
        data = pathlib.Path(folder) / "out.txt"
        if result.returncode != 0 or not data.exists():
            raise RuntimeError(f"ngspice failed:\n{output[-2000:]}")
        return data.read_text()


def header(section, corner):
    process, vdd, temp = CORNERS[corner]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return (f"* {section} at {corner}\n.lib {LIBRARY.format(pdk=pdk)} {process}{section}\n"
            f".option num_threads=1 seed=7\n.temp {temp}\n")


def gmid_sweep(device, corner):
    """Sweep VGS at |VDS| = VDD/2 and return rows of (L, VGS, ID/W, gm/ID, gm/gds, VT)."""
    kind, lengths = DEVICES[device]
    _, vdd, _ = CORNERS[corner]
    sign = 1 if kind == "n" else -1
    rows = []
    for length in lengths:
        model = f"sky130_fd_pr__{device}"
        internal = f"@m.xm1.m{model}"
        bulk = "0" if kind == "n" else "vdd"
        source = "0" if kind == "n" else "vdd"
        deck = header("", corner) + f"""
vdd vdd 0 {vdd}
vg g 0 0
vd d 0 {vdd / 2}
xm1 d g {source} {bulk} {model} W={WIDTH} L={length} {junctions(WIDTH)}
.control
save {internal}[id] {internal}[gm] {internal}[gds] {internal}[vth]
dc vg 0 {vdd} 0.01
wrdata out.txt {internal}[id] {internal}[gm] {internal}[gds] {internal}[vth]
.endc
.end
"""
        values = [list(map(float, line.split())) for line in run_ngspice(deck).splitlines() if line.strip()]
        for record in values:
            vg, current, gm, gds, vth = record[0], abs(record[1]), record[3], record[5], abs(record[7])
            vgs = vg if kind == "n" else vdd - vg
            if current <= 0 or gds <= 0:
                continue
            rows.append((length, vgs, current / WIDTH, gm / current, gm / gds, vth))
    return rows


def mismatch_sigma(device, corner):
    """Per-device threshold sigma from MISMATCH_COPIES diode-connected copies at a fixed current density."""
    kind, _ = DEVICES[device]
    _, vdd, _ = CORNERS[corner]
    model = f"sky130_fd_pr__{device}"
    results = []
    for width, length in MISMATCH_SIZES[device]:
        current = 0.1e-6 * width / length
        lines = [header("_mm", corner), f"vdd vdd 0 {vdd}"]
        for index in range(MISMATCH_COPIES):
            if kind == "n":
                lines.append(f"i{index} vdd g{index} {current:.4g}")
                lines.append(f"xm{index} g{index} g{index} 0 0 {model} W={width} L={length} {junctions(width)}")
            else:
                lines.append(f"i{index} g{index} 0 {current:.4g}")
                lines.append(f"xm{index} g{index} g{index} vdd vdd {model} W={width} L={length} {junctions(width)}")
        nodes = " ".join(f"v(g{index})" for index in range(MISMATCH_COPIES))
        lines += [".control", "op", f"wrdata out.txt {nodes}", ".endc", ".end"]
        fields = run_ngspice("\n".join(lines) + "\n").split()
        voltages = [float(value) for value in fields[1::2]]
        if len(voltages) != MISMATCH_COPIES:
            raise RuntimeError(f"{device} {width}/{length}: {len(voltages)} of {MISMATCH_COPIES} copies read")
        mean = sum(voltages) / len(voltages)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in voltages) / (len(voltages) - 1))
        results.append((width, length, sigma * 1e3, sigma * 1e3 * math.sqrt(width * length)))
    return results


def gate_delays(corner):
    """Inverter and NAND2 delay (50 to 50 percent, average of both edges) against fanout."""
    _, vdd, _ = CORNERS[corner]
    rows = []
    for gate in ("inv", "nand2"):
        for fanout in (1, 2, 4, 8, 16):
            loads = "\n".join(f"xl{index} y l{index} vdd 0 inverter" for index in range(fanout))
            deck = header("", corner) + f"""
.subckt inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 {junctions(0.84)}
xn y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 {junctions(0.42)}
.ends
.subckt nand a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 {junctions(0.84)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 {junctions(0.84)}
xna y a m vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 {junctions(0.84)}
xnb m b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 {junctions(0.84)}
.ends
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 1n 50p 50p 2n 4n)
xd1 in a1 vdd 0 inverter
xd2 a1 a vdd 0 inverter
{"xg a y vdd 0 inverter" if gate == "inv" else "xg a vdd y vdd 0 nand"}
{loads}
.tran 2p 6n
.control
run
let half = {vdd / 2}
meas tran fall trig v(a) val=half rise=1 targ v(y) val=half fall=1
meas tran rise trig v(a) val=half fall=1 targ v(y) val=half rise=1
echo "$&fall $&rise" > out.txt
.endc
.end
"""
            fall, rise = map(float, run_ngspice(deck).split())
            rows.append((gate, fanout, fall * 1e12, rise * 1e12, (fall + rise) / 2 * 1e12))
    return rows


def write_table(path, title, columns, rows, formats):
    lines = [f"# {title}", f"# Generated by tools/gmid_tables.py; do not edit by hand.", "# " + " ".join(columns)]
    lines += [" ".join(format.format(value) for format, value in zip(formats, row)) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "tables"))
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for corner in CORNERS:
            for device in DEVICES:
                jobs[("gmid", device, corner)] = pool.submit(gmid_sweep, device, corner)
                jobs[("mismatch", device, corner)] = pool.submit(mismatch_sigma, device, corner)
            jobs[("delay", None, corner)] = pool.submit(gate_delays, corner)
        results = {key: job.result() for key, job in jobs.items()}

    for device in DEVICES:
        rows = []
        for corner in CORNERS:
            rows += [(corner, *row) for row in results[("gmid", device, corner)][::5]]
        write_table(out / f"gmid_{device}.txt", f"gm/ID of sky130_fd_pr__{device}, W {WIDTH} um, |VDS| = VDD/2, per corner",
                    ["corner", "L_um", "VGS_V", "ID_per_W_A_um", "gm_over_ID_1_V", "gm_over_gds", "VT_V"], rows,
                    ["{}", "{:.2f}", "{:.3f}", "{:.4e}", "{:.3f}", "{:.2f}", "{:.4f}"])
    rows = []
    for device in DEVICES:
        for corner in CORNERS:
            rows += [(device, corner, *row) for row in results[("mismatch", device, corner)]]
    write_table(out / "mismatch.txt", f"Threshold sigma per device from {MISMATCH_COPIES} diode-connected copies at 100 nA a square",
                ["device", "corner", "W_um", "L_um", "sigma_VT_mV", "A_VT_mV_um"], rows,
                ["{}", "{}", "{:.2f}", "{:.2f}", "{:.3f}", "{:.3f}"])
    rows = []
    for corner in CORNERS:
        rows += [(corner, *row) for row in results[("delay", None, corner)]]
    write_table(out / "delay.txt", "Gate delay against fanout of 0.84/0.42 inverters, 50 to 50 percent",
                ["corner", "gate", "fanout", "fall_ps", "rise_ps", "mean_ps"], rows,
                ["{}", "{}", "{}", "{:.1f}", "{:.1f}", "{:.1f}"])
    return 0


if __name__ == "__main__":
    sys.exit(main())

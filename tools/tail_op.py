#!/usr/bin/env python3
"""Operating point of the bias and one sense amplifier at each sign-off corner.

Prints the sense amplifier's supply current with TAIL high and both inputs at VREF of code 3
(its tail plus the keep-alive device), the bias block's supply current, VBN, VBC and the drop
across the foot switch and across its copy in the bias, then the sense amplifier's current with
TAIL low (the keep-alive device alone). The resistors are the kit's nominal ones; the sign-off
corners move them with ss and ff.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from gmid_tables import CORNERS, LIBRARY, ROOT  # noqa: E402

PRINTED = ["i(vsa)", "i(vbias)", "v(vbn)", "v(vbc)", "v(xsa.foot)", "v(xbias.foot_n)", "keep_alive"]


def deck(corner):
    """ngspice deck of the operating point at one corner."""
    process, vdd, temp = CORNERS[corner]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    vref = vdd - 4 * vdd / 45  # code 3
    return f"""* hinread bias and sense amplifier operating point, corner {corner}
.lib {LIBRARY.format(pdk=pdk)} {process}
.param mc_mm_switch=0
.include {ROOT}/spice/hinread_bias.spice
.include {ROOT}/spice/hinread_senseamp.spice
.option num_threads=1
.temp {temp}
Vdd vdd 0 {vdd}
Vsa vdd vdd_sa 0
Vbias vdd vdd_bias 0
Vsleep sleep 0 0
xbias sleep vbn vbc vdd_bias 0 hinread_bias
Vtail tail 0 {vdd}
Veq eq 0 0
Vlat lat 0 0
Vinp inp 0 {vref:.4f}
Vinn inn 0 {vref:.4f}
xsa inp inn tail eq lat vbn vbc outp outn vdd_sa 0 hinread_senseamp
.control
op
print {" ".join(PRINTED[:-1])}
alter vtail dc=0
op
let keep_alive = i(vsa)
print keep_alive
.endc
.end
"""


def run(corner):
    """Run one corner; return the printed values in the order of PRINTED."""
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / f"tail_op_{corner}.sp"
        path.write_text(deck(corner))
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                                check=False, cwd=folder)
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in PRINTED:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in PRINTED if name not in values]
    if result.returncode != 0 or missing:
        sys.exit(f"tail_op: corner {corner}: ngspice exit {result.returncode}, "
                 f"missing {missing}\n{result.stderr[-2000:]}")
    return [values[name] for name in PRINTED]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    args = parser.parse_args()
    unknown = [corner for corner in args.corners if corner not in CORNERS]
    if unknown:
        sys.exit(f"tail_op: unknown corner {', '.join(unknown)}")
    print("corner  sense_amp_uA  bias_uA  VBN_V  VBC_V  foot_mV  bias_foot_mV  keep_alive_uA")
    for corner in args.corners:
        sense, bias, vbn, vbc, foot, bias_foot, keep = run(corner)
        print(f"{corner:6s}  {sense * 1e6:12.1f}  {bias * 1e6:7.1f}  {vbn:5.3f}  {vbc:5.3f}  {foot * 1e3:7.1f}"
              f"  {bias_foot * 1e3:12.1f}  {keep * 1e6:13.2f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Runs the sequencer testbench and its reset test in Icarus and prints their two figures."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TIMEOUT = 600

BENCHES = [
    ("hinread_screen_tb", ["tb/hinread_screen_tb.sv", "rtl/hinread_screen.sv", "model/hinread_model.sv"],
     "failures"),
    ("hinread_screen_reset_tb", ["tb/hinread_screen_reset_tb.sv", "rtl/hinread_screen.sv"],
     "unknown_outputs"),
]


def run(command, log):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        log.write(f"$ {' '.join(command)}\ntimed out after {TIMEOUT} s\n")
        return None, f"timed out after {TIMEOUT} s"
    output = result.stdout + result.stderr
    log.write(f"$ {' '.join(command)}\n{output}\n")
    return result.returncode, output


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"run_sequencer: {tool} not found", file=sys.stderr)
            return 1

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sequencer").resolve()
    work.mkdir(parents=True, exist_ok=True)
    figures = []
    with open(work / "sequencer.log", "w") as log:
        for top, sources, figure in BENCHES:
            image = str(work / f"{top}.vvp")
            status, output = run(["iverilog", "-g2012", "-s", top, "-o", image] + sources, log)
            if status != 0:
                print(output, file=sys.stderr)
                print(f"run_sequencer: {top} does not compile", file=sys.stderr)
                return 1

            # the testbenches open their parameter files relative to the project root
            status, output = run(["vvp", "-n", image], log)
            for line in output.splitlines():
                if not line.startswith(f"{figure} ="):
                    print(line)
            if status != 0 or re.search(r"FATAL|^ERROR", output, re.MULTILINE):
                print(f"run_sequencer: {top} stopped with status {status}", file=sys.stderr)
                return 1
            values = re.findall(rf"^{figure} = (\d+)$", output, re.MULTILINE)
            if len(values) != 1:
                print(f"run_sequencer: {top} printed {len(values)} '{figure} =' lines, expected 1",
                      file=sys.stderr)
                return 1
            figures.append((figure, int(values[0])))

    for figure, value in figures:
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

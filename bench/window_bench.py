#!/usr/bin/env python3
"""Window bench: the pass window of one column over the eight codes, on transistors and on the model.

Both a plain column and one stressed by a leakage path on RBL are judged. A window with no passing
code is taken as lo = 8 and hi = -1, so it differs from any real window by the full range.
"""

import concurrent.futures
import csv
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "bench"))

import characterise  # noqa: E402
from model_bench import icarus  # noqa: E402
from measure import MeasureError, read_raw  # noqa: E402

CODES = range(8)
PATTERNS = ("checkerboard", "inverse")
VARIANTS = {"plain": False, "stressed": True}
# Workers for the code sweep, beside the one that characterises
JOBS = int(os.environ.get("WINDOW_JOBS", "3"))


def transistor_read(env, variant, code, pattern):
    name = f"window_{variant}_{code}_{pattern}"
    deck, timing, reads = characterise.read_deck(env, pattern, code, stress=VARIANTS[variant], raw=f"{name}.raw")
    characterise.run(env, name, deck)
    return characterise.read_results(read_raw(env.folder / f"{name}.raw"), timing, reads, code)


def window(passing):
    """lo, hi, none, gap of a set of passing codes."""
    if not passing:
        return 8, -1, True, False
    low, high = min(passing), max(passing)
    return low, high, False, len(passing) != high - low + 1


def model_window(env, params):
    output = icarus(env.folder, "hinread_model_window_tb",
                    ["model/window_tb.sv", "rtl/hinread_screen.sv", "model/hinread_model.sv"], params)
    found = re.search(r"^window lo=(\d) hi=(\d) none=(\d) gap=(\d)$", output, re.MULTILINE)
    if not found:
        raise characterise.CharacteriseError("the screen on the model printed no window")
    low, high, none, gap = (int(value) for value in found.groups())
    margins = [(int(code), int(bit), float(value), int(passed)) for code, bit, value, passed in
               re.findall(r"^margin code=(\d) bit=(\d) rbl_minus_vref_mv=(\S+) pass=(\d)$", output, re.MULTILINE)]
    if len(margins) != 16:
        raise characterise.CharacteriseError(f"the model printed {len(margins)} margins, expected 16")
    if none:
        return (8, -1, True, False), margins
    return (low, high, False, bool(gap)), margins


def main():
    try:
        env = characterise.Environment.from_signoff()

        # the code sweep runs beside the characterisation, which is one chain of runs
        jobs = [(variant, code, pattern) for variant in VARIANTS for code in CODES for pattern in PATTERNS]
        with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
            futures = {job: pool.submit(transistor_read, env, *job) for job in jobs}
            plain = characterise.characterise(env)
            params = {"plain": env.folder / "plain.params", "stressed": env.folder / "stressed.params"}
            characterise.write_params(params["plain"], plain, characterise.params_title())
            stressed = characterise.characterise(env, stress=True, base=plain)
            characterise.write_params(params["stressed"], stressed, characterise.params_title(True))
            done = {job: future.result() for job, future in futures.items()}

        rows = []
        lines = []
        for variant in VARIANTS:
            passing = set()
            for code in CODES:
                results = [result for pattern in PATTERNS for result in done[(variant, code, pattern)]]
                if all(result["right"] for result in results):
                    passing.add(code)
                for pattern in PATTERNS:
                    for result in done[(variant, code, pattern)]:
                        rows.append([variant, "transistor", code, pattern, result["data"],
                                     f"{result['margin'] * 1e3:.2f}", int(result["right"])])
            transistor = window(passing)
            modelled, margins = model_window(env, params[variant])
            for code, bit, value, passed in margins:
                rows.append([variant, "model", code, "either", bit, f"{value:.2f}", passed])
            error = max(abs(transistor[0] - modelled[0]), abs(transistor[1] - modelled[1]))
            lines += [f"{variant}: transistor window lo {transistor[0]} hi {transistor[1]} none {int(transistor[2])} "
                      f"gap {int(transistor[3])}; model window lo {modelled[0]} hi {modelled[1]} "
                      f"none {int(modelled[2])} gap {int(modelled[3])}",
                      f"error_steps = {error}"]
    except (characterise.CharacteriseError, MeasureError) as error:
        print(f"window bench: {error}", file=sys.stderr)
        return 1

    with open(env.folder / "window.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["column", "source", "code", "pattern", "bit", "margin_mv", "pass"])
        writer.writerows(rows)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

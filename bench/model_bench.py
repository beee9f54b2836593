#!/usr/bin/env python3
"""Model bench: characterise the blocks at the corner, read with the model in Icarus and with transistors,
and hold the model's VREF after SLEEP falls against the transistor ladder's."""

import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))

import characterise  # noqa: E402
from measure import MeasureError, read_raw  # noqa: E402


def icarus(folder, top, sources, params, arguments=()):
    image = folder / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *sources], cwd=ROOT,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise characterise.CharacteriseError(f"{top} does not compile: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(image), f"+params={params}", *arguments], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    (folder / f"{top}.log").write_text(output)
    if result.returncode != 0 or "FATAL" in output or "VVP ERROR" in output:
        raise characterise.CharacteriseError(f"{top} stopped: {output.strip().splitlines()[-1] if output.strip() else result.returncode}")
    return output


def model_access(folder, params):
    output = icarus(folder, "hinread_model_read_tb", ["model/read_tb.sv", "model/hinread_model.sv"], params)
    values = [float(value) for value in re.findall(r"^model_access_ns = (\S+)$", output, re.MULTILINE)]
    if len(values) < 2:
        raise characterise.CharacteriseError("the model's read printed fewer than two access times")
    return max(values[1:])


def model_wake(folder, params):
    """The model's VREF after SLEEP falls, through the SLEEP run's stimulus: {code: [(s after the fall, V)]}."""
    times = {"slot_ns": characterise.SLEEP_SLOT, "rise_ns": characterise.SLEEP_RISE,
             "fall_ns": characterise.SLEEP_FALL}
    output = icarus(folder, "hinread_model_wake_tb", ["model/wake_tb.sv", "model/hinread_model.sv"], params,
                    [f"+{name}={round(value * 1e9)}" for name, value in times.items()])
    return parse_wake(output)


def parse_wake(output):
    traces = {}
    for line in re.findall(r"^wake .*$", output, re.MULTILINE):
        found = re.fullmatch(r"wake code=(\d) after_ns=(\d+) vref_v=(\S+)", line)
        if not found:
            raise characterise.CharacteriseError(f"unreadable line from the model: {line}")
        traces.setdefault(int(found.group(1)), []).append((int(found.group(2)) * 1e-9, float(found.group(3))))
    if not traces:
        raise characterise.CharacteriseError("the model printed no VREF after SLEEP fell")
    return traces


def transistor_access(env):
    deck, timing, reads = characterise.read_deck(env, "checkerboard", 3, raw="transistor.raw")
    characterise.run(env, "transistor", deck)
    results = characterise.read_results(read_raw(env.folder / "transistor.raw"), timing, reads, 3)
    wrong = [result for result in results if not result["right"]]
    if wrong:
        raise characterise.CharacteriseError(f"the transistor read returned {len(wrong)} wrong bits")
    # the reads after the first, whose Q changes
    times = [result["access"] for result in results if result["cycle"] in characterise.ACCESS_READS]
    if len(times) != len(characterise.ACCESS_READS):
        raise characterise.CharacteriseError("the transistor read has no result for a read whose Q changes")
    if any(value is None for value in times):
        raise characterise.CharacteriseError("Q did not change on a read after the first")
    return max(times)


def main():
    try:
        env = characterise.Environment.from_signoff()
        figures = characterise.characterise(env)
        params = env.folder / "model.params"
        characterise.write_params(params, figures, characterise.params_title())
        model = model_access(env.folder, params)
        wake = characterise.wake_errors(read_raw(env.folder / "sleep.raw"), model_wake(env.folder, params))
        transistor = transistor_access(env) * 1e9
    except (characterise.CharacteriseError, MeasureError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for code in characterise.CODES:
        errors = [error for checked, _, error in wake if checked == code]
        print(f"wake_error_mv = {max(abs(error) for error in errors) * 1e3:.3f}")
        print(f"  code {code}: tau_sleep {figures[f'tau_sleep{code}'] * 1e9:.1f} ns, tau_wake "
              f"{figures[f'tau_wake{code}'] * 1e9:.1f} ns, model less transistors at "
              + ", ".join(f"{after * 1e9:.0f}" for after in characterise.WAKE_CHECKS)
              + " ns after SLEEP falls: " + ", ".join(f"{error * 1e3:+.2f}" for error in errors) + " mV")
    print(f"access_model_ns = {model:.4f}")
    print(f"access_transistor_ns = {transistor:.4f}")
    print(f"error_pct = {abs(model - transistor) / transistor * 100:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

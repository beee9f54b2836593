#!/usr/bin/env python3
"""CPU of every ngspice run under a sign-off folder, by bench, from the decks' `rusage all` blocks."""

import argparse
import pathlib
import re
import sys

# ngspice's rusage lines that the table reads; the counts are cumulative over the run's analyses
FIELDS = {
    "elapsed_s": "Total elapsed time (seconds)",
    "iterations": "Total iterations",
    "transient_iterations": "Transient iterations",
    "points": "Transient timepoints",
    "rejected": "Rejected timepoints",
}
LINE = re.compile(r"^(?P<name>[A-Za-z][A-Za-z ().]*?)\s*=\s*(?P<value>[-+0-9.eE]+)\s*(MB\.)?\s*$")


class ProfileError(RuntimeError):
    pass


def parse_log(text):
    """The last complete rusage block of one run's log, or None when the log has none.

    A block starts at its elapsed-time line. A block that is cut short, or whose counts are not
    numbers, fails: a run that stopped half-way must not read as a cheap one."""
    starts = [index for index, line in enumerate(text.splitlines()) if line.startswith(FIELDS["elapsed_s"])]
    if not starts:
        return None
    lines = text.splitlines()[starts[-1]:]
    found = {}
    for line in lines:
        match = LINE.match(line.strip())
        if not match:
            continue
        for key, label in FIELDS.items():
            if match.group("name").strip() == label and key not in found:
                try:
                    found[key] = float(match.group("value"))
                except ValueError:
                    raise ProfileError(f"unreadable value in '{line.strip()}'") from None
    missing = [FIELDS[key] for key in FIELDS if key not in found]
    if missing:
        raise ProfileError("rusage block without " + ", ".join(missing))
    found["op_iterations"] = found["iterations"] - found["transient_iterations"]
    return found


def bench_of(path, root):
    """Bench and run of a log below ROOT/.../spec/BENCH/CORNER[/SAMPLE]/run.log."""
    parts = path.relative_to(root).parts
    if "spec" in parts:
        parts = parts[parts.index("spec") + 1:]
    if len(parts) < 2:
        raise ProfileError(f"{path}: not below a bench's run folder")
    return parts[0], "/".join(parts[1:-1])


def collect(root):
    root = pathlib.Path(root)
    if not root.is_dir():
        raise ProfileError(f"{root}: no such folder")
    runs, unprofiled = [], []
    for path in sorted(root.rglob("*.log")):
        if path.name.endswith(".cmd"):
            continue
        try:
            profile = parse_log(path.read_text(errors="replace"))
        except ProfileError as error:
            raise ProfileError(f"{path}: {error}") from None
        if profile is None:
            unprofiled.append(path)
            continue
        bench, run = bench_of(path, root)
        runs.append({"bench": bench, "run": run, **profile})
    return runs, unprofiled


def table(runs):
    """One line a bench, sums over its runs, and the total; CPU in minutes of one-thread runs."""
    benches = {}
    for run in runs:
        benches.setdefault(run["bench"], []).append(run)
    rows = [f"{'bench':<18}{'runs':>5}{'CPU min':>9}{'longest':>9}{'op, dc':>9}{'tran iter':>11}{'points':>9}{'rejected':>9}"]
    total = 0.0
    for bench, entries in sorted(benches.items(), key=lambda item: -sum(run["elapsed_s"] for run in item[1])):
        minutes = sum(run["elapsed_s"] for run in entries) / 60
        total += minutes
        longest = max(run["elapsed_s"] for run in entries) / 60
        sums = {key: int(sum(run[key] for run in entries)) for key in ("op_iterations", "transient_iterations", "points", "rejected")}
        rows.append(f"{bench:<18}{len(entries):>5}{minutes:>9.1f}{longest:>9.1f}{sums['op_iterations']:>9}"
                    f"{sums['transient_iterations']:>11}{sums['points']:>9}{sums['rejected']:>9}")
    rows.append(f"{'total':<18}{len(runs):>5}{total:>9.1f}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="sign-off or run folders (build/signoff/NAME, build/runs/RUN)")
    args = parser.parse_args(argv)
    try:
        for folder in args.folders:
            runs, unprofiled = collect(folder)
            if not runs:
                raise ProfileError(f"{folder}: no run log holds an rusage block")
            print(f"ngspice runs under {folder} (elapsed time of one-thread runs)")
            print("\n".join(table(runs)))
            if unprofiled:
                print(f"{len(unprofiled)} logs without an rusage block (command benches and tools)")
    except ProfileError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

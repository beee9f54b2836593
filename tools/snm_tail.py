#!/usr/bin/env python3
"""Mean less 4.6 sigma of a mismatch row, per corner, from a run's spec/values.csv."""

import argparse
import csv
import math
import pathlib
import re
import statistics
import sys

SIGMAS = 4.6


class TailError(RuntimeError):
    pass


def read_samples(path, row):
    """Values of one row by corner, from the rows whose place reads 'CORNER sample N'.

    A run with --at gives places such as 'sf vdd=1.36 sample 4', kept whole as the corner.
    """
    path = pathlib.Path(path)
    if not path.exists():
        raise TailError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TailError(f"{path}: no row, where and value columns")
        by_corner = {}
        for line, record in enumerate(reader, start=2):
            if record["row"] != row:
                continue
            place = re.fullmatch(r"(\S.*) sample (\d+)", record["where"] or "")
            if not place:
                raise TailError(f"{path}:{line}: '{record['where']}' is not 'CORNER sample N'")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TailError(f"{path}:{line}: '{record['value']}' is not a number") from None
            if not math.isfinite(value):
                raise TailError(f"{path}:{line}: {value} is not a finite value")
            by_corner.setdefault(place.group(1), {})[int(place.group(2))] = value
    if not by_corner:
        raise TailError(f"{path}: no samples of row {row}")
    return by_corner


def tails(by_corner, count):
    """Mean, sigma and mean less 4.6 sigma for each corner, which must have exactly count samples."""
    found = {}
    for corner, samples in by_corner.items():
        if len(samples) != count:
            raise TailError(f"corner {corner}: {len(samples)} samples, expected {count}")
        values = list(samples.values())
        mean = statistics.fmean(values)
        sigma = statistics.stdev(values)
        found[corner] = (mean, sigma, mean - SIGMAS * sigma, min(values))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a run")
    parser.add_argument("--row", default="retention_snm")
    parser.add_argument("--samples", type=int, default=30)
    args = parser.parse_args(argv)
    try:
        found = tails(read_samples(args.values, args.row), args.samples)
    except TailError as error:
        print(f"snm_tail: {error}", file=sys.stderr)
        return 1
    print(f"{args.row}: corner, mean, sigma, mean less {SIGMAS} sigma, least sample ({args.samples} samples)")
    for corner, (mean, sigma, tail, least) in found.items():
        print(f"{corner} {mean:.1f} {sigma:.1f} {tail:.1f} {least:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

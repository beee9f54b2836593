#!/usr/bin/env python3
"""Hold static noise margin from the butterfly that bench/snm.sp writes."""

import argparse
import os
import pathlib
import sys

import numpy


class SnmError(RuntimeError):
    pass


def read_sweep(path):
    """Input, output of half cell a and output of half cell b, from ngspice's wrdata of v(outa) v(outb)."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SnmError(f"{path}: no such sweep file")
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SnmError(f"{path}: not a table of numbers: {error}") from None
    if table.shape[1] != 4 or table.shape[0] < 50:
        raise SnmError(f"{path}: expected at least 50 rows of 4 columns, found {table.shape}")
    if not numpy.allclose(table[:, 0], table[:, 2]):
        raise SnmError(f"{path}: the two curves were swept over different inputs")
    return table[:, 0], table[:, 1], table[:, 3]


def lobes(sweep, out_a, out_b):
    """Sides of the largest squares in the two lobes of the butterfly.

    Curve a is (x, out_a(x)); curve b, mirrored, is (out_b(y), y). In the frame turned by 45 degrees,
    u = x - y and v = x + y, the side of the largest square that fits a lobe is half the largest gap
    in v between the curves at equal u.
    """
    u_a, v_a = sweep - out_a, sweep + out_a
    u_b, v_b = out_b - sweep, out_b + sweep
    order = numpy.argsort(u_b)
    low, high = max(u_a.min(), u_b.min()), min(u_a.max(), u_b.max())
    grid = numpy.linspace(low, high, 4001)
    gap = numpy.interp(grid, u_a, v_a) - numpy.interp(grid, u_b[order], v_b[order])
    return gap.max() / 2, -gap.min() / 2


def hold_snm(sweep, out_a, out_b):
    """The smaller lobe; zero or less where the butterfly has one lobe only."""
    if numpy.any(numpy.diff(sweep) <= 0):
        raise SnmError("the sweep is not increasing")
    return min(lobes(sweep, out_a, out_b))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", help="wrdata file (default: snm.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = args.sweep or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "snm.txt")
    try:
        margin = hold_snm(*read_sweep(path))
    except SnmError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"hold_snm_mv = {margin * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Start check of the standby bench: cells off the stored checkerboard when CLK first rises."""

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import gen_benches  # noqa: E402
import measure  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--raw", help="waveform file (default: leakage.raw in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    raw = args.raw or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "leakage.raw")
    try:
        wrong = measure.start_errors(measure.read_raw(raw), gen_benches.leakage_schedule().clock_rise(0))
    except measure.MeasureError as error:
        print(f"standby_start: {error}", file=sys.stderr)
        return 1
    print(f"start_errors = {wrong}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

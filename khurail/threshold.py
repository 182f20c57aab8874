"""Decision threshold of the whole slice: the photocurrent at which data flips, read from a search's trial table."""

import argparse
import os
import pathlib
import sys

import numpy as np

from khurail.comparator import flip_point, read_trials, trial_decisions
from khurail.measure import MeasureError

TRIAL_FILE = "threshold.txt"
TARGET_UA = 25.0  # code 10, mid-eye of 50 uA pp
SUPPLY_TOLERANCE = 0.01


def threshold_ua(path, vdd=None):
    """Photocurrent in uA above which data reads high; with vdd given, the table must be from that supply."""
    table = read_trials(path)
    if vdd is not None and np.any(np.abs(table[:, 3] - vdd) > SUPPLY_TOLERANCE * vdd):
        raise MeasureError(f"{path}: supply reading is not the expected {vdd:.3g} V")
    return flip_point(table[:, 0], trial_decisions(table)) * 1e6


def threshold_error_ua(path, vdd=None):
    """Flip point less the 25 uA mid-eye, in uA."""
    return threshold_ua(path, vdd) - TARGET_UA


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description="Read the threshold bench's trial table in its run folder.")
    parser.add_argument("--dir", type=pathlib.Path, default=pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    if args.vdd is None:
        print("threshold: SIGNOFF_VDD is not set and no --vdd given", file=sys.stderr)
        return 1

    try:
        threshold = threshold_ua(args.dir / TRIAL_FILE, args.vdd)
    except MeasureError as error:
        print(f"threshold: {error}", file=sys.stderr)
        return 1

    print(f"threshold_ua = {threshold:.6g}")
    print(f"threshold_error_ua = {threshold - TARGET_UA:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

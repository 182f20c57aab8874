"""Threshold DAC linearity over all 16 codes: endpoint LSB, DNL and INL."""

import argparse
import math
import os
import pathlib
import sys

import numpy as np

from khurail.measure import MeasureError

CODES = 16
TABLE_FILE = "dac.txt"
TABLE_COLUMNS = ["code", "idac"]


def read_codes(path):
    """Output current in A for codes 0 to 15, in code order; each code exactly once."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no code table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or [name.lower() for name in lines[0]] != TABLE_COLUMNS:
        raise MeasureError(f"{path}: header is not {' '.join(TABLE_COLUMNS)}")

    currents = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(TABLE_COLUMNS):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields")
        try:
            code, current = (float(field) for field in fields)
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        if not (math.isfinite(code) and math.isfinite(current)):
            raise MeasureError(f"{path}:{number}: value is not finite")
        if code != round(code) or not 0 <= code < CODES:
            raise MeasureError(f"{path}:{number}: {code:g} is not a code from 0 to {CODES - 1}")
        if int(code) in currents:
            raise MeasureError(f"{path}:{number}: code {int(code)} appears twice")
        currents[int(code)] = current

    missing = sorted(set(range(CODES)) - set(currents))
    if missing:
        raise MeasureError(f"{path}: codes {', '.join(map(str, missing))} missing")
    return np.array([currents[code] for code in range(CODES)])


def linearity(currents):
    """Endpoint LSB, DNL of codes 1 to 15 and INL of codes 0 to 15, both in LSB."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CODES,):
        raise MeasureError(f"{currents.size} currents for {CODES} codes")
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if not lsb > 0:
        raise MeasureError("full scale does not exceed code 0, so there is no LSB")
    dnl = np.diff(currents) / lsb - 1
    inl = (currents - currents[0]) / lsb - np.arange(CODES)
    return lsb, dnl, inl


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if not values.size:
        raise MeasureError("no values to take the worst of")
    return float(values[np.argmax(np.abs(values))])


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description="Read the DAC bench's code table in its run folder.")
    parser.add_argument("--dir", type=pathlib.Path, default=pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")))
    args = parser.parse_args(argv)

    try:
        lsb, dnl, inl = linearity(read_codes(args.dir / TABLE_FILE))
    except MeasureError as error:
        print(f"dac: {error}", file=sys.stderr)
        return 1

    print(f"lsb_ua = {lsb * 1e6:.6g}")
    print(f"dnl_lsb = {abs(worst(dnl)):.6g}")
    print(f"inl_lsb = {abs(worst(inl)):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

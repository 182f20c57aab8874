"""Comparator input noise estimate: the table written by bench/comparator_noise.sp."""

import argparse
import math
import os
import pathlib
import sys

from khurail.measure import MeasureError

TABLE_FILE = "comparator_noise.txt"
NAMES = ("tint_ns", "o1_level_v", "o2_level_v", "band_mhz", "gm_p_us", "gm_n_us", "vn_rms_uv")
BAND_TOLERANCE = 1e-3  # relative, band against 1/(2 Tint)


def read_table(path):
    """Name and value of every row; a missing, repeated, unknown or unreadable row raises."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no noise table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["name", "value"]:
        raise MeasureError(f"{path}: header is not name value")
    table = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields")
        name, text = fields
        if name not in NAMES:
            raise MeasureError(f"{path}:{number}: unknown row {name}")
        if name in table:
            raise MeasureError(f"{path}:{number}: {name} repeated")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {name} is not finite")
        table[name] = value
    missing = [name for name in NAMES if name not in table]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return table


def check(table):
    """Refuse a table that the bench cannot have measured."""
    if table["tint_ns"] <= 0:
        raise MeasureError(f"integration time of {table['tint_ns']:.4g} ns")
    band = 1e3 / (2 * table["tint_ns"])
    if abs(table["band_mhz"] - band) > BAND_TOLERANCE * band:
        raise MeasureError(f"band of {table['band_mhz']:.6g} MHz is not 1/(2 Tint), {band:.6g} MHz")
    # Each pair's part must be positive: zero means a holding source missed its net, and a
    # negative part means the sensing subtracts that pair's signal.
    for pair in ("gm_p_us", "gm_n_us"):
        if table[pair] <= 0:
            raise MeasureError(f"{pair} of {table[pair]:.4g} uS does not add to the signal")
    if table["vn_rms_uv"] <= 0:
        raise MeasureError(f"input noise of {table['vn_rms_uv']:.4g} uV rms")
    return table


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description="Read the comparator noise bench's table in its run folder.")
    parser.add_argument("--dir", type=pathlib.Path, default=pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")))
    args = parser.parse_args(argv)

    try:
        table = check(read_table(args.dir / TABLE_FILE))
    except MeasureError as error:
        print(f"comparator_noise: {error}", file=sys.stderr)
        return 1

    for name in NAMES:
        print(f"{name} = {table[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Chain measurements: bit errors at the fixed read alignment, eye opening and supply power."""

import argparse
import os
import pathlib
import sys

import numpy as np

from khurail import stimulus, waves
from khurail.measure import READ_AHEAD, MeasureError, crossings, eye_opening, logic_levels

PERIOD_TOLERANCE = 0.05  # of the bit time


def bit_errors(received, expected):
    """Bits that differ from the pattern; an undecided bit counts as an error."""
    received = np.asarray(received)
    expected = np.asarray(expected)
    if received.shape != expected.shape or received.size == 0:
        raise MeasureError("received and expected bits differ in number, or are none")
    return int(np.count_nonzero(received != expected))


def average_power(time, current, vdd, start, stop):
    """Mean of vdd times the supply current over [start, stop]."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the power window lies outside the simulated time")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    return float(vdd * np.trapezoid(values, grid) / (stop - start))


def check_period(edges, unit):
    """Every clock period must equal the bit time of the rate being measured."""
    periods = np.diff(edges)
    worst = np.max(np.abs(periods - unit)) if periods.size else np.inf
    if worst > PERIOD_TOLERANCE * unit:
        raise MeasureError(f"clock period is off the {unit * 1e9:g} ns bit by up to {worst * 1e9:.3f} ns")


def disturbance(table, edges, bits, counted):
    """Largest excursion of the TIA difference from its value at a clock edge before the next edge,
    over the periods whose bit and both neighbours are equal, where no data edge moves it.

    The comparator's kickback is what remains there; a settling tail of the TIA would show as well."""
    quiet = [k for k in counted if 0 < k < len(bits) - 1 and bits[k - 1] == bits[k] == bits[k + 1]]
    if not quiet:
        raise MeasureError("no period with three equal bits to read the disturbance in")
    worst = 0.0
    for k in quiet:
        start, stop = edges[k], edges[k + 1]
        inside = (table.time > start) & (table.time < stop)
        reference = table.at("diff", [start])[0]
        values = np.concatenate((table["diff"][inside], table.at("diff", [stop])))
        worst = max(worst, float(np.max(np.abs(values - reference))))
    return worst


def measure(table, vdd, bits, settling, unit=stimulus.UNIT_INTERVAL):
    """Errors, bits, eyes (V) and power (W) of one chain run: the eye of the TIA difference
    (tia_out - ref_out) and of the slicer input (lim_p - lim_n), both at the clock edges.

    Bit k is sampled at rising clock edge k and read at `data` just before edge k + 1,
    so the latency is fixed at one clock and no alignment is searched."""
    edges = crossings(table.time, table["v(clk)"], vdd / 2)
    if edges.size < len(bits) + 1:
        raise MeasureError(f"{edges.size} rising clock edges for {len(bits)} bits")
    check_period(edges[: len(bits) + 1], unit)
    counted = np.arange(settling, len(bits))
    expected = np.asarray(bits)[counted]
    received = logic_levels(table.at("v(data)", edges[counted + 1] - READ_AHEAD), vdd)
    eye = eye_opening(table.at("diff", edges[counted]), expected)
    lim_eye = eye_opening(table.at("lim", edges[counted]), expected)
    power = average_power(table.time, table["supply"], vdd, edges[settling], edges[len(bits)])
    return {
        "disturbance": disturbance(table, edges, list(bits), counted),
        "errors": bit_errors(received, expected),
        "bits": int(counted.size),
        "eye": eye,
        "lim_eye": lim_eye,
        "power": power,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rate", type=int, choices=sorted(stimulus.RATES), default=250, help="Mb/s")
    parser.add_argument("path", type=pathlib.Path, nargs="?", help="chain.txt in $SIGNOFF_DIR when left out")
    args = parser.parse_args(argv)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    path = args.path or folder / "chain.txt"
    if "SIGNOFF_VDD" not in os.environ:
        raise SystemExit("SIGNOFF_VDD is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    unit = stimulus.RATES[args.rate].unit
    result = measure(waves.read(path), vdd, stimulus.chain_bits(), stimulus.SETTLING_BITS, unit)
    print(f"errors = {result['errors']}")
    print(f"bits = {result['bits']}")
    print(f"eye_mv = {result['eye'] * 1e3:.3f}")
    print(f"lim_eye_mv = {result['lim_eye'] * 1e3:.3f}")
    print(f"disturbance_mv = {result['disturbance'] * 1e3:.3f}")
    print(f"power_mw = {result['power'] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

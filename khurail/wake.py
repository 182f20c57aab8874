"""Wake-up and start-up: the first of 16 consecutive correct bits after pdn rises or the supply ramp
ends, the first dark bit from which the DAC's threshold stands above the dark level, and the supply
current in power-down."""

import argparse
import os
import pathlib
import sys

import numpy as np

from khurail import prbs, stimulus, waves
from khurail.measure import READ_AHEAD, MeasureError, crossings, logic_levels

RUN = 16  # consecutive correct bits that count as woken
PD_WINDOW = 1e-6  # the power-down current is the mean over this long,
PD_GUARD = 10e-9  # ending this long before pdn rises,
CHARGE_UNIT = 1e-12  # from the supply charge that the bench integrates on qsup, in C per V
CHARGE_FLAT = 1e-3  # of the window's charge: the most that qsup may move outside the window
RAMP_END = 0.999  # of vdd: the supply ramp has ended where it first reaches this
DARK_RUN = 8  # dark bits at least from the threshold's rise to the end of the burst


def first_good_run(received, expected, run=RUN):
    """Index of the first bit that starts `run` consecutive correct bits; an undecided bit is wrong."""
    good = np.asarray(received) == np.asarray(expected)
    if good.shape != np.asarray(expected).shape:
        raise MeasureError("received and expected bits differ in number")
    count = 0
    for index, right in enumerate(good):
        count = count + 1 if right else 0
        if count == run:
            return index - run + 1
    raise MeasureError(f"no {run} consecutive correct bits in {good.size}")


def bits_after(table, vdd, start, bits, unit):
    """Edges, bit numbers and received bits of a pattern whose bit k begins at start + k * unit: bit k
    is sampled at the rising clock edge inside it, and read at data just before the next edge. Edges
    too small to cross vdd / 2, as early in a supply ramp, are not counted; after the first that does,
    every bit must have its edge."""
    edges = crossings(table.time, table["v(clk)"], vdd / 2)
    edges = edges[edges > start]
    number = np.floor((edges - start) / unit).astype(int)
    if np.any(np.diff(number) != 1):
        raise MeasureError("the clock edges after the start do not fall one in each bit")
    count = int(np.count_nonzero(number[:-1] < len(bits)))
    if count < RUN:
        raise MeasureError(f"{count} bits after {start * 1e9:.3f} ns, fewer than {RUN}")
    received = logic_levels(table.at("v(data)", edges[1 : count + 1] - READ_AHEAD), vdd)
    return edges[:count], number[:count], received


def sampled(table, vdd, start, reference, bits, unit):
    """Edges, expected bits and received bits of a pattern that begins at `start`, keeping only the
    bits sampled after `reference`."""
    edges, number, received = bits_after(table, vdd, start, bits, unit)
    late = edges > reference
    return edges[late], np.asarray(bits)[number[late]], received[late]


def time_to_good(burst, reference):
    """From `reference` to the clock edge that samples the first of RUN consecutive correct bits of a
    sampled burst."""
    edges, expected, received = burst
    return float(edges[first_good_run(received, expected)] - reference)


def threshold_up(table, burst, reference):
    """From `reference` to the clock edge of the first dark bit of a sampled burst from which
    tia_out - ref_out is below zero at every dark bit's edge to the end of the record: the DAC's
    current has risen past the dark photocurrent."""
    edges, expected, _ = burst
    dark_edges = edges[expected == 0]
    below = table.at("diff", dark_edges) < 0
    if below.size == 0 or not below[-1]:
        raise MeasureError("the TIA difference at the last dark bit is not below zero")
    first = 0 if below.all() else int(np.flatnonzero(~below)[-1]) + 1
    if below.size - first < DARK_RUN:
        raise MeasureError(f"{below.size - first} dark bits after the threshold rose, fewer than {DARK_RUN}")
    return float(dark_edges[first] - reference)


def window_current(table, start, stop):
    """Mean supply current over [start, stop] from the charge that the bench integrates on qsup over
    that window alone: qsup must hold still before and after it, and rise across it."""
    time = table.time
    if not time[0] < start < stop < time[-1]:
        raise MeasureError("the current window lies outside the simulated time")
    charge = table["v(qsup)"] * CHARGE_UNIT
    before, after = charge[time <= start], charge[time >= stop]
    total = float(after[0] - before[-1])
    if not total > 0:
        raise MeasureError("the supply charge over the window is not positive: no integrator, or its sign swapped")
    flat = CHARGE_FLAT * total
    if np.ptp(before) > flat or np.ptp(after) > flat:
        raise MeasureError("the supply charge moves outside its window: the bench's window is not this one")
    return total / (stop - start)


def measure_wake(table, vdd, bits, unit=stimulus.UNIT_INTERVAL):
    """Wake times (s) after the first and second pdn rising edges, each burst starting there, and the
    supply current (A) over PD_WINDOW of the power-down between them, ending PD_GUARD before the wake."""
    rises = crossings(table.time, table["v(pdn)"], vdd / 2)
    falls = crossings(table.time, table["v(pdn)"], vdd / 2, rising=False)
    if rises.size != 2 or falls.size != 1 or not rises[0] < falls[0] < rises[1]:
        raise MeasureError("pdn must rise, fall and rise again, once each")
    if rises[1] - falls[0] < 2 * PD_WINDOW:
        raise MeasureError("the power-down is too short for its current window")
    awake = _until(table, falls[0])
    first = sampled(awake, vdd, rises[0], rises[0], bits, unit)
    held = sampled(table, vdd, rises[1], rises[1], bits, unit)
    current = window_current(table, rises[1] - PD_GUARD - PD_WINDOW, rises[1] - PD_GUARD)
    return {"wake": time_to_good(first, rises[0]), "wake_held": time_to_good(held, rises[1]),
            "pd_current": current, "wake_threshold": threshold_up(awake, first, rises[0]),
            "wake_held_threshold": threshold_up(table, held, rises[1])}


def ramp_end(table, vdd):
    """Where the supply first reaches RAMP_END of vdd, after starting below it."""
    supply = table["v(vdd)"]
    if supply[0] >= RAMP_END * vdd:
        raise MeasureError("the supply starts at its full level: no ramp")
    ends = crossings(table.time, supply, RAMP_END * vdd)
    if ends.size == 0:
        raise MeasureError("the supply never reaches its level")
    return float(ends[0])


def measure_startup(table, vdd, bits, unit=stimulus.UNIT_INTERVAL):
    """Start-up times (s): from the ramp's end to the edge that samples the first of RUN correct bits
    of the pattern that began at 0, and to the threshold's rise, counting only bits sampled after
    the ramp's end."""
    end = ramp_end(table, vdd)
    burst = sampled(table, vdd, 0.0, end, bits, unit)
    return {"startup": time_to_good(burst, end), "startup_threshold": threshold_up(table, burst, end)}


def _until(table, stop):
    """The table cut at `stop`."""
    keep = table.time <= stop
    return waves.Waves(table.names, table.table[keep])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["wake", "startup"])
    parser.add_argument("path", type=pathlib.Path, nargs="?", help="BENCH.txt in $SIGNOFF_DIR when left out")
    args = parser.parse_args(argv)
    if "SIGNOFF_VDD" not in os.environ:
        raise SystemExit("SIGNOFF_VDD is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    path = args.path or pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{args.bench}.txt"
    table = waves.read(path)
    if args.bench == "wake":
        result = measure_wake(table, vdd, prbs.prbs7(stimulus.WAKE_BITS))
        print(f"wake_ns = {result['wake'] * 1e9:.2f}")
        print(f"wake_held_ns = {result['wake_held'] * 1e9:.2f}")
        print(f"wake_threshold_ns = {result['wake_threshold'] * 1e9:.2f}")
        print(f"wake_held_threshold_ns = {result['wake_held_threshold'] * 1e9:.2f}")
        print(f"pd_current_ua = {result['pd_current'] * 1e6:.5f}")
    else:
        result = measure_startup(table, vdd, stimulus.chain_bits())
        print(f"startup_ns = {result['startup'] * 1e9:.2f}")
        print(f"startup_threshold_ns = {result['startup_threshold'] * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

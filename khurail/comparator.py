"""Comparator measurements: decisions at the SR latch output, clock-to-output delay and offset."""

import argparse
import math
import os
import pathlib
import sys
from dataclasses import dataclass

import numpy as np

from khurail import waves
from khurail.measure import READ_AHEAD, MeasureError, crossings, logic_levels

LEAST_INPUT = 1e-3  # smallest stimulus whose sign the reader will trust
CM_TOLERANCE = 0.05
SETTLING_CYCLES = 1

WAVE_FILES = {"comparator": "comparator.txt", "sweep": "comparator_sweep.txt"}
TRIAL_FILE = "offset.txt"
TRIAL_COLUMNS = ["trial", "level", "level_n", "supply"]


@dataclass
class Cycle:
    edge: float  # rising clock edge at vdd/2
    common_mode: float
    expected: int  # 1 when inp is above inn
    decision: int  # 1, 0, or -1 when data is between the logic levels
    delay: float  # clock edge to the fall of the output the sign calls for; None when it is not first

    @property
    def wrong(self):
        return self.decision != self.expected

    def counted_delay(self, period):
        """The delay, or a whole period for a wrong or missing decision."""
        return period if self.wrong or self.delay is None else self.delay


def supply_of(wave):
    vdd = float(np.median(wave["v(vdd)"]))
    if not 0.5 < vdd < 5:
        raise MeasureError(f"supply of {vdd:.3g} V is not plausible")
    return vdd


# DELAY
def first_fall(time, signal, vdd, start, stop):
    instants = crossings(time, signal, vdd / 2, rising=False)
    instants = instants[(instants > start) & (instants < stop)]
    return instants[0] if instants.size else None


def output_delay(time, s_n, r_n, vdd, start, stop, expected):
    """Time from `start` to the fall of s_n (expected 1) or r_n (expected 0) before `stop`.

    None when that output does not fall, or the other one falls first, so that a comparator
    deciding the wrong way never reads as fast.
    """
    called, other = (s_n, r_n) if expected == 1 else (r_n, s_n)
    fall = first_fall(time, called, vdd, start, stop)
    rival = first_fall(time, other, vdd, start, stop)
    if fall is None or (rival is not None and rival <= fall):
        return None
    return fall - start


def worst_delay(delays, miss):
    """Largest delay; a missing output counts as `miss`, so that it can never read as a pass."""
    delays = list(delays)
    if not delays:
        raise MeasureError("no cycles to take a delay from")
    return max(miss if delay is None else delay for delay in delays)


# CYCLES
def read_cycles(wave, skip=SETTLING_CYCLES):
    """Every clock cycle that has a following edge, less the first `skip`."""
    vdd = supply_of(wave)
    time = wave.time
    clock = wave["v(clk)"]
    edges = crossings(time, clock, vdd / 2, rising=True)
    falls = crossings(time, clock, vdd / 2, rising=False)
    if edges.size < skip + 2:
        raise MeasureError(f"{edges.size} rising clock edges, too few to read a decision")
    period = float(np.median(np.diff(edges)))
    if np.any(np.abs(np.diff(edges) - period) > 0.01 * period):
        raise MeasureError("the clock period is not regular")

    difference = wave.at("v(inp_src)", edges) - wave.at("v(inn_src)", edges)
    common_mode = (wave.at("v(inp_src)", edges) + wave.at("v(inn_src)", edges)) / 2
    levels = logic_levels(wave.at("v(data)", edges[1:] - READ_AHEAD), vdd)
    s_n = wave["v(s_n)"]
    r_n = wave["v(r_n)"]

    cycles = []
    for k in range(skip, edges.size - 1):
        if abs(difference[k]) < LEAST_INPUT:
            raise MeasureError(f"input of {difference[k] * 1e3:.3g} mV at {edges[k] * 1e9:.2f} ns has no clear sign")
        later = falls[falls > edges[k]]
        stop = later[0] if later.size else edges[k] + period / 2
        expected = 1 if difference[k] > 0 else 0
        cycles.append(Cycle(
            edge=float(edges[k]),
            common_mode=float(common_mode[k]),
            expected=expected,
            decision=int(levels[k]),
            delay=output_delay(time, s_n, r_n, vdd, edges[k], stop, expected),
        ))
    return cycles, vdd, period


def band_of(common_mode, vdd):
    """low, mid or high, by the nearest of 0.2 V, vdd/2 and vdd - 0.2 V."""
    nominal = {"low": 0.2, "mid": vdd / 2, "high": vdd - 0.2}
    name, value = min(nominal.items(), key=lambda item: abs(item[1] - common_mode))
    if abs(value - common_mode) > CM_TOLERANCE:
        raise MeasureError(f"common mode {common_mode:.3f} V is none of 0.2 V, vdd/2, vdd - 0.2 V")
    return name


# FIGURES
def comparator_figures(cycles, vdd, period):
    bands = {"low": [], "mid": [], "high": []}
    for cycle in cycles:
        bands[band_of(cycle.common_mode, vdd)].append(cycle)
    figures = {"wrong": sum(cycle.wrong for cycle in cycles)}
    for name, picked in bands.items():
        if not picked:
            raise MeasureError(f"no cycles at the {name} common mode")
        figures[f"delay_{name}_ns"] = worst_delay((c.counted_delay(period) for c in picked), period) * 1e9
    return figures


def sweep_figures(cycles, period):
    if not cycles:
        raise MeasureError("no cycles in the sweep")
    delays = [c.counted_delay(period) for c in cycles]
    worst = int(np.argmax(delays))
    return {
        "cm_worst_delay_ns": delays[worst] * 1e9,
        "cm_wrong": sum(cycle.wrong for cycle in cycles),
        "cm_worst_at_v": cycles[worst].common_mode,
    }


# OFFSET
def read_trials(path):
    """The search's trial table: differential input, data, data_n and supply for each run."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no trial table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or [name.lower() for name in lines[0]] != TRIAL_COLUMNS:
        raise MeasureError(f"{path}: header is not {' '.join(TRIAL_COLUMNS)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(TRIAL_COLUMNS):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(row)
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} trials, too few for a flip point")
    return np.array(rows)


def flip_point(inputs, decisions):
    """Midpoint between the highest input decided low and the lowest decided high.

    A trial that leaves data undecided when it is read sat so near the flip point that the comparator
    had not resolved it in time, as at a 500 MHz clock and ss_cold within tens of uV. Such trials are
    taken as the flip point itself, the midpoint of their span, but only where every one of them lies
    between the decided trials; anywhere else an undecided trial fails the search."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if inputs.shape != decisions.shape:
        raise MeasureError("inputs and decisions differ in number")
    highs = inputs[decisions == 1]
    lows = inputs[decisions == 0]
    undecided = inputs[decisions < 0]
    if not highs.size or not lows.size:
        raise MeasureError("the search range does not bracket the flip point")
    if lows.max() >= highs.min():
        raise MeasureError("decisions are not monotonic in the input")
    if undecided.size:
        if undecided.min() <= lows.max() or undecided.max() >= highs.min():
            raise MeasureError("a trial left data undecided away from the flip point")
        return (undecided.min() + undecided.max()) / 2
    return (lows.max() + highs.min()) / 2


def trial_decisions(table):
    """1 where data is high and data_n low, 0 for the reverse, -1 otherwise."""
    if np.any((table[:, 3] < 0.5) | (table[:, 3] > 5)):
        raise MeasureError("a trial has no plausible supply reading")
    data = logic_levels(table[:, 1], table[:, 3])
    data_n = logic_levels(table[:, 2], table[:, 3])
    return np.where((data >= 0) & (data_n == 1 - data), data, -1)


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description="Read a comparator bench's output in its run folder.")
    parser.add_argument("bench", choices=["comparator", "sweep", "offset"])
    parser.add_argument("--dir", type=pathlib.Path, default=pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")))
    parser.add_argument("--skip", type=int, default=SETTLING_CYCLES, help="cycles discarded for settling")
    args = parser.parse_args(argv)

    try:
        if args.bench == "offset":
            table = read_trials(args.dir / TRIAL_FILE)
            figures = {"offset_mv": flip_point(table[:, 0], trial_decisions(table)) * 1e3}
        else:
            wave = waves.read(args.dir / WAVE_FILES[args.bench])
            cycles, vdd, period = read_cycles(wave, args.skip)
            if args.bench == "comparator":
                figures = comparator_figures(cycles, vdd, period)
            else:
                figures = sweep_figures(cycles, period)
    except (waves.WaveError, MeasureError) as error:
        print(f"comparator: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

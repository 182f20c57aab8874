"""Comparator clock-to-output delay against overdrive, around the run's own offset."""

import argparse
import os
import pathlib
import sys
from dataclasses import dataclass

import numpy as np

from khurail import waves
from khurail.comparator import flip_point, output_delay, read_trials, supply_of, trial_decisions
from khurail.measure import MeasureError, crossings, logic_levels

OVERDRIVES_MV = (3, 5, 10, 20, 50, 100)
SIDES = {"above": 1, "below": -1}  # sign of inp - inn beyond the offset
TRIAL_FILE = "overdrive_trials.txt"
INPUT_TOLERANCE = 10e-6  # applied input against offset plus overdrive, V


def wave_file(millivolts, side):
    return f"overdrive_{millivolts}mv_{side}.txt"


@dataclass
class Decision:
    overdrive: float  # inp - inn less the offset, V
    delay: float  # rising clock edge to the fall of the called-for output, s


# OFFSET
def read_offset(directory):
    table = read_trials(pathlib.Path(directory) / TRIAL_FILE)
    return flip_point(table[:, 0], trial_decisions(table))


# DECISIONS
def read_decision(path, offset, overdrive):
    """One decision's delay; a wrong, missing or undecided output raises."""
    wave = waves.read(path)
    vdd = supply_of(wave)
    time = wave.time
    clock = wave["v(clk)"]
    edges = crossings(time, clock, vdd / 2, rising=True)
    if edges.size != 1:
        raise MeasureError(f"{path}: {edges.size} rising clock edges, not one")
    edge = edges[0]
    falls = crossings(time, clock, vdd / 2, rising=False)
    falls = falls[falls > edge]
    if not falls.size:
        raise MeasureError(f"{path}: the clock does not fall after its rising edge")

    applied = float(wave.at("v(inp_src)", [edge])[0] - wave.at("v(inn_src)", [edge])[0])
    if abs(applied - offset - overdrive) > INPUT_TOLERANCE:
        raise MeasureError(
            f"{path}: input of {applied * 1e3:.4f} mV is not the offset "
            f"{offset * 1e3:.4f} mV plus {overdrive * 1e3:.4g} mV"
        )

    # The run ends 0.1 ns before the next rising edge, where data is read.
    expected = 1 if overdrive > 0 else 0
    data = logic_levels(wave["v(data)"][-1], vdd)
    data_n = logic_levels(wave["v(data_n)"][-1], vdd)
    if data < 0 or data_n != 1 - data:
        raise MeasureError(f"{path}: data and data_n hold no decision")
    if data != expected:
        raise MeasureError(f"{path}: wrong decision at {overdrive * 1e3:.4g} mV")

    delay = output_delay(time, wave["v(s_n)"], wave["v(r_n)"], vdd, edge, falls[0], expected)
    if delay is None:
        raise MeasureError(f"{path}: the called-for output does not fall first while the clock is high")
    return Decision(overdrive=overdrive, delay=delay)


def read_decisions(directory):
    """The offset and every decision, smallest overdrive first, above before below."""
    directory = pathlib.Path(directory)
    offset = read_offset(directory)
    decisions = []
    for millivolts in OVERDRIVES_MV:
        for side, sign in SIDES.items():
            decisions.append(read_decision(directory / wave_file(millivolts, side), offset, sign * millivolts * 1e-3))
    return offset, decisions


def worse_sides(decisions):
    """Overdrive magnitude in V and the worse side's delay in s, smallest overdrive first."""
    worst = {}
    for decision in decisions:
        magnitude = round(abs(decision.overdrive), 9)
        worst[magnitude] = max(worst.get(magnitude, 0.0), decision.delay)
    if not worst:
        raise MeasureError("no decisions to take a delay from")
    overdrives = np.array(sorted(worst))
    return overdrives, np.array([worst[value] for value in overdrives])


def delay_against_overdrive(directory):
    """Overdrive in V and delay in s (worse side) from the overdrive bench's run folder."""
    _, decisions = read_decisions(directory)
    return worse_sides(decisions)


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description="Read the overdrive bench's output in its run folder.")
    parser.add_argument("--dir", type=pathlib.Path, default=pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")))
    args = parser.parse_args(argv)

    try:
        offset, decisions = read_decisions(args.dir)
        overdrives, delays = worse_sides(decisions)
    except (waves.WaveError, MeasureError) as error:
        print(f"overdrive: {error}", file=sys.stderr)
        return 1

    print(f"offset_mv = {offset * 1e3:.6g}")
    for overdrive, delay in zip(overdrives, delays):
        print(f"delay_{overdrive * 1e3:.0f}mv_ns = {delay * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

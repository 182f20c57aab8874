"""Comparator clock-to-output delay against overdrive, around the run's own offset."""

import argparse
import os
import pathlib
import sys
from dataclasses import dataclass

import numpy as np

from khurail import waves
from khurail.comparator import flip_point, output_delay, read_trials, supply_of, trial_decisions
from khurail.measure import READ_AHEAD, MeasureError, crossings, logic_levels

OVERDRIVES_MV = (3, 5, 10, 20, 50, 100)
SIDES = {"above": 1, "below": -1}  # sign of inp - inn beyond the offset
TRIAL_FILE = "overdrive_trials.txt"
INPUT_TOLERANCE = 10e-6  # applied input against offset plus overdrive, V
CLOCK_TOLERANCE = 20e-12  # record's edges against its bench's clock


@dataclass(frozen=True)
class Clock:
    period: float
    high: float  # rising to falling edge at vdd/2


CLOCKS = {
    250: Clock(period=4e-9, high=2e-9),  # bench/overdrive.sp
    500: Clock(period=2e-9, high=1e-9),  # bench/overdrive500.sp
}


def wave_file(millivolts, side):
    return f"overdrive_{millivolts}mv_{side}.txt"


@dataclass
class Decision:
    overdrive: float  # inp - inn less the offset, V
    delay: float  # rising clock edge to the fall of the called-for output, s
    release: float  # rising clock edge to that output's return through vdd/2, s
    latch_set: float = None  # that output's fall to q - qb crossing zero; None when data already held the decision


# OFFSET
def read_offset(directory):
    table = read_trials(pathlib.Path(directory) / TRIAL_FILE)
    return flip_point(table[:, 0], trial_decisions(table))


# DECISIONS
def read_decision(path, offset, overdrive, clock=CLOCKS[250]):
    """One decision's delay, release and latch set time; a wrong, missing, undecided or unreleased
    output raises, and so does a record whose clock or length is not that of `clock`'s bench."""
    wave = waves.read(path)
    vdd = supply_of(wave)
    time = wave.time
    q = wave["v(xlatch.q)"]
    qb = wave["v(xlatch.qb)"]
    edges = crossings(time, wave["v(clk)"], vdd / 2, rising=True)
    if edges.size != 1:
        raise MeasureError(f"{path}: {edges.size} rising clock edges, not one")
    edge = edges[0]
    falls = crossings(time, wave["v(clk)"], vdd / 2, rising=False)
    falls = falls[falls > edge]
    if not falls.size:
        raise MeasureError(f"{path}: the clock does not fall after its rising edge")

    # CLOCK OF THE RECORD
    high = falls[0] - edge
    if abs(high - clock.high) > CLOCK_TOLERANCE:
        raise MeasureError(f"{path}: the clock is high for {high * 1e9:.4g} ns, "
                           f"not {clock.high * 1e9:.4g} ns")
    read_at = edge + clock.period - READ_AHEAD
    if abs(time[-1] - read_at) > CLOCK_TOLERANCE:
        raise MeasureError(f"{path}: the run ends at {time[-1] * 1e9:.4g} ns, not {READ_AHEAD * 1e9:.2g} ns "
                           f"before the next rising edge of a {clock.period * 1e9:.4g} ns clock")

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

    # A slow decision can still fire just after the clock falls, and the latch can still take it, so the
    # called-for output is followed up to the read instant; the model's decision window judges it.
    delay = output_delay(time, wave["v(s_n)"], wave["v(r_n)"], vdd, edge, time[-1], expected)
    if delay is None:
        raise MeasureError(f"{path}: the called-for output does not fall first before data is read")

    # RELEASE
    fall = edge + delay
    called = wave["v(s_n)"] if expected == 1 else wave["v(r_n)"]
    rises = crossings(time, called, vdd / 2, rising=True)
    rises = rises[rises > fall]
    if not rises.size:
        raise MeasureError(f"{path}: the called-for output is not released before data is read")
    release = rises[0] - edge

    # LATCH SET TIME
    # Taken at q and qb rather than data: once they have crossed, the latch's own feedback
    # finishes the flip even if the output is released, and data lags behind its inverter.
    latch_set = None
    if logic_levels(wave.at("v(data)", [fall])[0], vdd) != expected:
        flips = crossings(time, q - qb, 0.0, rising=expected == 1)
        flips = flips[flips > fall]
        if not flips.size:
            raise MeasureError(f"{path}: q and qb do not cross after the called-for output falls")
        latch_set = flips[0] - fall
    return Decision(overdrive=overdrive, delay=delay, release=release, latch_set=latch_set)


def read_decisions(directory, clock=CLOCKS[250]):
    """The offset and every decision, smallest overdrive first, above before below."""
    directory = pathlib.Path(directory)
    offset = read_offset(directory)
    decisions = []
    for millivolts in OVERDRIVES_MV:
        for side, sign in SIDES.items():
            path = directory / wave_file(millivolts, side)
            decisions.append(read_decision(path, offset, sign * millivolts * 1e-3, clock))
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


def latch_set_time(decisions):
    """Longest set time of the SR latch over the decisions that flipped it."""
    times = [decision.latch_set for decision in decisions if decision.latch_set is not None]
    if not times:
        raise MeasureError("no decision flipped the latch, so its set time is unknown")
    return max(times)


def evaluation_window(decisions):
    """Shortest time from the rising clock edge to the release of the called-for output."""
    if not decisions:
        raise MeasureError("no decisions to take an evaluation window from")
    return min(decision.release for decision in decisions)


def latest_decision(decisions):
    """Slowest fall of the called-for output among decisions that set the latch in time."""
    if not decisions:
        raise MeasureError("no decisions to take the latest from")
    return max(decision.delay for decision in decisions)


def delay_against_overdrive(directory, clock=CLOCKS[250]):
    """Overdrive in V and delay in s (worse side) from the overdrive bench's run folder."""
    _, decisions = read_decisions(directory, clock)
    return worse_sides(decisions)


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description="Read the overdrive bench's output in its run folder.")
    parser.add_argument("--dir", type=pathlib.Path, default=pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")))
    parser.add_argument("--clock", type=int, choices=sorted(CLOCKS), default=250, help="the bench's clock in MHz")
    args = parser.parse_args(argv)

    try:
        offset, decisions = read_decisions(args.dir, CLOCKS[args.clock])
        overdrives, delays = worse_sides(decisions)
        latch_set = latch_set_time(decisions)
        window = evaluation_window(decisions)
    except (waves.WaveError, MeasureError) as error:
        print(f"overdrive: {error}", file=sys.stderr)
        return 1

    print(f"offset_mv = {offset * 1e3:.6g}")
    for overdrive, delay in zip(overdrives, delays):
        print(f"delay_{overdrive * 1e3:.0f}mv_ns = {delay * 1e9:.6g}")
    print(f"window_ns = {window * 1e9:.6g}")
    print(f"latch_set_ns = {latch_set * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

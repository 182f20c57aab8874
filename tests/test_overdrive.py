import math
import pathlib
import shutil

import numpy as np
import pytest

from khurail import overdrive, waves
from khurail.measure import READ_AHEAD, MeasureError

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.8
CM = 0.9
EDGE_START = 2.0e-9  # clock crosses vdd/2 at 2.05 ns
EDGE = 100e-12
STEP = 5e-12
LATCH_SET = 0.2e-9  # called-for output at vdd/2 to q - qb through zero
INVERTER = 60e-12  # q - qb through zero to data at vdd/2
RESET = 0.15e-9  # falling clock edge to the called-for output's release
OFFSET = 0.126953e-3  # flip point of tests/cases/overdrive_trials.txt
COLUMNS = ["v(clk)", "v(inp_src)", "v(inn_src)", "v(s_n)", "v(r_n)", "v(data)", "v(data_n)", "v(vdd)",
           "v(xlatch.q)", "v(xlatch.qb)"]


def ramp(time, start, instant, duration, value):
    signal = np.full(time.shape, float(start))
    during = (time >= instant) & (time < instant + duration)
    signal[during] = start + (value - start) * (time[during] - instant) / duration
    signal[time >= instant + duration] = value
    return signal


def decision_wave(input_difference, delay, falling="called", latch_follows=True, latch_set=LATCH_SET,
                  clock=overdrive.CLOCKS[250], held=False, release=None):
    """One decision: the output named by `falling` crosses vdd/2 `delay` after the clock does, and
    back up `release` after it (RESET after the clock falls unless given; math.inf for never).

    q - qb crosses zero `latch_set` after that output falls and data crosses vdd/2 INVERTER later,
    or both hold their final level throughout."""
    end = EDGE_START + EDGE / 2 + clock.period - READ_AHEAD
    time = np.arange(0, end + STEP / 2, STEP)
    clock_fall = EDGE_START + clock.high
    wave_clock = ramp(time, 0.0, EDGE_START, EDGE, VDD)
    wave_clock = np.where(time >= clock_fall, ramp(time, VDD, clock_fall, EDGE, 0.0), wave_clock)

    # COMPARATOR OUTPUTS
    edge = EDGE_START + EDGE / 2
    release = clock.high + RESET if release is None else release
    expected = input_difference > 0
    steady = np.full(time.shape, VDD)
    falls = ramp(time, VDD, edge + delay - 25e-12, 50e-12, 0.0)
    falls = np.where(time >= edge + release - 25e-12, ramp(time, 0.0, edge + release - 25e-12, 50e-12, VDD), falls)
    called, other = (falls, steady) if falling == "called" else (steady, falls)
    if falling == "none":
        called = steady
    s_n, r_n = (called, other) if expected else (other, called)

    # LATCH
    high = expected == latch_follows
    start = VDD if high == held else 0.0
    crossing = edge + delay + latch_set
    q = ramp(time, start, crossing - 25e-12, 50e-12, VDD if high else 0.0)
    data = ramp(time, start, crossing + INVERTER - 25e-12, 50e-12, VDD if high else 0.0)
    return time, {
        "v(clk)": wave_clock,
        "v(inp_src)": np.full(time.shape, CM + input_difference / 2),
        "v(inn_src)": np.full(time.shape, CM - input_difference / 2),
        "v(s_n)": s_n,
        "v(r_n)": r_n,
        "v(data)": data,
        "v(data_n)": VDD - data,
        "v(vdd)": np.full(time.shape, VDD),
        "v(xlatch.q)": q,
        "v(xlatch.qb)": VDD - q,
    }


def write_wave(path, time, signals):
    names = [name for name in COLUMNS if name in signals]
    lines = [" ".join(["time"] + names)]
    for index in range(time.size):
        lines.append(" ".join(f"{value:.9e}" for value in [time[index]] + [signals[c][index] for c in names]))
    path.write_text("\n".join(lines) + "\n")
    return path


def run_folder(directory, delays, offset=OFFSET, latch_sets=None, releases=None, **options):
    """Trial table and one decision for each overdrive and side; delays, latch set times and releases
    keyed by (mV, side)."""
    shutil.copy(CASES / "overdrive_trials.txt", directory / overdrive.TRIAL_FILE)
    for millivolts in overdrive.OVERDRIVES_MV:
        for side, sign in overdrive.SIDES.items():
            key = (millivolts, side)
            difference = offset + sign * millivolts * 1e-3
            latch_set = (latch_sets or {}).get(key, LATCH_SET)
            release = (releases or {}).get(key)
            wave = decision_wave(difference, delays[key], latch_set=latch_set, release=release, **options)
            write_wave(directory / overdrive.wave_file(millivolts, side), *wave)
    return directory


def even_delays(base=0.5e-9):
    return {(mv, side): base for mv in overdrive.OVERDRIVES_MV for side in overdrive.SIDES}


def figures_from(output):
    figures = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# OFFSET
def test_offset_from_a_recorded_search(tmp_path):
    shutil.copy(CASES / "overdrive_trials.txt", tmp_path / overdrive.TRIAL_FILE)
    assert overdrive.read_offset(tmp_path) == pytest.approx(OFFSET, abs=1e-9)


def test_missing_or_garbled_trials_fail(tmp_path):
    with pytest.raises(MeasureError):
        overdrive.read_offset(tmp_path)
    lines = (CASES / "overdrive_trials.txt").read_text().splitlines()
    lines[5] = lines[5].replace("e-", "x-", 1)
    (tmp_path / overdrive.TRIAL_FILE).write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        overdrive.read_offset(tmp_path)


# ONE DECISION
def test_known_delay_from_the_rising_edge(tmp_path):
    path = write_wave(tmp_path / "wave.txt", *decision_wave(OFFSET + 3e-3, 0.4e-9))
    decision = overdrive.read_decision(path, OFFSET, 3e-3)
    assert decision.delay == pytest.approx(0.4e-9, abs=2e-12)
    assert decision.overdrive == 3e-3

    path = write_wave(tmp_path / "wave.txt", *decision_wave(OFFSET - 3e-3, 0.8e-9))
    assert overdrive.read_decision(path, OFFSET, -3e-3).delay == pytest.approx(0.8e-9, abs=2e-12)


def test_recorded_decision_reads_back(tmp_path):
    # The 3 mV decision above the offset at tt on the extracted cell, from 1.9 ns on.
    decision = overdrive.read_decision(CASES / "overdrive_3mv_above.txt", OFFSET, 3e-3)
    assert decision.delay == pytest.approx(0.6590e-9, abs=1e-12)
    assert decision.release == pytest.approx(2.5921e-9, abs=1e-12)
    assert decision.latch_set == pytest.approx(0.1317e-9, abs=1e-12)


def test_swapped_outputs_raise(tmp_path):
    path = write_wave(tmp_path / "wave.txt", *decision_wave(OFFSET + 5e-3, 0.4e-9, falling="other"))
    with pytest.raises(MeasureError, match="called-for output"):
        overdrive.read_decision(path, OFFSET, 5e-3)


def test_wrong_decision_raises(tmp_path):
    path = write_wave(tmp_path / "wave.txt", *decision_wave(OFFSET - 5e-3, 0.4e-9, latch_follows=False))
    with pytest.raises(MeasureError, match="wrong decision"):
        overdrive.read_decision(path, OFFSET, -5e-3)


def test_missing_output_raises(tmp_path):
    path = write_wave(tmp_path / "wave.txt", *decision_wave(OFFSET + 5e-3, 0.4e-9, falling="none"))
    with pytest.raises(MeasureError):
        overdrive.read_decision(path, OFFSET, 5e-3)


def test_input_without_the_offset_raises(tmp_path):
    path = write_wave(tmp_path / "wave.txt", *decision_wave(3e-3, 0.4e-9))
    with pytest.raises(MeasureError, match="offset"):
        overdrive.read_decision(path, OFFSET, 3e-3)


# CLOCK OF THE RECORD
def test_decision_at_500_mhz(tmp_path):
    clock = overdrive.CLOCKS[500]
    path = write_wave(tmp_path / "wave.txt", *decision_wave(OFFSET - 3e-3, 0.7e-9, clock=clock))
    decision = overdrive.read_decision(path, OFFSET, -3e-3, clock)
    assert decision.delay == pytest.approx(0.7e-9, abs=2e-12)
    assert decision.latch_set == pytest.approx(LATCH_SET, abs=2e-12)


def test_decision_after_the_clock_falls_keeps_its_delay(tmp_path):
    clock = overdrive.CLOCKS[500]
    path = write_wave(tmp_path / "wave.txt", *decision_wave(OFFSET + 3e-3, 1.05e-9, clock=clock))
    assert overdrive.read_decision(path, OFFSET, 3e-3, clock).delay == pytest.approx(1.05e-9, abs=2e-12)
    wave = decision_wave(OFFSET + 3e-3, 1.05e-9, clock=clock, latch_follows=False)
    path = write_wave(tmp_path / "wave.txt", *wave)
    with pytest.raises(MeasureError, match="wrong decision"):
        overdrive.read_decision(path, OFFSET, 3e-3, clock)


def test_record_of_the_other_clock_fails(tmp_path):
    slow = write_wave(tmp_path / "slow.txt", *decision_wave(OFFSET + 3e-3, 0.5e-9))
    fast = write_wave(tmp_path / "fast.txt", *decision_wave(OFFSET + 3e-3, 0.5e-9, clock=overdrive.CLOCKS[500]))
    with pytest.raises(MeasureError, match="clock is high"):
        overdrive.read_decision(slow, OFFSET, 3e-3, overdrive.CLOCKS[500])
    with pytest.raises(MeasureError, match="clock is high"):
        overdrive.read_decision(fast, OFFSET, 3e-3, overdrive.CLOCKS[250])


def test_run_that_ends_elsewhere_fails(tmp_path):
    # 2 ns high and 2 ns low would pass for the 250 MHz bench, were the run not cut 1 ns short.
    time, signals = decision_wave(OFFSET + 3e-3, 0.5e-9)
    kept = time <= time[-1] - 1e-9
    path = write_wave(tmp_path / "wave.txt", time[kept], {name: wave[kept] for name, wave in signals.items()})
    with pytest.raises(MeasureError, match="ends"):
        overdrive.read_decision(path, OFFSET, 3e-3)


def test_recorded_decision_at_500_mhz_reads_back():
    # The 3 mV decision above the offset at tt on the extracted cell, bench/overdrive500.sp, from 1.9 ns on.
    clock = overdrive.CLOCKS[500]
    decision = overdrive.read_decision(CASES / "overdrive500_3mv_above.txt", OFFSET, 3e-3, clock)
    assert decision.delay == pytest.approx(0.6590e-9, abs=1e-12)
    assert decision.release == pytest.approx(1.5920e-9, abs=1e-12)
    assert decision.latch_set == pytest.approx(0.1317e-9, abs=1e-12)
    with pytest.raises(MeasureError):
        overdrive.read_decision(CASES / "overdrive500_3mv_above.txt", OFFSET, 3e-3)


# RELEASE AND WINDOW
def test_known_release_from_the_rising_edge(tmp_path):
    # Counted from the output's own fall it would read 0.7 ns, from the clock's fall 0.3 ns.
    clock = overdrive.CLOCKS[500]
    for difference in (OFFSET + 5e-3, OFFSET - 5e-3):
        wave = decision_wave(difference, 0.6e-9, clock=clock, release=1.3e-9)
        path = write_wave(tmp_path / "wave.txt", *wave)
        decision = overdrive.read_decision(path, OFFSET, difference - OFFSET, clock)
        assert decision.release == pytest.approx(1.3e-9, abs=2e-12)
        assert decision.delay == pytest.approx(0.6e-9, abs=2e-12)


def test_release_of_a_decision_after_the_clock_falls(tmp_path):
    clock = overdrive.CLOCKS[500]
    path = write_wave(tmp_path / "wave.txt", *decision_wave(OFFSET + 3e-3, 1.05e-9, clock=clock))
    decision = overdrive.read_decision(path, OFFSET, 3e-3, clock)
    assert decision.release == pytest.approx(clock.high + RESET, abs=2e-12)
    assert decision.latch_set == pytest.approx(LATCH_SET, abs=2e-12)


def test_output_never_released_fails(tmp_path):
    path = write_wave(tmp_path / "wave.txt", *decision_wave(OFFSET - 5e-3, 0.4e-9, release=math.inf))
    with pytest.raises(MeasureError, match="released"):
        overdrive.read_decision(path, OFFSET, -5e-3)


def test_shortest_window_in_either_order(tmp_path):
    for short, long in (((3, "above"), (50, "below")), ((50, "below"), (3, "above"))):
        run_folder(tmp_path, even_delays(), releases={short: 2.05e-9, long: 2.4e-9})
        _, decisions = overdrive.read_decisions(tmp_path)
        assert overdrive.evaluation_window(decisions) == pytest.approx(2.05e-9, abs=2e-12)
    with pytest.raises(MeasureError):
        overdrive.evaluation_window([])


def test_latest_decision_in_either_order():
    early = overdrive.Decision(overdrive=50e-3, delay=0.6e-9, release=1.8e-9, latch_set=None)
    late = overdrive.Decision(overdrive=3e-3, delay=1.04e-9, release=1.9e-9, latch_set=0.19e-9)
    assert overdrive.latest_decision([early, late]) == pytest.approx(1.04e-9)
    assert overdrive.latest_decision([late, early]) == pytest.approx(1.04e-9)
    with pytest.raises(MeasureError):
        overdrive.latest_decision([])


# LATCH SET TIME
def test_known_latch_set_time_on_either_side(tmp_path):
    # data crosses INVERTER after q and qb, so a set time read at data would be 60 ps long.
    for difference, latch_set in ((OFFSET + 5e-3, 0.3e-9), (OFFSET - 5e-3, 0.15e-9)):
        path = write_wave(tmp_path / "wave.txt", *decision_wave(difference, 0.4e-9, latch_set=latch_set))
        decision = overdrive.read_decision(path, OFFSET, difference - OFFSET)
        assert decision.latch_set == pytest.approx(latch_set, abs=2e-12)


def test_latch_crossing_the_wrong_way_fails(tmp_path):
    # data is right at the read instant, but q and qb cross the other way.
    time, signals = decision_wave(OFFSET + 5e-3, 0.4e-9)
    signals["v(xlatch.q)"], signals["v(xlatch.qb)"] = signals["v(xlatch.qb)"], signals["v(xlatch.q)"]
    path = write_wave(tmp_path / "wave.txt", time, signals)
    with pytest.raises(MeasureError, match="q and qb"):
        overdrive.read_decision(path, OFFSET, 5e-3)


@pytest.mark.parametrize("column", ["v(xlatch.q)", "v(xlatch.qb)"])
def test_record_without_the_latch_nodes_fails(tmp_path, column):
    for held in (False, True):
        time, signals = decision_wave(OFFSET + 5e-3, 0.4e-9, held=held)
        del signals[column]
        path = write_wave(tmp_path / "wave.txt", time, signals)
        with pytest.raises(waves.WaveError, match="xlatch"):
            overdrive.read_decision(path, OFFSET, 5e-3)


def test_latch_that_already_holds_has_no_set_time(tmp_path):
    path = write_wave(tmp_path / "wave.txt", *decision_wave(OFFSET - 5e-3, 0.4e-9, held=True))
    assert overdrive.read_decision(path, OFFSET, -5e-3).latch_set is None


def test_worst_latch_set_time_in_either_order(tmp_path):
    for slow, fast in (((5, "above"), (20, "below")), ((20, "below"), (5, "above"))):
        run_folder(tmp_path, even_delays(), latch_sets={slow: 0.45e-9, fast: 0.35e-9})
        _, decisions = overdrive.read_decisions(tmp_path)
        assert overdrive.latch_set_time(decisions) == pytest.approx(0.45e-9, abs=2e-12)


def test_no_flip_of_the_latch_fails(tmp_path):
    run_folder(tmp_path, even_delays(), held=True)
    _, decisions = overdrive.read_decisions(tmp_path)
    with pytest.raises(MeasureError, match="set time"):
        overdrive.latch_set_time(decisions)
    assert overdrive.main(["--dir", str(tmp_path)]) != 0


def test_garbled_decision_fails():
    with pytest.raises(waves.WaveError):
        overdrive.read_decision(CASES / "overdrive_garbled.txt", OFFSET, 3e-3)


# DELAY AGAINST OVERDRIVE
def test_worse_side_in_either_order(tmp_path):
    delays = even_delays()
    delays[(3, "above")] = 0.9e-9
    delays[(3, "below")] = 0.7e-9
    delays[(10, "above")] = 0.45e-9
    delays[(10, "below")] = 0.65e-9
    run_folder(tmp_path, delays)
    volts, seconds = overdrive.delay_against_overdrive(tmp_path)
    assert volts == pytest.approx([0.003, 0.005, 0.010, 0.020, 0.050, 0.100])
    assert seconds == pytest.approx([0.9e-9, 0.5e-9, 0.65e-9, 0.5e-9, 0.5e-9, 0.5e-9], abs=2e-12)


def test_main_prints_the_offset_and_each_overdrive(tmp_path, capsys):
    delays = even_delays()
    delays[(100, "below")] = 0.3e-9
    delays[(100, "above")] = 0.35e-9
    run_folder(tmp_path, delays)
    assert overdrive.main(["--dir", str(tmp_path)]) == 0
    figures = figures_from(capsys.readouterr().out)
    names = {"offset_mv", "window_ns", "latch_set_ns"} | {f"delay_{mv}mv_ns" for mv in overdrive.OVERDRIVES_MV}
    assert set(figures) == names
    assert figures["offset_mv"] == pytest.approx(OFFSET * 1e3, abs=1e-5)
    assert figures["window_ns"] == pytest.approx(2.15, abs=0.002)
    assert figures["delay_3mv_ns"] == pytest.approx(0.5, abs=0.002)
    assert figures["delay_100mv_ns"] == pytest.approx(0.35, abs=0.002)


def test_main_reads_a_500_mhz_folder(tmp_path, capsys):
    delays = even_delays(0.6e-9)
    delays[(3, "below")] = 0.8e-9
    run_folder(tmp_path, delays, clock=overdrive.CLOCKS[500])
    assert overdrive.main(["--dir", str(tmp_path)]) != 0
    capsys.readouterr()
    assert overdrive.main(["--dir", str(tmp_path), "--clock", "500"]) == 0
    figures = figures_from(capsys.readouterr().out)
    assert figures["delay_3mv_ns"] == pytest.approx(0.8, abs=0.002)
    assert figures["window_ns"] == pytest.approx(1.15, abs=0.002)
    assert figures["latch_set_ns"] == pytest.approx(LATCH_SET * 1e9, abs=0.002)


def test_one_wrong_decision_fails_the_run(tmp_path):
    run_folder(tmp_path, even_delays())
    wave = decision_wave(OFFSET - 20e-3, 0.5e-9, latch_follows=False)
    write_wave(tmp_path / overdrive.wave_file(20, "below"), *wave)
    assert overdrive.main(["--dir", str(tmp_path)]) != 0


def test_missing_decision_fails(tmp_path):
    run_folder(tmp_path, even_delays())
    (tmp_path / overdrive.wave_file(50, "above")).unlink()
    assert overdrive.main(["--dir", str(tmp_path)]) != 0
    with pytest.raises(waves.WaveError):
        overdrive.delay_against_overdrive(tmp_path)


def test_decisions_around_another_offset_fail(tmp_path):
    run_folder(tmp_path, even_delays(), offset=-OFFSET)
    assert overdrive.main(["--dir", str(tmp_path)]) != 0

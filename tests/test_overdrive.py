import pathlib
import shutil

import numpy as np
import pytest

from khurail import overdrive, waves
from khurail.measure import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.8
CM = 0.9
EDGE_START = 2.0e-9  # clock crosses vdd/2 at 2.05 ns
EDGE = 100e-12
CLOCK_FALL = 4.0e-9
END = 5.95e-9
STEP = 5e-12
OFFSET = 0.126953e-3  # flip point of tests/cases/overdrive_trials.txt
COLUMNS = ["v(clk)", "v(inp_src)", "v(inn_src)", "v(s_n)", "v(r_n)", "v(data)", "v(data_n)", "v(vdd)"]


def ramp(time, start, instant, duration, value):
    signal = np.full(time.shape, float(start))
    during = (time >= instant) & (time < instant + duration)
    signal[during] = start + (value - start) * (time[during] - instant) / duration
    signal[time >= instant + duration] = value
    return signal


def decision_wave(input_difference, delay, falling="called", latch_follows=True):
    """One decision: the output named by `falling` crosses vdd/2 `delay` after the clock does."""
    time = np.arange(0, END + STEP / 2, STEP)
    clock = ramp(time, 0.0, EDGE_START, EDGE, VDD)
    clock = np.where(time >= CLOCK_FALL, ramp(time, VDD, CLOCK_FALL, EDGE, 0.0), clock)
    expected = input_difference > 0
    steady = np.full(time.shape, VDD)
    falls = ramp(time, VDD, EDGE_START + EDGE / 2 + delay - 25e-12, 50e-12, 0.0)
    called, other = (falls, steady) if falling == "called" else (steady, falls)
    if falling == "none":
        called = steady
    s_n, r_n = (called, other) if expected else (other, called)
    high = expected == latch_follows
    data = ramp(time, 0.0 if high else VDD, EDGE_START + delay + 0.2e-9, 50e-12, VDD if high else 0.0)
    return time, {
        "v(clk)": clock,
        "v(inp_src)": np.full(time.shape, CM + input_difference / 2),
        "v(inn_src)": np.full(time.shape, CM - input_difference / 2),
        "v(s_n)": s_n,
        "v(r_n)": r_n,
        "v(data)": data,
        "v(data_n)": VDD - data,
        "v(vdd)": np.full(time.shape, VDD),
    }


def write_wave(path, time, signals):
    lines = [" ".join(["time"] + COLUMNS)]
    for index in range(time.size):
        lines.append(" ".join(f"{value:.9e}" for value in [time[index]] + [signals[c][index] for c in COLUMNS]))
    path.write_text("\n".join(lines) + "\n")
    return path


def run_folder(directory, delays, offset=OFFSET, **options):
    """Trial table and one decision for each overdrive and side, delays keyed by (mV, side)."""
    shutil.copy(CASES / "overdrive_trials.txt", directory / overdrive.TRIAL_FILE)
    for millivolts in overdrive.OVERDRIVES_MV:
        for side, sign in overdrive.SIDES.items():
            difference = offset + sign * millivolts * 1e-3
            wave = decision_wave(difference, delays[(millivolts, side)], **options)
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
    assert set(figures) == {"offset_mv"} | {f"delay_{mv}mv_ns" for mv in overdrive.OVERDRIVES_MV}
    assert figures["offset_mv"] == pytest.approx(OFFSET * 1e3, abs=1e-5)
    assert figures["delay_3mv_ns"] == pytest.approx(0.5, abs=0.002)
    assert figures["delay_100mv_ns"] == pytest.approx(0.35, abs=0.002)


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

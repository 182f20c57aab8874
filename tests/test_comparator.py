import pathlib

import numpy as np
import pytest

from khurail import comparator, measure, waves

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.8
PERIOD = 4e-9
FIRST_EDGE = 2.05e-9
EDGE = 100e-12
STEP = 5e-12
COLUMNS = ["v(clk)", "v(inp_src)", "v(inn_src)", "v(s_n)", "v(r_n)", "v(data)", "v(vdd)"]


def ramps(time, start, events):
    """A level that moves linearly to each (instant, duration, value) in turn."""
    signal = np.full(time.shape, float(start))
    level = float(start)
    for instant, duration, value in sorted(events):
        during = (time >= instant) & (time < instant + duration)
        signal[during] = level + (value - level) * (time[during] - instant) / duration
        signal[time >= instant + duration] = value
        level = value
    return signal


def bench_wave(common_modes, signs, delays, latch_follows=True, outputs_follow=True):
    """Signals of the comparator bench: one cycle for each entry, cycle 0 for settling."""
    cycles = len(signs)
    time = np.arange(0, FIRST_EDGE + cycles * PERIOD + 0.2e-9, STEP)
    clock_events, cm_events, diff_events, set_events, reset_events, data_events = [], [], [], [], [], []
    for k in range(cycles + 1):
        rise = FIRST_EDGE - EDGE / 2 + k * PERIOD
        clock_events += [(rise, EDGE, VDD), (rise + PERIOD / 2, EDGE, 0.0)]
    for k, (cm, sign, delay) in enumerate(zip(common_modes, signs, delays)):
        edge = FIRST_EDGE + k * PERIOD
        cm_events.append((edge - 1.05e-9, 0.1e-9, cm))
        diff_events.append((edge - 1.05e-9, 0.1e-9, 0.01 * sign))
        if delay is None:
            continue
        sets = (sign > 0) == outputs_follow
        events = set_events if sets else reset_events
        events += [(edge + delay - 25e-12, 50e-12, 0.0), (edge + PERIOD / 2, 100e-12, VDD)]
        level = VDD if sets == latch_follows else 0.0
        data_events.append((edge + delay + 0.1e-9, 50e-12, level))
    cm = ramps(time, common_modes[0], cm_events)
    difference = ramps(time, 0.01 * signs[0], diff_events)
    return time, {
        "v(clk)": ramps(time, 0.0, clock_events),
        "v(inp_src)": cm + difference / 2,
        "v(inn_src)": cm - difference / 2,
        "v(s_n)": ramps(time, VDD, set_events),
        "v(r_n)": ramps(time, VDD, reset_events),
        "v(data)": ramps(time, 0.0, data_events),
        "v(vdd)": np.full(time.shape, VDD),
    }


def write_wave(path, time, signals):
    lines = [" ".join(["time"] + COLUMNS)]
    for index in range(time.size):
        lines.append(" ".join(f"{value:.9e}" for value in [time[index]] + [signals[c][index] for c in COLUMNS]))
    path.write_text("\n".join(lines) + "\n")
    return path


def three_bands(mid_delays):
    """Settling cycle, then two cycles at each common mode, signs alternating."""
    common_modes = [0.2, 0.2, 0.2, 0.9, 0.9, 1.6, 1.6]
    signs = [1, -1, 1, -1, 1, -1, 1]
    delays = [0.5e-9, 0.5e-9, 0.5e-9, mid_delays[0], mid_delays[1], 0.4e-9, 0.4e-9]
    return common_modes, signs, delays


def run_main(tmp_path, bench, capsys):
    code = comparator.main([bench, "--dir", str(tmp_path)])
    output = capsys.readouterr().out
    return code, figures_from(output)


def figures_from(output):
    figures = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# CROSSINGS
def test_crossings_pick_direction_and_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert measure.crossings(time, signal, 0.5, rising=True) == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, signal, 0.5, rising=False) == pytest.approx([1.75, 3.75])


def test_logic_levels_leave_the_middle_undecided():
    assert list(measure.logic_levels([0.1, 0.9, 1.7], VDD)) == [0, -1, 1]


# DECISIONS AND DELAYS
def test_known_delays_and_decisions(tmp_path, capsys):
    path = write_wave(tmp_path / "comparator.txt", *bench_wave(*three_bands([0.3e-9, 0.7e-9])))
    cycles, vdd, period = comparator.read_cycles(waves.read(path))
    assert len(cycles) == 6
    assert [c.expected for c in cycles] == [0, 1, 0, 1, 0, 1]
    assert [c.decision for c in cycles] == [0, 1, 0, 1, 0, 1]
    assert period == pytest.approx(PERIOD)

    code, figures = run_main(tmp_path, "comparator", capsys)
    assert code == 0
    assert figures["wrong"] == 0
    assert figures["delay_low_ns"] == pytest.approx(0.5, abs=0.01)
    assert figures["delay_mid_ns"] == pytest.approx(0.7, abs=0.01)
    assert figures["delay_high_ns"] == pytest.approx(0.4, abs=0.01)


def test_worst_delay_in_either_order(tmp_path, capsys):
    write_wave(tmp_path / "comparator.txt", *bench_wave(*three_bands([0.7e-9, 0.3e-9])))
    code, figures = run_main(tmp_path, "comparator", capsys)
    assert code == 0
    assert figures["delay_mid_ns"] == pytest.approx(0.7, abs=0.01)


def test_inverted_output_counts_every_cycle_wrong(tmp_path, capsys):
    common_modes, signs, delays = three_bands([0.5e-9, 0.5e-9])
    write_wave(tmp_path / "comparator.txt", *bench_wave(common_modes, signs, delays, latch_follows=False))
    code, figures = run_main(tmp_path, "comparator", capsys)
    assert code == 0
    assert figures["wrong"] == 6


def test_outputs_swapped_read_a_whole_period(tmp_path, capsys):
    common_modes, signs, delays = three_bands([0.3e-9, 0.3e-9])
    write_wave(tmp_path / "comparator.txt", *bench_wave(common_modes, signs, delays, outputs_follow=False))
    code, figures = run_main(tmp_path, "comparator", capsys)
    assert code == 0
    assert figures["wrong"] == 6
    for band in ("low", "mid", "high"):
        assert figures[f"delay_{band}_ns"] == pytest.approx(PERIOD * 1e9)


def test_delay_is_read_on_the_called_for_output():
    time = np.arange(0, 2e-9, STEP)
    falling = ramps(time, VDD, [(0.5e-9, 50e-12, 0.0)])
    later = ramps(time, VDD, [(0.8e-9, 50e-12, 0.0)])
    steady = np.full(time.shape, VDD)
    assert comparator.output_delay(time, falling, steady, VDD, 0.0, 2e-9, 1) == pytest.approx(0.525e-9)
    assert comparator.output_delay(time, steady, falling, VDD, 0.0, 2e-9, 0) == pytest.approx(0.525e-9)
    assert comparator.output_delay(time, falling, steady, VDD, 0.0, 2e-9, 0) is None
    assert comparator.output_delay(time, later, falling, VDD, 0.0, 2e-9, 1) is None
    assert comparator.output_delay(time, falling, later, VDD, 0.0, 2e-9, 1) == pytest.approx(0.525e-9)


def test_wrong_decision_counts_a_whole_period():
    right = comparator.Cycle(edge=0, common_mode=0.9, expected=1, decision=1, delay=0.4e-9)
    wrong = comparator.Cycle(edge=0, common_mode=0.9, expected=1, decision=0, delay=0.4e-9)
    missing = comparator.Cycle(edge=0, common_mode=0.9, expected=0, decision=0, delay=None)
    assert right.counted_delay(PERIOD) == pytest.approx(0.4e-9)
    assert wrong.counted_delay(PERIOD) == PERIOD
    assert missing.counted_delay(PERIOD) == PERIOD


def test_missing_output_fails_the_delay(tmp_path, capsys):
    write_wave(tmp_path / "comparator.txt", *bench_wave(*three_bands([0.5e-9, None])))
    code, figures = run_main(tmp_path, "comparator", capsys)
    assert code == 0
    assert figures["wrong"] >= 1
    assert figures["delay_mid_ns"] == pytest.approx(PERIOD * 1e9)


def test_worst_delay_counts_a_miss_as_the_given_value():
    assert comparator.worst_delay([1e-10, None, 3e-10], 4e-9) == 4e-9
    assert comparator.worst_delay([3e-10, 1e-10], 4e-9) == 3e-10
    with pytest.raises(comparator.MeasureError):
        comparator.worst_delay([], 4e-9)


def test_sweep_reports_the_worst_common_mode_in_either_order():
    fast = comparator.Cycle(edge=0, common_mode=0.2, expected=1, decision=1, delay=0.4e-9)
    slow = comparator.Cycle(edge=4e-9, common_mode=0.65, expected=0, decision=0, delay=0.9e-9)
    for cycles in ([fast, slow], [slow, fast]):
        figures = comparator.sweep_figures(cycles, PERIOD)
        assert figures["cm_worst_delay_ns"] == pytest.approx(0.9)
        assert figures["cm_worst_at_v"] == pytest.approx(0.65)
        assert figures["cm_wrong"] == 0

    wrong = comparator.Cycle(edge=8e-9, common_mode=1.1, expected=1, decision=0, delay=0.3e-9)
    figures = comparator.sweep_figures([fast, wrong, slow], PERIOD)
    assert figures["cm_worst_delay_ns"] == pytest.approx(PERIOD * 1e9)
    assert figures["cm_worst_at_v"] == pytest.approx(1.1)
    assert figures["cm_wrong"] == 1


def test_unknown_common_mode_is_refused():
    with pytest.raises(comparator.MeasureError):
        comparator.band_of(0.5, VDD)


def test_missing_wave_file_fails(tmp_path):
    assert comparator.main(["comparator", "--dir", str(tmp_path)]) != 0


def test_garbled_wave_file_fails(tmp_path):
    (tmp_path / "comparator.txt").write_text((CASES / "comparator_garbled.txt").read_text())
    assert comparator.main(["comparator", "--dir", str(tmp_path)]) != 0


# OFFSET
def test_flip_point_between_the_closest_trials():
    inputs = [-0.04, 0.04, 0.0, 0.02, 0.01, 0.005, 0.0025, 0.00125, 0.001875]
    decisions = [0, 1, 0, 1, 1, 1, 1, 0, 1]
    assert comparator.flip_point(inputs, decisions) == pytest.approx(0.0015625)
    assert comparator.flip_point(inputs[::-1], decisions[::-1]) == pytest.approx(0.0015625)


def test_flip_point_keeps_its_sign():
    assert comparator.flip_point([-0.04, 0.04, -0.003, -0.002], [0, 1, 0, 1]) == pytest.approx(-0.0025)


def test_flip_point_at_undecided_trials():
    # as the 500 MHz search at ss_cold: 0 and 19.5 uV left data undecided, 39 uV and up decided high
    inputs = [-0.04, 0.04, 0.0, 0.02, 0.01, 0.000039, 0.0000195]
    decisions = [0, 1, -1, 1, 1, 1, -1]
    assert comparator.flip_point(inputs, decisions) == pytest.approx(0.00000975)
    assert comparator.flip_point(inputs[::-1], decisions[::-1]) == pytest.approx(0.00000975)
    assert comparator.flip_point([-0.04, 0.04, -0.003, -0.002], [0, 1, -1, 1]) == pytest.approx(-0.003)


def test_flip_point_refuses_bad_searches():
    with pytest.raises(comparator.MeasureError):
        comparator.flip_point([-0.04, 0.04], [1, 1])
    with pytest.raises(comparator.MeasureError):
        comparator.flip_point([-0.04, 0.04, 0.0, 0.02], [0, 1, 1, -1])
    with pytest.raises(comparator.MeasureError):
        comparator.flip_point([-0.04, 0.04, 0.0, -0.04], [0, 1, 1, -1])
    with pytest.raises(comparator.MeasureError):
        comparator.flip_point([-0.04, 0.04, 0.01, -0.01], [0, 1, 0, 1])


def test_offset_from_a_recorded_search(tmp_path, capsys):
    (tmp_path / "offset.txt").write_text((CASES / "comparator_trials.txt").read_text())
    code, figures = run_main(tmp_path, "offset", capsys)
    assert code == 0
    assert figures["offset_mv"] == pytest.approx(0.3027, abs=1e-3)


def test_trials_with_data_and_data_n_both_high_fail(tmp_path):
    text = (CASES / "comparator_trials.txt").read_text().splitlines()
    fields = text[3].split()
    fields[2] = fields[1] = "1.62"
    text[3] = " ".join(fields)
    (tmp_path / "offset.txt").write_text("\n".join(text) + "\n")
    assert comparator.main(["offset", "--dir", str(tmp_path)]) != 0


def test_missing_or_garbled_trials_fail(tmp_path):
    assert comparator.main(["offset", "--dir", str(tmp_path)]) != 0
    (tmp_path / "offset.txt").write_text((CASES / "comparator_trials_garbled.txt").read_text())
    assert comparator.main(["offset", "--dir", str(tmp_path)]) != 0

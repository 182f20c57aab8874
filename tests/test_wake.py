import numpy as np
import pytest

from khurail import prbs, wake, waves
from khurail.measure import MeasureError

VDD = 1.8
UI = 4e-9
PHASE = 2.25e-9  # the clock's rising edge into each bit, as in the benches
STEP = 50e-12
BITS = prbs.prbs7(60)


def clock(time, amplitude):
    into = (time - PHASE) % UI
    return np.where((time >= PHASE) & (into < UI / 2), amplitude, 0.0)


def shown(time, decisions):
    """data after each decision: (sample instant, level) pairs, each shown from 0.5 ns after its instant."""
    data = np.zeros(time.shape)
    for instant, level in decisions:
        data[time >= instant + 0.5e-9] = level
    return data


def burst_decisions(start, good_from, wrong=(), undecided=()):
    """Bit k of a burst from `start` is decided at its edge: wrong before good_from and at `wrong`."""
    decisions = []
    for k, bit in enumerate(BITS):
        level = VDD * bit
        if k < good_from or k in wrong:
            level = VDD * (1 - bit)
        if k in undecided:
            level = VDD / 2
        decisions.append((start + PHASE + k * UI, level))
    return decisions


def difference(time, start, up_from, stop=np.inf, late_above=()):
    """tia_out - ref_out of a burst from `start`: 300 mV in a lit bit; in a dark bit +15 mV before bit
    up_from and at late_above, -150 mV from it on; 0 outside the burst."""
    diff = np.zeros(time.shape)
    for k, bit in enumerate(BITS):
        inside = (time >= start + k * UI) & (time < min(start + (k + 1) * UI, stop))
        diff[inside] = 0.3 if bit else (0.015 if k < up_from or k in late_above else -0.15)
    return diff


def charge(time, supply, start, stop):
    """qsup as the bench integrates it: the supply's charge over [start, stop] only, 1 V a pC."""
    inside = np.where((time > start) & (time < stop), supply, 0.0)
    steps = np.diff(time) * (inside[1:] + inside[:-1]) / 2
    return np.concatenate(([0.0], np.cumsum(steps))) / 1e-12


def wake_record(first_from, held_from, wrong=(), pd_spike=5e-6, rises=(40e-9, 2.5e-6), fall=300e-9,
                up_from=(0, 0), late_above=(), pd_supply=0.3e-6, window_shift=0.0):
    time = np.arange(0, rises[1] + 61 * UI, STEP)
    pdn = np.where((time >= rises[0]) & (time < fall) | (time >= rises[1]), VDD, 0.0)
    decisions = burst_decisions(rises[0], first_from, wrong) + burst_decisions(rises[1], held_from)
    decisions = [(t, v) for t, v in decisions if t < fall or t >= rises[1]]
    supply = np.where(pdn > 0, 2e-3, pd_supply)
    supply[(time >= fall) & (time < fall + 100e-9)] = pd_spike
    stop = rises[1] - 10e-9 + window_shift
    qsup = charge(time, supply, stop - 1e-6, stop)
    diff = difference(time, rises[0], up_from[0], fall, late_above) + difference(time, rises[1], up_from[1])
    names = ["time", "v(clk)", "v(data)", "v(pdn)", "v(qsup)", "diff"]
    return waves.Waves(names, np.column_stack([time, clock(time, VDD), shown(time, decisions), pdn, qsup, diff]))


def first_dark(up_from):
    """The first dark bit at or after up_from."""
    return next(k for k in range(up_from, len(BITS)) if BITS[k] == 0)


def test_first_good_run_counts_from_the_last_wrong_bit():
    expected = [1, 0] * 20
    received = list(expected)
    received[3] = 1 - received[3]
    received[10] = -1  # undecided counts as wrong
    assert wake.first_good_run(received, expected) == 11
    received[26] = 1 - received[26]
    with pytest.raises(MeasureError):
        wake.first_good_run(received, expected)  # 15 correct after 10, and 13 after 26


@pytest.mark.parametrize("first_from, held_from", [(3, 9), (9, 3)])
def test_wake_times_each_burst_from_its_own_rising_pdn(first_from, held_from):
    result = wake.measure_wake(wake_record(first_from, held_from), VDD, BITS)
    assert result["wake"] == pytest.approx(PHASE + first_from * UI, abs=0.06e-9)
    assert result["wake_held"] == pytest.approx(PHASE + held_from * UI, abs=0.06e-9)


def test_a_wrong_bit_inside_the_run_restarts_it():
    result = wake.measure_wake(wake_record(2, 0, wrong=(7,)), VDD, BITS)
    assert result["wake"] == pytest.approx(PHASE + 8 * UI, abs=0.06e-9)


@pytest.mark.parametrize("pd_supply", [0.3e-6, 0.7e-6])
def test_power_down_current_is_the_window_charge_over_its_length(pd_supply):
    result = wake.measure_wake(wake_record(0, 0, pd_supply=pd_supply), VDD, BITS)
    assert result["pd_current"] == pytest.approx(pd_supply, rel=1e-3)


def test_a_charge_window_other_than_the_measured_one_fails():
    with pytest.raises(MeasureError):
        wake.measure_wake(wake_record(0, 0, window_shift=-100e-9), VDD, BITS)
    record = wake_record(0, 0)
    table = record.table.copy()
    for garble in (0.0, -1.0):  # no integrator, and its sign swapped
        table[:, record.names.index("v(qsup)")] = garble * record["v(qsup)"]
        with pytest.raises(MeasureError):
            wake.measure_wake(waves.Waves(record.names, table), VDD, BITS)


@pytest.mark.parametrize("up_from", [(20, 5), (5, 20)])
def test_threshold_rise_is_the_first_dark_bit_below_zero_in_each_burst(up_from):
    result = wake.measure_wake(wake_record(0, 0, up_from=up_from), VDD, BITS)
    assert result["wake_threshold"] == pytest.approx(PHASE + first_dark(up_from[0]) * UI, abs=0.06e-9)
    assert result["wake_held_threshold"] == pytest.approx(PHASE + first_dark(up_from[1]) * UI, abs=0.06e-9)


def test_a_dark_bit_above_zero_later_restarts_the_threshold_rise():
    late = first_dark(30)
    result = wake.measure_wake(wake_record(0, 0, up_from=(10, 0), late_above=(late,)), VDD, BITS)
    assert result["wake_threshold"] == pytest.approx(PHASE + first_dark(late + 1) * UI, abs=0.06e-9)


def test_a_threshold_that_never_rises_or_a_swapped_sign_fails():
    with pytest.raises(MeasureError):
        wake.measure_wake(wake_record(0, 0, up_from=(70, 0)), VDD, BITS)
    record = wake_record(0, 0, up_from=(10, 10))
    table = record.table.copy()
    table[:, record.names.index("diff")] *= -1
    with pytest.raises(MeasureError):
        wake.measure_wake(waves.Waves(record.names, table), VDD, BITS)


def test_no_good_run_in_a_burst_fails():
    with pytest.raises(MeasureError):
        wake.measure_wake(wake_record(50, 0), VDD, BITS)


def test_pdn_that_never_falls_fails():
    record = wake_record(0, 0)
    table = record.table.copy()
    table[:, record.names.index("v(pdn)")] = np.where(record.time >= 40e-9, VDD, 0.0)
    with pytest.raises(MeasureError):
        wake.measure_wake(waves.Waves(record.names, table), VDD, BITS)


def ramp_record(good_from, ramp=100e-9, up_from=0):
    time = np.arange(0, 61 * UI, STEP)
    supply = np.clip(time / ramp, 0, 1) * VDD
    clk = clock(time, 1.0) * supply
    decisions = burst_decisions(0.0, good_from)
    names = ["time", "v(clk)", "v(data)", "v(vdd)", "diff"]
    return waves.Waves(names, np.column_stack([time, clk, shown(time, decisions) * supply / VDD, supply,
                                               difference(time, 0.0, up_from)]))


def test_startup_counts_from_the_ramp_end():
    # bit 28 is sampled at 114.25 ns, 14.35 ns after the ramp's end at 99.9 ns; dark bit 35 at 142.25 ns
    result = wake.measure_startup(ramp_record(28, up_from=33), VDD, BITS)
    assert first_dark(33) == 35
    assert result["startup"] == pytest.approx(14.35e-9, abs=0.06e-9)
    assert result["startup_threshold"] == pytest.approx(42.35e-9, abs=0.06e-9)


def test_startup_does_not_count_bits_before_the_ramp_end():
    # right from bit 20, inside the ramp: the first bit after its end, 25, at 102.25 ns; the first
    # dark bit after it, 26, at 106.25 ns
    result = wake.measure_startup(ramp_record(20), VDD, BITS)
    assert result["startup"] == pytest.approx(2.35e-9, abs=0.06e-9)
    assert result["startup_threshold"] == pytest.approx(6.35e-9, abs=0.06e-9)


def test_startup_without_a_ramp_fails():
    record = ramp_record(0)
    table = record.table.copy()
    table[:, 3] = VDD
    with pytest.raises(MeasureError):
        wake.measure_startup(waves.Waves(record.names, table), VDD, BITS)


def test_main_prints_the_figures_and_fails_on_garbled_input(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    record = ramp_record(28)
    path = tmp_path / "startup.txt"
    lines = [" ".join(record.names)] + [" ".join(f"{v:.6e}" for v in row) for row in record.table]
    path.write_text("\n".join(lines) + "\n")
    assert wake.main(["startup", str(path)]) == 0
    printed = capsys.readouterr().out.strip().split("\n")
    assert printed[-2].startswith("startup_ns = 14.") and printed[-1].startswith("startup_threshold_ns = 6.")
    path.write_text("\n".join(lines[:50] + ["1.0e-9 0.5 x 1.8"] + lines[50:]) + "\n")
    with pytest.raises(waves.WaveError):
        wake.main(["startup", str(path)])
    with pytest.raises(waves.WaveError):
        wake.main(["wake", str(tmp_path / "wake.txt")])

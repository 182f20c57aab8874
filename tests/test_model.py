import math
import pathlib

import numpy as np
import pytest

from khurail import measure, model, model_bench, overdrive, stimulus, waves
from khurail.measure import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"
# A post-amplifier of unit gain and a pole far above the signal: the slicer sees the TIA difference.
LINEAR = model_bench.Slicer(stage=model.LimitingStage([-1.0, 0.0, 1.0], [-1.0, 0.0, 1.0], 2 * math.pi * 1e13),
                            anchor_current=25e-6, anchor_input=0.0)


def butterworth_step(t, wn):
    """Unit step response of a two-pole low-pass with Q = 1/sqrt(2), written out."""
    zeta = 1 / math.sqrt(2)
    wd = wn * math.sqrt(1 - zeta**2)
    return 1 - np.exp(-zeta * wn * t) * (np.cos(wd * t) + zeta / math.sqrt(1 - zeta**2) * np.sin(wd * t))


# TIA FIT

@pytest.mark.parametrize("q", [0.4, 0.6, 1.2])
def test_two_pole_fit_returns_known_parameters(q):
    known = model.TwoPole(zt0=3000.0, wn=2 * math.pi * 1.5e9, q=q)
    frequency = np.logspace(6, 10.3, 200)
    fitted = model.fit_two_pole(*model.fit_band(frequency, known.response(frequency)))
    assert fitted.zt0 == pytest.approx(3000.0, rel=0.01)
    assert fitted.wn == pytest.approx(known.wn, rel=0.01)
    assert fitted.q == pytest.approx(q, rel=0.01)


def test_fit_band_stops_where_the_response_has_fallen():
    known = model.TwoPole(zt0=1000.0, wn=2 * math.pi * 1e9, q=0.7)
    frequency = np.logspace(6, 11, 300)
    kept, _ = model.fit_band(frequency, known.response(frequency), drop_db=10)
    assert abs(20 * math.log10(abs(known.response(kept[-1])[()]) / 1000)) < 10
    assert abs(20 * math.log10(abs(known.response(frequency[kept.size])[()]) / 1000)) >= 10


def test_fit_refuses_a_response_that_rises():
    frequency = np.logspace(6, 9, 50)
    rising = 1000 * (1 + 2j * math.pi * frequency / 1e8)
    with pytest.raises(MeasureError):
        model.fit_two_pole(frequency, rising)


# EYE

def test_steep_ramp_gives_the_written_out_step_response():
    wn = 2 * math.pi * 1e9
    tia = model.TwoPole(zt0=2000.0, wn=wn, q=1 / math.sqrt(2))
    points = [(0.0, 0.0), (1e-9, 0.0), (1e-9 + 1e-16, 1e-6), (10e-9, 1e-6)]
    time = 1e-9 + np.array([0.1, 0.2, 0.5, 1.0, 3.0]) * 1e-9
    expected = 2000.0 * 1e-6 * butterworth_step(time - 1e-9, wn)
    assert model.pwl_response(tia, points, time) == pytest.approx(expected, abs=1e-9)


def test_eye_of_a_known_step_response():
    wn = 2 * math.pi * 1e9
    tia = model.TwoPole(zt0=2000.0, wn=wn, q=1 / math.sqrt(2))
    unit = 20e-9
    bits = [0, 0, 1, 1, 0, 0, 1, 0]
    points = stimulus.pwl_points(bits, unit=unit, edge=1e-16, high=50e-6)
    into = 0.3e-9
    instants = unit * np.arange(2, len(bits)) + into
    eye = measure.eye_opening(model.pwl_response(tia, points, instants), bits[2:])
    settled = 2000.0 * 50e-6
    assert eye == pytest.approx(settled * (2 * butterworth_step(into, wn) - 1), rel=1e-4)


def test_slow_poles_close_the_eye_more():
    bits = stimulus.chain_bits()
    points = stimulus.pwl_points(bits)
    instants = stimulus.sampling_instants(len(bits))[16:] - 1.9e-9
    fast = model.TwoPole(zt0=3000.0, wn=2 * math.pi * 1.4e9, q=0.6)
    slow = model.TwoPole(zt0=3000.0, wn=fast.wn / 3, q=0.6)
    eye_fast = measure.eye_opening(model.pwl_response(fast, points, instants), bits[16:])
    eye_slow = measure.eye_opening(model.pwl_response(slow, points, instants), bits[16:])
    assert eye_slow < 0.5 * eye_fast


def test_eye_error_is_relative_to_the_transistors():
    assert model.eye_error_pct(0.115, 0.100) == pytest.approx(15.0)
    assert model.eye_error_pct(0.085, 0.100) == pytest.approx(15.0)
    assert model.eye_error_pct(-0.115, -0.100) == pytest.approx(15.0)
    assert model.eye_error_pct(0.05, -0.100) == pytest.approx(150.0)
    with pytest.raises(MeasureError):
        model.eye_error_pct(0.1, 0.0)


# NOISE

def test_flat_density_integrates_to_its_bandwidth():
    frequency = np.logspace(0, 10, 400)
    density = np.full(frequency.shape, 1e-9)
    assert model.integrated_rms(frequency, density, 1e8) == pytest.approx(1e-9 * 1e4, rel=1e-3)
    with pytest.raises(MeasureError):
        model.integrated_rms(frequency, density, 1e11)


# COMPARATOR DELAY

def test_delay_fit_returns_known_t0_and_tau():
    overdrive = np.array([3e-3, 5e-3, 10e-3, 20e-3, 50e-3, 100e-3])
    delay = 0.5e-9 + 60e-12 * np.log(10e-3 / overdrive)
    for order in (slice(None), slice(None, None, -1)):
        t0, tau = model.fit_delay(overdrive[order], delay[order])
        assert t0 == pytest.approx(0.5e-9, rel=1e-6)
        assert tau == pytest.approx(60e-12, rel=1e-6)
    with pytest.raises(MeasureError):
        model.fit_delay([-3e-3, 5e-3, 10e-3], [1e-9, 1e-9, 1e-9])


# DECISION TIME
# t0 = 0.6 ns, tau = 0.1 ns and a 1.0 ns window less a 0.2 ns latch set time leave 0.8 ns: the
# least overdrive is 10 mV e^-2 = 1.353 mV, and 10 mV e^-1 = 3.679 mV with tau doubled or with
# the window cut to 0.9 ns.
WINDOW = model.DecisionWindow(t0=0.6e-9, tau=0.1e-9, window=1.0e-9, latch_set=0.2e-9)
SLOW_WINDOW = model.DecisionWindow(t0=0.6e-9, tau=0.2e-9, window=1.0e-9, latch_set=0.2e-9)
SHORT_WINDOW = model.DecisionWindow(t0=0.6e-9, tau=0.1e-9, window=0.9e-9, latch_set=0.2e-9)


def test_slowest_decision_shown_bounds_the_window():
    # 0.7 ns shown against 0.8 ns of window less set time: 10 mV e^-1; a later one leaves e^-2
    shown = model.DecisionWindow(t0=0.6e-9, tau=0.1e-9, window=1.0e-9, latch_set=0.2e-9, latest=0.7e-9)
    assert shown.least_overdrive() == pytest.approx(10e-3 * math.exp(-1), rel=1e-9)
    later = model.DecisionWindow(t0=0.6e-9, tau=0.1e-9, window=1.0e-9, latch_set=0.2e-9, latest=0.9e-9)
    assert later.least_overdrive() == pytest.approx(10e-3 * math.exp(-2), rel=1e-9)
    assert not shown.in_time(2e-3) and later.in_time(2e-3)


def test_decision_window_has_a_known_least_overdrive():
    assert WINDOW.least_overdrive() == pytest.approx(10e-3 * math.exp(-2), rel=1e-9)
    assert SLOW_WINDOW.least_overdrive() == pytest.approx(10e-3 * math.exp(-1), rel=1e-9)
    assert SHORT_WINDOW.least_overdrive() == pytest.approx(10e-3 * math.exp(-1), rel=1e-9)
    assert WINDOW.delay(10e-3) == pytest.approx(0.6e-9)
    assert WINDOW.delay(10e-3 * math.exp(-2)) == pytest.approx(0.8e-9)


def test_overdrive_that_needs_longer_than_the_window_fails():
    assert WINDOW.in_time(1.5e-3)
    assert not WINDOW.in_time(1.2e-3)
    assert not SLOW_WINDOW.in_time(1.5e-3)
    assert SLOW_WINDOW.in_time(4e-3)
    assert not WINDOW.in_time(0.0)
    assert not WINDOW.in_time(-1e-3)


def test_decision_window_refuses_implausible_parameters():
    with pytest.raises(MeasureError):
        model.DecisionWindow(t0=0.6e-9, tau=-0.1e-9, window=1e-9, latch_set=0.2e-9)
    with pytest.raises(MeasureError):
        model.DecisionWindow(t0=0.6e-9, tau=0.1e-9, window=1e-9, latch_set=1.2e-9)
    with pytest.raises(MeasureError):
        model.DecisionWindow(t0=0.6e-9, tau=0.1e-9, window=0.15e-9, latch_set=0.2e-9)


def test_slicer_overdrive_subtracts_the_residual_and_the_noise():
    # 20 uA pp on a centred die: code 4 leaves 0, so (0.9 * 10 uA - 7.03 * 0.2 uA) * 2 kohm.
    overdrive = model.slicer_overdrive(20e-6, 0.9, 0.0, 0.2e-6, 2000.0)
    assert overdrive == pytest.approx((9e-6 - model.Q_TARGET * 0.2e-6) * 2000.0)
    # 21 uA pp: code 4 leaves 0.5 uA
    overdrive = model.slicer_overdrive(21e-6, 0.9, 0.0, 0.2e-6, 2000.0)
    assert overdrive == pytest.approx((9.45e-6 - 0.5e-6 - model.Q_TARGET * 0.2e-6) * 2000.0)


def test_sensitivity_with_a_decision_window():
    # Centred die, 1 uA rms, whole eye, 1 kohm: a level needs y - |residual| >= 7.03 uA + 1.353 uA.
    # Code 3 gives no more than 7.5 uA, so the last failing levels lie below y = 9.192 uA (code 4).
    level = model.sensitivity(1.0, 0.0, 1e-6, zt0=1000.0, window=WINDOW)
    assert level == pytest.approx(18.383e-6, abs=0.011e-6)
    # Tau doubled: 10.709 uA is more than code 4's 10 uA, so code 5 must reach it, from y = 11.605 uA.
    level = model.sensitivity(1.0, 0.0, 1e-6, zt0=1000.0, window=SLOW_WINDOW)
    assert level == pytest.approx(23.209e-6, abs=0.011e-6)
    # A window 0.1 ns shorter needs the same 3.679 mV as the doubled tau.
    level = model.sensitivity(1.0, 0.0, 1e-6, zt0=1000.0, window=SHORT_WINDOW)
    assert level == pytest.approx(23.209e-6, abs=0.011e-6)
    # With an ample window, Q alone decides.
    ample = model.DecisionWindow(t0=0.3e-9, tau=0.03e-9, window=1.0e-9, latch_set=0.2e-9)
    assert model.sensitivity(1.0, 0.0, 1e-6, zt0=1000.0, window=ample) == model.sensitivity(1.0, 0.0, 1e-6)
    with pytest.raises(MeasureError):
        model.sensitivity(1.0, 0.0, 1e-6, window=WINDOW)


def test_500_mbps_sensitivity_is_left_out_where_no_level_decides_in_time(capsys):
    figures = model_bench.sensitivity_500(1.0, 0.0, 1e-6, 1000.0, WINDOW, LINEAR)
    assert figures["sensitivity_500_uapp"] == pytest.approx(18.383, abs=0.011)
    assert figures["trim_code_500"] == 4
    # 2 ns at 10 mV: the least overdrive is 10 mV e^12, beyond any level of the grid.
    late = model.DecisionWindow(t0=2e-9, tau=0.1e-9, window=1.0e-9, latch_set=0.2e-9)
    figures = model_bench.sensitivity_500(1.0, 0.0, 1e-6, 1000.0, late, LINEAR)
    assert "sensitivity_500_uapp" not in figures
    assert figures["largest_overdrive_500_mv"] < late.least_overdrive() * 1e3
    assert "decision in time" in capsys.readouterr().err


@pytest.mark.parametrize("fraction", [0.0, -0.0028])
def test_a_closed_eye_leaves_the_sensitivity_out_at_both_rates(capsys, fraction):
    with pytest.raises(model.NotReached):
        model.sensitivity(fraction, 0.0, 1e-6)
    assert model_bench.sensitivity_250(fraction, 0.0, 1e-6) == {}
    assert "eye is closed" in capsys.readouterr().err
    figures = model_bench.sensitivity_500(fraction, 0.0, 1e-6, 1000.0, WINDOW, LINEAR)
    assert "sensitivity_500_uapp" not in figures
    assert "eye is closed" in capsys.readouterr().err


def test_250_mbps_sensitivity_comes_with_its_trim():
    figures = model_bench.sensitivity_250(1.0, 2e-6, 1e-6)
    level = model.sensitivity(1.0, 2e-6, 1e-6)
    assert figures["sensitivity_uapp"] == pytest.approx(level * 1e6)
    code, residual = model.trim(2e-6, level)
    assert (figures["trim_code"], figures["residual_ua"]) == (code, pytest.approx(residual * 1e6))
    with pytest.raises(MeasureError):
        model_bench.sensitivity_250(1.6, 0.0, 1e-6)  # more eye than signal


# THRESHOLD AND SENSITIVITY

def test_q_of_7_03_is_a_bit_error_ratio_of_1e_12():
    assert model.bit_error_ratio(model.Q_TARGET) == pytest.approx(1e-12, rel=0.05)
    assert model.bit_error_ratio(2 * model.Q_TARGET) < 1e-40


def test_trim_centres_the_threshold_and_clips_at_the_ends():
    assert model.trim(0.0, 50e-6) == (10, pytest.approx(0.0, abs=1e-15))
    assert model.trim(-3e-6, 50e-6) == (11, pytest.approx(-0.5e-6))
    assert model.trim(+3e-6, 50e-6) == (9, pytest.approx(0.5e-6))
    code, residual = model.trim(+6e-6, 10e-6)
    assert (code, residual) == (0, pytest.approx(1e-6))
    code, residual = model.trim(-40e-6, 50e-6)
    assert (code, residual) == (15, pytest.approx(-27.5e-6))


def test_untrimmable_offset_gives_a_worse_sensitivity():
    # An offset of -15 mV raises the threshold by 15 mV / 2.5 kohm = 6 uA, more than the
    # 5 uA that code 2 can take away at 10 uA pp.
    threshold_error = 15e-3 / 2500
    clean = model.sensitivity(0.95, 0.0, 0.6e-6)
    offset = model.sensitivity(0.95, threshold_error, 0.6e-6)
    code, residual = model.trim(threshold_error, 10e-6)
    assert code == 0 and residual == pytest.approx(1e-6)
    assert offset > clean + 1e-6


def test_sensitivity_counts_the_step_residual():
    # Centred die, 1 uA rms, whole eye: with Ipp / 2 = y, Q falls short only where
    # y - |y - 7.5 uA| < 7.03 uA, that is up to y = 7.265 uA.
    level = model.sensitivity(1.0, 0.0, 1e-6)
    assert level == pytest.approx(14.53e-6, abs=0.011e-6)
    assert model.q_factor(level, 1.0, 0.0, 1e-6) >= model.Q_TARGET
    assert model.q_factor(level - 0.02e-6, 1.0, 0.0, 1e-6) < model.Q_TARGET


def test_sensitivity_skips_a_level_that_passes_below_a_failing_one():
    # Half the eye: y = 15 uA passes, but 16.25 to 16.353 uA fails (code 7 leaves 1.25 uA).
    level = model.sensitivity(0.5, 0.0, 1e-6)
    assert level == pytest.approx(32.71e-6, abs=0.011e-6)
    assert model.q_factor(30e-6, 0.5, 0.0, 1e-6) >= model.Q_TARGET
    assert model.q_factor(32.6e-6, 0.5, 0.0, 1e-6) < model.Q_TARGET


# SIMULATION OUTPUT

def test_deck_gets_the_header_and_cells_after_its_title():
    text = model_bench.deck_text("Title\n.include $ROOT/netlist/khurail.sp\nv1 a 0 1\n.end\n", "/h.spice", "/c.spice",
                                 root="/project")
    assert text.splitlines()[:4] == ["Title", ".include /h.spice", ".include /c.spice",
                                     ".include /project/netlist/khurail.sp"]
    with pytest.raises(model_bench.SimulationError):
        model_bench.deck_text(".include x\n", "/h", "/c")


def test_missing_or_garbled_response_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        model_bench.tia_fit(tmp_path / "model_main.txt", "main_high")
    with pytest.raises(waves.WaveError):
        model_bench.tia_fit(CASES / "model_main_garbled.txt", "main_high")
    with pytest.raises(waves.WaveError):
        model_bench.tia_fit(CASES / "model_main_short.txt", "main_high")


def test_failed_simulation_fails(tmp_path, monkeypatch):
    deck = tmp_path / "broken.sp"
    deck.write_text("Broken deck\nr1 a 0 1k\nxmissing a 0 nosuch\n.control\ntran 1n 10n\n.endc\n.end\n")
    monkeypatch.setitem(model_bench.DECKS, "broken", str(deck))
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    with pytest.raises(model_bench.SimulationError):
        model_bench.run_deck("broken", tmp_path, header, header, ["out.txt"])


def test_early_instants_are_0_5_and_0_6_ns_into_the_bit():
    assert model_bench.early_lead(250) == pytest.approx(1.8e-9)
    assert model_bench.early_lead(250, model_bench.TIA_EARLY_INTO_BIT) == pytest.approx(1.7e-9)
    for rate in (250, 500):
        unit = stimulus.RATES[rate].unit
        for lead, into in ((model_bench.early_lead(rate), 0.5e-9),
                           (model_bench.early_lead(rate, model_bench.TIA_EARLY_INTO_BIT), 0.6e-9)):
            early = stimulus.sampling_instants(4, rate) - lead
            assert early == pytest.approx(unit * np.arange(4) + into)


def test_clock_edge_outside_its_bit_fails(monkeypatch):
    monkeypatch.setitem(stimulus.RATES, 500, stimulus.Rate(unit=2e-9, clock_delay=2.25e-9))
    with pytest.raises(MeasureError):
        model_bench.early_lead(500)
    monkeypatch.setitem(stimulus.RATES, 500, stimulus.Rate(unit=2e-9, clock_delay=0.2e-9))
    with pytest.raises(MeasureError):
        model_bench.early_lead(500)


def test_500_mbps_sampling_instants_follow_the_bench_clock():
    deck = (pathlib.Path(__file__).parent.parent / "bench" / "chain500.sp").read_text()
    line = next(line for line in deck.splitlines() if line.startswith("vclk "))
    fields = line.split("pulse(")[1].rstrip(")").split()
    assert float(fields[2].rstrip("n")) * 1e-9 == pytest.approx(stimulus.RATES[500].clock_delay)
    assert float(fields[6].rstrip("n")) * 1e-9 == pytest.approx(stimulus.RATES[500].unit)


@pytest.mark.parametrize("case", ["chain_garbled.txt", "chain_no_diff.txt", None])
def test_missing_or_garbled_500_mbps_chain_fails(tmp_path, monkeypatch, case):
    def run_deck(name, folder, header, netlist, outputs):
        assert name == "chain500"
        if case:
            (tmp_path / "chain.txt").write_text((CASES / case).read_text())
        return tmp_path

    monkeypatch.setattr(model_bench, "run_deck", run_deck)
    tia = model.TwoPole(zt0=3000.0, wn=2 * math.pi * 1.4e9, q=0.6)
    with pytest.raises((waves.WaveError, MeasureError)):
        model_bench.figures_500(tmp_path, "/h", "/c", 1.8, tia, LINEAR, 0.0, 0.2e-6)


def test_500_mbps_chain_with_too_few_clock_edges_fails(tmp_path, monkeypatch):
    time = np.arange(0, 20e-9, 10e-12)
    clock = np.where((time % 2e-9) > 1.3e-9, 1.8, 0.0)
    rows = np.column_stack([time, clock, clock, 0.1 * clock, 0.4 * clock, np.full(time.shape, 1e-3)])
    np.savetxt(tmp_path / "chain.txt", rows, header="time v(clk) v(data) diff lim supply", comments="")
    monkeypatch.setattr(model_bench, "run_deck", lambda *arguments: tmp_path)
    tia = model.TwoPole(zt0=3000.0, wn=2 * math.pi * 1.4e9, q=0.6)
    with pytest.raises(MeasureError, match="rising clock edges"):
        model_bench.figures_500(tmp_path, "/h", "/c", 1.8, tia, LINEAR, 0.0, 0.2e-6)


def test_500_mbps_window_from_the_release_and_the_slowest_decision(tmp_path, monkeypatch):
    # Releases of 1.1 and 1.2 ns and a 0.2 ns set time leave 0.9 ns, but the slowest decision shown
    # is the 3 mV one at 0.6 ns + 0.1 ns ln(10/3), so the least overdrive is 3 mV and not 10 mV e^-3.
    tia = model.TwoPole(zt0=3000.0, wn=2 * math.pi * 1.4e9, q=0.6)
    bits = np.asarray(stimulus.chain_bits())
    time = np.arange(0, bits.size * 2e-9 + 2e-9, 10e-12)
    edges = stimulus.sampling_instants(bits.size, 500)
    clock = np.where(((time - edges[0] + 1e-9) % 2e-9) < 1e-9, 0.0, 1.8)
    diff = model.pwl_response(tia, stimulus.chain_points(500), time) - tia.zt0 * 25e-6
    rows = np.column_stack([time, clock, diff, diff])
    np.savetxt(tmp_path / "chain.txt", rows, header="time v(clk) diff lim", comments="")

    decisions = []
    for millivolts in overdrive.OVERDRIVES_MV:
        for sign in (1, -1):
            delay = 0.6e-9 + 0.1e-9 * math.log(10 / millivolts)
            release = 1.1e-9 if (millivolts, sign) == (20, -1) else 1.2e-9
            decisions.append(overdrive.Decision(overdrive=sign * millivolts * 1e-3, delay=delay,
                                                release=release, latch_set=0.2e-9))
    monkeypatch.setattr(model_bench, "run_deck", lambda *arguments: tmp_path)
    monkeypatch.setattr(model_bench, "overdrive_runs", lambda *arguments: (0.0, decisions))
    figures = model_bench.figures_500(tmp_path, "/h", "/c", 1.8, tia, LINEAR, 0.0, 0.2e-6)
    assert figures["window_500_ns"] == pytest.approx(1.1, abs=1e-9)
    assert figures["latch_set_ns"] == pytest.approx(0.2, abs=1e-9)
    assert figures["latest_decision_500_ns"] == pytest.approx(0.6 + 0.1 * math.log(10 / 3), rel=1e-9)
    assert figures["least_overdrive_500_mv"] == pytest.approx(3.0, rel=1e-6)


def test_poles_of_a_known_fit():
    # Q = 1: a complex pair at fn (-1/2 +- j sqrt(3)/2)
    poles = model_bench.pole_figures(model.TwoPole(zt0=1000.0, wn=2 * math.pi * 1e9, q=1.0), "main")
    assert poles["pole1_main_mhz"] == pytest.approx(1000.0)
    assert poles["pole1_main_re_mhz"] == pytest.approx(-500.0)
    assert poles["pole1_main_im_mhz"] == pytest.approx(500.0 * math.sqrt(3))
    assert poles["pole2_main_im_mhz"] == pytest.approx(-500.0 * math.sqrt(3))
    # Q = 0.4: real poles at fn (-1.25 +- 0.75), the slower first
    poles = model_bench.pole_figures(model.TwoPole(zt0=1000.0, wn=2 * math.pi * 1e9, q=0.4), "main")
    assert poles["pole1_main_re_mhz"] == pytest.approx(-500.0)
    assert poles["pole2_main_re_mhz"] == pytest.approx(-2000.0)
    assert poles["pole1_main_mhz"] == pytest.approx(500.0)
    assert poles["pole2_main_im_mhz"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("name, rate", [
    ("chain.sp", 250),
    ("chain_small.sp", 250),
    ("chain500.sp", 500),
    ("chain_small500.sp", 500),
])
def test_sampling_instants_follow_the_chain_bench_clock(name, rate):
    deck = (pathlib.Path(__file__).parent.parent / "bench" / name).read_text()
    line = next(line for line in deck.splitlines() if line.startswith("vclk "))
    fields = line.split("pulse(")[1].rstrip(")").split()
    setting = stimulus.RATES[rate]
    assert float(fields[2].rstrip("n")) * 1e-9 == pytest.approx(setting.clock_delay)
    assert float(fields[3].rstrip("p")) * 1e-12 == pytest.approx(stimulus.CLOCK_EDGE)
    assert float(fields[4].rstrip("p")) * 1e-12 == pytest.approx(stimulus.CLOCK_EDGE)
    assert float(fields[6].rstrip("n")) * 1e-9 == pytest.approx(setting.unit)
    assert ".include $ROOT/bench/prbs7_" in deck and (rate == 500) == ("_500.inc" in deck)


def test_sampling_instants_at_both_rates():
    assert stimulus.sampling_instants(3) == pytest.approx([2.3e-9, 6.3e-9, 10.3e-9])
    assert stimulus.sampling_instants(3, 500) == pytest.approx([1.4e-9, 3.4e-9, 5.4e-9])


# POST-AMPLIFIER

def test_one_pole_fit_returns_known_gain_and_pole():
    wp = 2 * math.pi * 700e6
    frequency = np.logspace(6, 9.5, 120)
    response = 4.0 / (1 + 2j * math.pi * frequency / wp)
    gain, pole = model.fit_one_pole(frequency, response)
    assert gain == pytest.approx(4.0, rel=1e-6)
    assert pole == pytest.approx(wp, rel=1e-6)
    with pytest.raises(MeasureError):
        model.fit_one_pole(frequency, 4.0 * (1 + 2j * math.pi * frequency / wp))
    with pytest.raises(MeasureError):
        model.fit_one_pole(frequency[:2], response[:2])


def test_stage_step_reaches_1_minus_1_over_e_in_one_time_constant():
    wp = 2 * math.pi * 500e6
    stage = model.LimitingStage([-1.0, 1.0, 2.0], [-2.0, 2.0, 4.0], wp)
    time = np.arange(0, 3e-9, 1e-12)
    x = np.where(time >= 1e-9, 0.1, 0.0)
    output = stage.respond(time, x)
    tau = 1 / wp
    assert np.interp(1e-9 + tau, time, output) == pytest.approx(0.2 * (1 - math.exp(-1)), rel=5e-3)
    assert np.interp(1e-9 + 3 * tau, time, output) == pytest.approx(0.2 * (1 - math.exp(-3)), rel=5e-3)
    assert output[time < 1e-9 - 1e-12] == pytest.approx(0.0, abs=1e-12)


def test_stage_holds_its_limits_beyond_the_swept_inputs():
    stage = model.LimitingStage([-0.1, -0.02, 0.02, 0.1], [-0.4, -0.3, 0.3, 0.4], 2 * math.pi * 1e9)
    time = np.arange(0, 20e-9, 5e-12)
    output = stage.respond(time, np.where(time >= 1e-9, 1.0, -1.0))
    assert output[0] == pytest.approx(-0.4)
    assert output[-1] == pytest.approx(0.4, rel=1e-6)
    assert stage.gain(0.0) == pytest.approx(15.0)


@pytest.mark.parametrize("outputs", [[-0.2, 0.0, 0.5], [-0.5, 0.0, 0.2]])
def test_overdrive_is_the_smaller_step_either_way(outputs):
    stage = model.LimitingStage([-1.0, 0.0, 1.0], outputs, 2 * math.pi * 1e9)
    assert stage.overdrive(0.0, 1.0) == pytest.approx(0.2)
    assert stage.overdrive(0.0, 0.5) == pytest.approx(0.1)


@pytest.mark.parametrize("inputs, outputs, pole", [
    ([0.0, 0.2, 0.1], [0.0, 0.1, 0.2], 1e9),
    ([0.0, 0.1, 0.2], [0.0, float("nan"), 0.2], 1e9),
    ([0.0, 0.1, 0.2], [0.2, 0.1, 0.0], 1e9),
    ([0.0, 0.2], [0.0, 0.2], 1e9),
    ([0.0, 0.1, 0.2], [0.0, 0.1, 0.2], -1e9),
])
def test_stage_refuses_a_garbled_curve_or_pole(inputs, outputs, pole):
    with pytest.raises(MeasureError):
        model.LimitingStage(inputs, outputs, pole)


def test_input_referred_noise_divides_the_comparator_by_the_gain():
    assert model.input_referred_noise([3e-6, 4e-6], 0.0, 10e-6, 2.0) == pytest.approx(math.sqrt(50) * 1e-6)
    assert model.input_referred_noise([0.0], 1e-6, 10e-6, 10.0) == pytest.approx(math.sqrt(2) * 1e-6)
    with pytest.raises(MeasureError):
        model.input_referred_noise([1e-6], 1e-6, 1e-6, 0.0)
    with pytest.raises(MeasureError):
        model.input_referred_noise([-1e-6], 1e-6, 1e-6, 2.0)


def write_sweep(path, current, tia, lim):
    np.savetxt(path, np.column_stack([current, tia, lim]), header="i-sweep tia lim", comments="")


def test_slicer_is_placed_at_the_threshold_current(tmp_path):
    current = np.linspace(0, 50e-6, 51)
    tia = 0.9 - 3000.0 * current
    write_sweep(tmp_path / "dc.txt", current, tia, np.tanh(-(tia - 0.825) / 0.05) * -0.4)
    slicer = model_bench.slicer_at(tmp_path / "dc.txt", 25e-6, 1e9)
    assert slicer.anchor_input == pytest.approx(0.825)
    assert slicer.stage.curve(0.825) == pytest.approx(0.0, abs=1e-12)
    assert slicer.stage.gain(0.825) == pytest.approx(8.0, rel=0.01)


def test_slicer_sweep_that_misses_the_threshold_or_is_garbled_fails(tmp_path):
    current = np.linspace(0, 20e-6, 21)
    write_sweep(tmp_path / "dc.txt", current, 0.9 - 3000.0 * current, -3000.0 * current)
    with pytest.raises(MeasureError):
        model_bench.slicer_at(tmp_path / "dc.txt", 25e-6, 1e9)
    with pytest.raises(waves.WaveError):
        model_bench.slicer_at(tmp_path / "missing.txt", 5e-6, 1e9)
    with pytest.raises(waves.WaveError):
        model_bench.slicer_at(CASES / "model_main_garbled.txt", 5e-6, 1e9)


def synthetic_chain(path, tia, slicer, rate=250):
    """A chain table whose TIA difference and slicer input are the given model's own."""
    setting = stimulus.RATES[rate]
    bits = stimulus.chain_bits()
    points = stimulus.chain_points(rate)
    time = np.arange(0, points[-1][0], 10e-12)
    edges = stimulus.sampling_instants(len(bits), rate)
    half = setting.unit / 2
    clock = np.where(((time - edges[0] + half) % setting.unit) < half, 0.0, 1.8)
    diff = model.pwl_response(tia, points, time) - tia.zt0 * slicer.anchor_current
    lim = model.slicer_response(tia, slicer.stage, points, slicer.anchor_current, slicer.anchor_input,
                                points[-1][0])(time)
    np.savetxt(path / "chain.txt", np.column_stack([time, clock, diff, lim]),
               header="time v(clk) diff lim", comments="")


def test_tia_model_with_zt_30_pct_low_fails_the_tia_output_rows(tmp_path, monkeypatch):
    true = model.TwoPole(zt0=5600.0, wn=2 * math.pi * 0.66e9, q=0.77)
    synthetic_chain(tmp_path, true, LINEAR)
    monkeypatch.setattr(model_bench, "run_deck", lambda *arguments: tmp_path)
    figures, _ = model_bench.chain_eyes(250, "chain", tmp_path, "/h", "/c", 1.8, true, LINEAR)
    for name in ("eye", "early_eye", "tia_eye", "tia_early_eye"):
        assert figures[f"{name}_error_pct"] < 1.0
    low = model.TwoPole(zt0=0.7 * true.zt0, wn=true.wn, q=true.q)
    figures, _ = model_bench.chain_eyes(250, "chain", tmp_path, "/h", "/c", 1.8, low, LINEAR)
    assert figures["tia_eye_error_pct"] > 15.0
    assert figures["tia_early_eye_error_pct"] > 15.0

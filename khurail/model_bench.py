"""The model bench: block simulations at the corner and sample that signoff sets, the fits, and the figures."""

import math
import os
import pathlib
import re
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from khurail import comparator_noise, model, overdrive, stimulus, threshold, waves
from khurail.measure import MeasureError, crossings, eye_opening

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = {
    "tia": "bench/model_tia.sp",
    "threshold": "bench/threshold.sp",
    "comparator_noise": "bench/comparator_noise.sp",
    "overdrive": "bench/overdrive.sp",
    "chain": "bench/chain.sp",
    "overdrive500": "bench/overdrive500.sp",
    "chain500": "bench/chain500.sp",
    "limamp": "bench/model_limamp.sp",
    "limamp_dc": "bench/model_limamp_dc.sp",
    "chain_small": "bench/chain_small.sp",
}
# Early instants, each where the transistor eye at tt is about half open at both rates: the TIA
# difference opens sooner than the slicer input, which follows it through the post-amplifier.
EARLY_INTO_BIT = 0.5e-9  # slicer input, lim_p - lim_n
TIA_EARLY_INTO_BIT = 0.6e-9  # TIA difference, tia_out - ref_out; at 0.5 ns it crossed zero at ss_cold
FIT_DROP_DB = 10.0
LIMAMP_FIT_DROP_DB = 6.0  # the post-amplifier's pole is fitted where it sets the response
LIMAMP_FILES = ["model_limamp_ac.txt", "model_limamp_noise.txt"]
LIMAMP_DC_FILES = ["model_limamp_dc10.txt", "model_limamp_dc2.txt"]
SMALL_CODE = 2  # the code of the 10 uA pp chains, whose threshold of about 5 uA sits at mid-eye
THRESHOLD_CURRENT = {code: code * model.LSB for code in (model.CENTRE_CODE, SMALL_CODE)}  # nominal DAC current
EYE_FILE = "model_eye.txt"
EYE_FILE_500 = "model_eye_500.txt"
NGSPICE_ERRORS = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|timestep too small", re.IGNORECASE)


class SimulationError(RuntimeError):
    """An ngspice run that failed or left no output."""


# DECKS

def deck_text(template, header, netlist, root=ROOT):
    """A bench deck with signoff's header and cells after its title line, and $ROOT filled in."""
    lines = template.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise SimulationError("a deck must start with its title line")
    body = "\n".join(lines[1:]).replace("$ROOT", str(root))
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def run_deck(name, folder, header, netlist, outputs):
    """Run one deck in its own folder and return that folder; every file in outputs must appear."""
    work = pathlib.Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (work / output).unlink(missing_ok=True)
    deck = work / "run.sp"
    deck.write_text(deck_text((ROOT / DECKS[name]).read_text(), header, netlist))
    log = work / "run.log"
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, stdout=stream,
                                stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if NGSPICE_ERRORS.search(line)]
    if result.returncode != 0 or errors:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}; {' | '.join(errors[:3])}")
    missing = [output for output in outputs if not (work / output).is_file()]
    if missing:
        raise SimulationError(f"{name}: no {', '.join(missing)}")
    return work


# TIA

def transimpedance(path, column):
    table = waves.read(path, scale="frequency")
    return table.time, table[f"{column}_re"] + 1j * table[f"{column}_im"]


def tia_fit(path, column):
    frequency, impedance = transimpedance(path, column)
    return model.fit_two_pole(*model.fit_band(frequency, impedance, FIT_DROP_DB))


def output_noise(path, stop):
    table = waves.read(path, scale="frequency")
    return model.integrated_rms(table.time, table["onoise_spectrum"], stop)


# POST-AMPLIFIER

@dataclass
class Slicer:
    """The post-amplifier at one DAC code: its curve and pole, and the TIA difference at the code's
    nominal threshold current, where the model's TIA output is placed on the curve."""

    stage: model.LimitingStage
    anchor_current: float  # A
    anchor_input: float  # V


def limamp_response(path):
    """A0 and wp (rad/s) of a one-pole fit to the post-amplifier's lim / tia ratio."""
    table = waves.read(path, scale="frequency")
    ratio = table["ratio_re"] + 1j * table["ratio_im"]
    return model.fit_one_pole(*model.fit_band(table.time, ratio, LIMAMP_FIT_DROP_DB))


def slicer_at(path, threshold_current, pole):
    """The post-amplifier's DC transfer from a sweep of the main TIA's photocurrent."""
    table = waves.read(path, scale="i-sweep")
    current = table.time
    if not current[0] <= threshold_current <= current[-1]:
        raise MeasureError(f"{path}: the sweep does not reach {threshold_current * 1e6:g} uA")
    order = np.argsort(table["tia"], kind="stable")
    stage = model.LimitingStage(table["tia"][order], table["lim"][order], pole)
    anchor = float(np.interp(threshold_current, current, table["tia"]))
    return Slicer(stage=stage, anchor_current=threshold_current, anchor_input=anchor)


# EYES

def early_lead(rate, early=EARLY_INTO_BIT):
    """How long before the chain bench's rising clock edge an early instant, early into the bit, falls."""
    setting = stimulus.RATES[rate]
    into_bit = setting.clock_delay + stimulus.CLOCK_EDGE / 2
    if not early < into_bit < setting.unit:
        raise MeasureError(f"the clock edge at {rate} Mb/s is not inside its bit after the early instant")
    return into_bit - early


def chain_instants(table, vdd, count):
    """Rising clock edges of the transistor chain, one for each bit."""
    edges = crossings(table.time, table["v(clk)"], vdd / 2)
    if edges.size < count:
        raise MeasureError(f"{edges.size} rising clock edges for {count} bits")
    return edges[:count]


def write_eye(path, table, start, slicer_response, tia_response):
    """Transistor and model traces over the counted bits, for the datasheet's eye plot: the slicer
    input (lim_p - lim_n) and the TIA difference (tia_out - ref_out)."""
    inside = table.time >= start
    time = table.time[inside]
    rows = np.column_stack([time, table["lim"][inside], slicer_response(time),
                            table["diff"][inside], tia_response(time)])
    np.savetxt(path, rows, fmt="%.7e", header="time sim model sim_tia model_tia", comments="")


def chain_eyes(rate, deck, folder, header, netlist, vdd, tia, slicer, lit=stimulus.LIT_CURRENT,
               eye_file=None, prefix="", with_chain=True):
    """Model eyes at a chain's clock edges and at each place's early instant, at the slicer input (through the
    post-amplifier) and at the TIA difference, and with the transistor chain run, its eyes at the same
    instants, the differences and, where eye_file is named, the plot file. Figure names carry the
    prefix, the place (tia_ for the TIA difference) and the rate (eye, early_eye, tia_eye,
    tia_early_eye at 250 Mb/s; eye_500 and so on at 500 Mb/s). The slicer may be None only where no
    chain runs. Returns the figures and the model's settled TIA eye in V."""
    if with_chain and slicer is None:
        raise MeasureError("the slicer input's eye needs the post-amplifier's transfer curve")
    suffix = "" if rate == 250 else f"_{rate}"
    bits = np.asarray(stimulus.chain_bits())
    counted = np.arange(stimulus.SETTLING_BITS, bits.size)
    points = stimulus.chain_points(rate, lit)

    def tia_response(times):
        return model.pwl_response(tia, points, times)

    if with_chain:
        table = waves.read(run_deck(deck, folder, header, netlist, ["chain.txt"]) / "chain.txt")
        edges = chain_instants(table, vdd, bits.size)
    else:
        edges = stimulus.sampling_instants(bits.size, rate)

    # Only the TIA's settled eye is needed where no transistor chain runs.
    places = {"tia_": (tia_response, "diff", TIA_EARLY_INTO_BIT)}
    if with_chain:
        slicer_response = model.slicer_response(tia, slicer.stage, points, slicer.anchor_current,
                                                slicer.anchor_input, max(points[-1][0], table.time[-1]))
        places[""] = (slicer_response, "lim", EARLY_INTO_BIT)
    results = {}
    settled = None
    for place, (response, column, early) in places.items():
        instants = {"eye": edges[counted], "early_eye": edges[counted] - early_lead(rate, early)}
        for instant, times in instants.items():
            name = f"{prefix}{place}{instant}{suffix}"
            predicted = eye_opening(response(times), bits[counted])
            results[f"{name}_model_mv"] = predicted * 1e3
            if place == "tia_" and instant == "eye":
                settled = predicted
            if with_chain:
                simulated = eye_opening(table.at(column, times), bits[counted])
                results[f"{name}_sim_mv"] = simulated * 1e3
                results[f"{name}_error_pct"] = model.eye_error_pct(predicted, simulated)
    if with_chain and eye_file:
        write_eye(folder / eye_file, table, edges[counted[0]], slicer_response, tia_response)
    return results, settled


def pole_figures(tia, name):
    """Both poles of a two-pole fit in MHz (s / 2 pi), the one with the smaller magnitude first."""
    poles = sorted(tia.poles(), key=lambda pole: (abs(pole), -np.imag(pole)))
    results = {}
    for index, pole in enumerate(poles, start=1):
        pole = complex(pole) / (2 * math.pi) * 1e-6
        results[f"pole{index}_{name}_mhz"] = abs(pole)
        results[f"pole{index}_{name}_re_mhz"] = pole.real
        results[f"pole{index}_{name}_im_mhz"] = pole.imag
    return results


# COMPARATOR

def overdrive_runs(name, folder, header, netlist, clock):
    outputs = [overdrive.TRIAL_FILE] + [overdrive.wave_file(millivolts, side)
                                        for millivolts in overdrive.OVERDRIVES_MV for side in overdrive.SIDES]
    work = run_deck(name, folder, header, netlist, outputs)
    return overdrive.read_decisions(work, clock)


# 500 MB/S

def figures_500(folder, header, netlist, vdd, main_tia, slicer, threshold_error, noise_current):
    """Eyes against the transistor chain, the comparator's delay fit and the sensitivity at 500 Mb/s."""
    # EYES
    results, settled_eye = chain_eyes(500, "chain500", folder, header, netlist, vdd, main_tia, slicer,
                                      eye_file=EYE_FILE_500)
    results.update(pole_figures(main_tia, "diff"))

    # DELAY, WINDOW AND LATCH AT 500 MHZ
    _, decisions = overdrive_runs("overdrive500", folder, header, netlist, overdrive.CLOCKS[500])
    t0, tau = model.fit_delay(*overdrive.worse_sides(decisions))
    window = model.DecisionWindow(t0=t0, tau=tau, window=overdrive.evaluation_window(decisions),
                                  latch_set=overdrive.latch_set_time(decisions),
                                  latest=overdrive.latest_decision(decisions))
    results["delay_500_t0_ns"] = t0 * 1e9
    results["delay_500_tau_ps"] = tau * 1e12
    results["window_500_ns"] = window.window * 1e9
    results["latch_set_ns"] = window.latch_set * 1e9
    results["latest_decision_500_ns"] = window.latest * 1e9
    results["least_overdrive_500_mv"] = window.least_overdrive() * 1e3

    # SENSITIVITY AFTER TRIM
    # The comparator's noise band is 1/(2 Tint), set by its integration and not by the clock
    # period, so the noise of the 250 Mb/s figures holds at 500 Mb/s.
    eye_fraction = settled_eye / (main_tia.zt0 * stimulus.LIT_CURRENT)
    results.update(sensitivity_500(eye_fraction, threshold_error, noise_current, main_tia.zt0, window, slicer))
    return results


def sensitivity_250(eye_fraction, threshold_error, noise_current):
    """Sensitivity after trim at 250 Mb/s with its trim code and residual. Where no level of the grid
    meets the target, as with a closed eye, they are left out, so that their rows read as not measured
    and fail, and the reason goes to the log; the eyes are still printed."""
    try:
        level = model.sensitivity(eye_fraction, threshold_error, noise_current)
    except model.NotReached as error:
        print(f"model: at 250 Mb/s {error}", file=sys.stderr)
        return {}
    code, residual = model.trim(threshold_error, level)
    return {"sensitivity_uapp": level * 1e6, "trim_code": code, "residual_ua": residual * 1e6}


def sensitivity_500(eye_fraction, threshold_error, noise_current, zt0, window, slicer):
    """Sensitivity in the decision window, with its trim and the largest overdrive that the grid reaches.

    The overdrive at the post-amplifier's input is carried through its curve to the comparator's.
    Where no level of the grid is decided in time, the sensitivity is left out, so that its row
    reads as not measured and fails, and the reason goes to the log."""

    def transfer(overdrive):
        return slicer.stage.overdrive(slicer.anchor_input, overdrive)

    largest = max(transfer(model.slicer_overdrive(level, eye_fraction, threshold_error, noise_current, zt0))
                  for level in model.SIGNAL_GRID)
    results = {"largest_overdrive_500_mv": largest * 1e3}
    try:
        level = model.sensitivity(eye_fraction, threshold_error, noise_current, zt0=zt0, window=window,
                                  transfer=transfer)
    except model.NotReached as error:
        print(f"model: at 500 Mb/s {error}: the largest slicer overdrive is {largest * 1e3:.4g} mV, "
              f"and a decision in time needs {window.least_overdrive() * 1e3:.4g} mV", file=sys.stderr)
        return results
    code, residual = model.trim(threshold_error, level)
    results["sensitivity_500_uapp"] = level * 1e6
    results["trim_code_500"] = code
    results["residual_500_ua"] = residual * 1e6
    return results


# MAIN

def figures(folder, header, netlist, vdd, nominal):
    results = {}

    # TIA
    tia = run_deck("tia", folder, header, netlist, ["model_main.txt", "model_dummy.txt",
                                                      "model_noise_main_high.txt", "model_noise_dummy_high.txt"])
    # The fits take the clock-high response, as the comparator evaluates while the bit's edge passes.
    # The eyes and the sensitivity take the fit of the difference tia_out - ref_out: the post-amplifier's
    # shared tails move the dummy's output with the signal, and a fit of tia_out alone put the early
    # eye at the TIA 63% high at tt.
    main_tia = tia_fit(tia / "model_main.txt", "diff_high")
    alone = tia_fit(tia / "model_main.txt", "main_high")
    dummy_tia = tia_fit(tia / "model_dummy.txt", "dummy_high")
    results["zt0_main_dbohm"] = 20 * math.log10(alone.zt0)
    results["fn_main_ghz"] = alone.wn / (2 * math.pi) * 1e-9
    results["q_main"] = alone.q
    results["zt0_diff_dbohm"] = 20 * math.log10(main_tia.zt0)
    results["fn_diff_ghz"] = main_tia.wn / (2 * math.pi) * 1e-9
    results["q_diff"] = main_tia.q
    results["zt0_dummy_dbohm"] = 20 * math.log10(dummy_tia.zt0)
    results["fn_dummy_ghz"] = dummy_tia.wn / (2 * math.pi) * 1e-9
    results["q_dummy"] = dummy_tia.q

    # COMPARATOR NOISE
    work = run_deck("comparator_noise", folder, header, netlist, [comparator_noise.TABLE_FILE])
    comparator = comparator_noise.check(comparator_noise.read_table(work / comparator_noise.TABLE_FILE))
    bandwidth = 1e6 * comparator["band_mhz"]
    noise_comparator = 1e-6 * comparator["vn_rms_uv"]
    results["tint_ns"] = comparator["tint_ns"]
    results["noise_comparator_uv"] = comparator["vn_rms_uv"]

    # POST-AMPLIFIER
    # Its response and noise on every die, for the sensitivity; its DC transfer curve only where the
    # transistor chains run and the model's eyes are compared, on the die with no mismatch.
    limamp = run_deck("limamp", folder, header, netlist, LIMAMP_FILES)
    limamp_gain, limamp_pole = limamp_response(limamp / "model_limamp_ac.txt")
    results["limamp_gain_db"] = 20 * math.log10(limamp_gain)
    results["limamp_pole_mhz"] = limamp_pole / (2 * math.pi) * 1e-6
    slicer = None
    if nominal:
        curves = run_deck("limamp_dc", folder, header, netlist, LIMAMP_DC_FILES)
        slicer = slicer_at(curves / "model_limamp_dc10.txt", THRESHOLD_CURRENT[model.CENTRE_CODE], limamp_pole)
        results["limamp_curve_gain_db"] = 20 * math.log10(slicer.stage.gain(slicer.anchor_input))

    # NOISE AT THE POST-AMPLIFIER'S INPUT
    # The comparator's noise counts divided by the post-amplifier's gain, and the post-amplifier's own
    # input noise adds; all in the comparator's noise band.
    noise_main = output_noise(tia / "model_noise_main_high.txt", bandwidth)
    noise_dummy = output_noise(tia / "model_noise_dummy_high.txt", bandwidth)
    table = waves.read(limamp / "model_limamp_noise.txt", scale="frequency")
    noise_limamp = model.integrated_rms(table.time, table["inoise_spectrum"], bandwidth)
    noise_total = model.input_referred_noise([noise_main, noise_dummy], noise_limamp, noise_comparator, limamp_gain)
    results["noise_main_na"] = noise_main / alone.zt0 * 1e9
    results["noise_dummy_na"] = noise_dummy / dummy_tia.zt0 * 1e9
    results["noise_limamp_uv"] = noise_limamp * 1e6
    results["noise_total_uv"] = noise_total * 1e6

    # THRESHOLD
    work = run_deck("threshold", folder, header, netlist, [threshold.TRIAL_FILE])
    threshold_error = threshold.threshold_error_ua(work / threshold.TRIAL_FILE, vdd) * 1e-6
    results["threshold_error_ua"] = threshold_error * 1e6

    # EYES
    # Only the die with no mismatch runs the transistor chain; the others take the bench's clock instants.
    eye_figures, settled_eye = chain_eyes(250, "chain", folder, header, netlist, vdd, main_tia, slicer,
                                          eye_file=EYE_FILE, with_chain=nominal)
    results.update(eye_figures)

    # SMALL SIGNAL AT CODE 2, WHERE THE POST-AMPLIFIER IS NEARLY LINEAR
    if nominal:
        small = slicer_at(curves / "model_limamp_dc2.txt", THRESHOLD_CURRENT[SMALL_CODE], limamp_pole)
        small_figures, _ = chain_eyes(250, "chain_small", folder, header, netlist, vdd, main_tia, small,
                                      lit=stimulus.SMALL_CURRENT, prefix="small_")
        results.update(small_figures)

    # SENSITIVITY AFTER TRIM
    eye_fraction = settled_eye / (main_tia.zt0 * stimulus.LIT_CURRENT)
    noise_current = noise_total / main_tia.zt0
    results.update(sensitivity_250(eye_fraction, threshold_error, noise_current))

    # DELAY AGAINST OVERDRIVE
    if nominal:
        offset, decisions = overdrive_runs("overdrive", folder, header, netlist, overdrive.CLOCKS[250])
        t0, tau = model.fit_delay(*overdrive.worse_sides(decisions))
        results["comparator_offset_mv"] = offset * 1e3
        results["delay_t0_ns"] = t0 * 1e9
        results["delay_tau_ps"] = tau * 1e12

    # 500 MB/S
    # The die with no mismatch only: thirty dies of the 500 Mb/s chain would cost too much.
    if nominal:
        results.update(figures_500(folder, header, netlist, vdd, main_tia, slicer, threshold_error, noise_current))
    return results


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 1
    nominal = not os.environ.get("SIGNOFF_SEED")

    try:
        results = figures(folder, header, netlist, vdd, nominal)
    except (SimulationError, MeasureError, waves.WaveError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

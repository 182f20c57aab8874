"""The model bench: block simulations at the corner and sample that signoff sets, the fits, and the figures."""

import math
import os
import pathlib
import re
import subprocess
import sys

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
}
EARLY_LEAD = 1.9e-9  # early instant, 0.4 ns into the bit: the transistor eye at tt is 57% open there
FIT_DROP_DB = 10.0
EYE_FILE = "model_eye.txt"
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


# EYES

def eyes(response, instants, bits):
    """Eye opening of a sampled response at each named set of instants."""
    return {name: eye_opening(response(times), bits) for name, times in instants.items()}


def chain_instants(table, vdd, count):
    """Rising clock edges of the transistor chain, one for each bit."""
    edges = crossings(table.time, table["v(clk)"], vdd / 2)
    if edges.size < count:
        raise MeasureError(f"{edges.size} rising clock edges for {count} bits")
    return edges[:count]


def write_eye(path, table, start, response):
    """Transistor and model slicer inputs over the counted bits, for the datasheet's eye plot."""
    inside = table.time >= start
    time = table.time[inside]
    rows = np.column_stack([time, table["diff"][inside], response(time)])
    np.savetxt(path, rows, fmt="%.7e", header="time sim model", comments="")


# MAIN

def figures(folder, header, netlist, vdd, nominal):
    results = {}
    bits = np.asarray(stimulus.chain_bits())
    counted = np.arange(stimulus.SETTLING_BITS, bits.size)
    points = stimulus.pwl_points(list(bits))

    # TIA
    tia = run_deck("tia", folder, header, netlist, ["model_main.txt", "model_dummy.txt",
                                                      "model_noise_main_high.txt", "model_noise_dummy_high.txt"])
    # The bit's edge passes while the comparator evaluates (the clock falls 0.3 ns into the bit), so
    # the fit takes the clock-high response. The clock-low fit put the early eye 20% high at ss_cold.
    main_tia = tia_fit(tia / "model_main.txt", "main_high")
    dummy_tia = tia_fit(tia / "model_dummy.txt", "dummy_high")
    results["zt0_main_dbohm"] = 20 * math.log10(main_tia.zt0)
    results["fn_main_ghz"] = main_tia.wn / (2 * math.pi) * 1e-9
    results["q_main"] = main_tia.q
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

    # NOISE AT THE SLICER
    noise_main = output_noise(tia / "model_noise_main_high.txt", bandwidth)
    noise_dummy = output_noise(tia / "model_noise_dummy_high.txt", bandwidth)
    noise_total = math.sqrt(noise_main**2 + noise_dummy**2 + noise_comparator**2)
    results["noise_main_na"] = noise_main / main_tia.zt0 * 1e9
    results["noise_dummy_na"] = noise_dummy / dummy_tia.zt0 * 1e9
    results["noise_total_uv"] = noise_total * 1e6

    # THRESHOLD
    work = run_deck("threshold", folder, header, netlist, [threshold.TRIAL_FILE])
    threshold_error = threshold.threshold_error_ua(work / threshold.TRIAL_FILE, vdd) * 1e-6
    results["threshold_error_ua"] = threshold_error * 1e6

    # EYES
    def model_response(times):
        return model.pwl_response(main_tia, points, times)

    if nominal:
        work = run_deck("chain", folder, header, netlist, ["chain.txt"])
        table = waves.read(work / "chain.txt")
        edges = chain_instants(table, vdd, bits.size)
    else:
        edges = stimulus.sampling_instants(bits.size)
    instants = {"eye": edges[counted], "early_eye": edges[counted] - EARLY_LEAD}
    predicted = eyes(model_response, instants, bits[counted])
    for name, value in predicted.items():
        results[f"{name}_model_mv"] = value * 1e3
    if nominal:
        simulated = eyes(lambda times: table.at("diff", times), instants, bits[counted])
        for name, value in simulated.items():
            results[f"{name}_sim_mv"] = value * 1e3
            results[f"{name}_error_pct"] = model.eye_error_pct(predicted[name], value)
        write_eye(folder / EYE_FILE, table, edges[counted[0]], model_response)

    # SENSITIVITY AFTER TRIM
    eye_fraction = predicted["eye"] / (main_tia.zt0 * stimulus.LIT_CURRENT)
    noise_current = noise_total / main_tia.zt0
    level = model.sensitivity(eye_fraction, threshold_error, noise_current)
    code, residual = model.trim(threshold_error, level)
    results["sensitivity_uapp"] = level * 1e6
    results["trim_code"] = code
    results["residual_ua"] = residual * 1e6

    # DELAY AGAINST OVERDRIVE
    if nominal:
        outputs = [overdrive.TRIAL_FILE] + [overdrive.wave_file(millivolts, side)
                                            for millivolts in overdrive.OVERDRIVES_MV for side in overdrive.SIDES]
        work = run_deck("overdrive", folder, header, netlist, outputs)
        offset, decisions = overdrive.read_decisions(work)
        t0, tau = model.fit_delay(*overdrive.worse_sides(decisions))
        results["comparator_offset_mv"] = offset * 1e3
        results["delay_t0_ns"] = t0 * 1e9
        results["delay_tau_ps"] = tau * 1e12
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

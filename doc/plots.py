"""Datasheet plots from the run folders of the last `signoff run signoff/khurail.toml`."""

import argparse
import math
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from khurail import measure, model, model_bench, overdrive, stimulus, waves  # noqa: E402

RUN = ROOT / "build/signoff/khurail/spec"
OUTPUT = ROOT / "doc"
CORNERS = ("tt", "ss_cold", "ff_hot")
OFFSET_CORNERS = ("tt", "ss_cold")
SAMPLES = 30
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
DPI = 100
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FIT_TOLERANCE = 1e-4  # relative, against the six digits that the run prints


class PlotError(RuntimeError):
    """A run folder with a missing file, a line that does not read, or figures that disagree."""


# RUN FOLDERS

def read_figures(path):
    """Every "name = value" line of a log; any other line that is not blank stops the plots."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise PlotError(f"{path}:{number}: not a 'name = value' line: {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise PlotError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: {match.group(1)} is not finite")
        figures[match.group(1)] = value
    return figures


def read_figure(path, name):
    figures = read_figures(path)
    if name not in figures:
        raise PlotError(f"{path}: no {name}")
    return figures[name]


def sample_figures(folder, corner, log, name):
    """One figure from each mismatch sample of a corner; the run must hold exactly SAMPLES of them."""
    found = sorted(path.name for path in folder.glob(f"{corner}_sample_*"))
    expected = sorted(f"{corner}_sample_{number}" for number in range(1, SAMPLES + 1))
    if found != expected:
        raise PlotError(f"{folder}: {len(found)} sample folders for {corner}, not {corner}_sample_1 to _{SAMPLES}")
    return np.array([read_figure(folder / sample / log, name) for sample in expected])


# TIA

def tia_plot(run, output):
    fig, axis = plt.subplots(figsize=(6, 4), dpi=DPI)
    for corner in CORNERS:
        path = run / "model" / corner / "tia" / "model_main.txt"
        frequency, impedance = model_bench.transimpedance(path, "main_high")
        fit = model_bench.tia_fit(path, "main_high")
        colour = COLOURS[corner]
        axis.semilogx(frequency, 20 * np.log10(np.abs(impedance)), color=colour, lw=1.5, label=corner)
        axis.semilogx(frequency, 20 * np.log10(np.abs(fit.response(frequency))), color=colour, lw=1.2, ls="--",
                      label=f"{corner} model: {fit.wn / (2 * math.pi) * 1e-9:.2f} GHz, Q {fit.q:.2f}")
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_ylim(30, 80)
    axis.grid(True, which="both", lw=0.3, alpha=0.5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Zt| (dBohm)")
    axis.set_title("Main TIA, clock high, tt / ss_cold / ff_hot\n"
                   "extracted TIA, extracted post-amplifier as load (solid); two-pole fit (dashed)", fontsize=10)
    axis.legend(fontsize=8, loc="lower left")
    fig.tight_layout()
    fig.savefig(output)
    plt.close(fig)


# EYE

def counted_edges(path):
    """Rising clock edges of the chain at vdd/2, one for each counted bit."""
    table = waves.read(path)
    clock = table["v(clk)"]
    edges = measure.crossings(table.time, clock, clock.max() / 2)
    total = stimulus.SETTLING_BITS + stimulus.COUNTED_BITS
    if edges.size < total:
        raise PlotError(f"{path}: {edges.size} rising clock edges for {total} bits")
    return edges[stimulus.SETTLING_BITS : total]


def fold(time, values, edges, offsets):
    """One row for each edge, the trace at edge + offsets; blank where the file holds no sample."""
    instants = edges[:, None] + offsets[None, :]
    folded = np.interp(instants, time, values)
    folded[(instants < time[0]) | (instants > time[-1])] = np.nan
    return folded


def eye_plot(run, output):
    rates = {250: ("chain", model_bench.EYE_FILE, ""), 500: ("chain500", model_bench.EYE_FILE_500, "_500")}
    colours = {"sim": "tab:blue", "model": "tab:orange"}
    fig, axes = plt.subplots(len(rates), len(CORNERS), figsize=(12, 7.5), dpi=DPI, sharey=True)
    for row, (rate, (chain, eye_file, suffix)) in enumerate(rates.items()):
        unit = stimulus.RATES[rate].unit
        offsets = np.linspace(-unit / 2, unit / 2, 161)
        lead = model_bench.early_lead(rate)
        for axis, corner in zip(axes[row], CORNERS):
            folder = run / "model" / corner
            edges = counted_edges(folder / chain / "chain.txt")
            eye = waves.read(folder / eye_file)
            traces = {"sim": eye["sim"], "model": eye["model"]}

            for name, values in traces.items():
                folded = fold(eye.time, values, edges, offsets)
                axis.plot(offsets * 1e9, folded.T * 1e3, color=colours[name], lw=0.5, alpha=0.25)
            axis.axvline(0, color="k", lw=1.0)
            axis.axvline(-lead * 1e9, color="k", lw=1.0, ls=":")
            axis.axhline(0, color="grey", lw=0.5)
            log = folder / "command.log"
            summary = [f"{label} {read_figure(log, name + suffix + '_sim_mv'):.0f} / "
                       f"{read_figure(log, name + suffix + '_model_mv'):.0f} mV"
                       for label, name in (("eye", "eye"), ("early", "early_eye"))]
            axis.set_title(f"{corner}, {rate} Mb/s: " + ", ".join(summary), fontsize=9)
            axis.set_xlim(offsets[0] * 1e9, offsets[-1] * 1e9)
            axis.grid(True, lw=0.3, alpha=0.5)
        axes[row][0].set_ylabel("lim_p - lim_n (mV)")
    for axis in axes[-1]:
        axis.set_xlabel("time from rising clock edge (ns)")
    handles = [
        Line2D([], [], color=colours["sim"], lw=1.5, label="transistors, extracted TIAs, post-amplifier and comparator"),
        Line2D([], [], color=colours["model"], lw=1.5, label="model: two-pole TIA, post-amplifier curve and pole"),
        Line2D([], [], color="k", lw=1.0, label="sampling instant"),
        Line2D([], [], color="k", lw=1.0, ls=":", label=f"early instant, {model_bench.EARLY_INTO_BIT * 1e9:.1f} ns into the bit"),
    ]
    fig.legend(handles=handles, loc="lower center", ncol=4, fontsize=8, frameon=False)
    fig.suptitle(f"Slicer input eye, PRBS7 50 uA pp, {stimulus.COUNTED_BITS} bits, tt / ss_cold / ff_hot at 250 and 500 Mb/s: "
                 "transistor chain against the model (openings: transistors / model)", fontsize=10)
    fig.tight_layout(rect=(0, 0.04, 1, 1), w_pad=2.5)
    fig.savefig(output)
    plt.close(fig)


# POST-AMPLIFIER

def limamp_plot(run, output):
    """The post-amplifier's DC transfer at code 10, as the model carries it, and its response with
    the one-pole fit."""
    fig, (curve_axis, response_axis) = plt.subplots(1, 2, figsize=(11, 4), dpi=DPI)
    for corner in CORNERS:
        folder = run / "model" / corner / "limamp"
        colour = COLOURS[corner]
        slicer = model_bench.slicer_at(run / "model" / corner / "limamp_dc" / "model_limamp_dc10.txt",
                                       model_bench.THRESHOLD_CURRENT[model.CENTRE_CODE], 1.0)
        stage = slicer.stage
        offset = stage.inputs - slicer.anchor_input
        centre = float(stage.curve(slicer.anchor_input))
        curve_axis.plot(offset * 1e3, (stage.outputs - centre) * 1e3, color=colour, lw=1.5,
                        label=f"{corner}: {20 * math.log10(stage.gain(slicer.anchor_input)):.1f} dB at the threshold")

        table = waves.read(folder / "model_limamp_ac.txt", scale="frequency")
        ratio = table["ratio_re"] + 1j * table["ratio_im"]
        gain, pole = model_bench.limamp_response(folder / "model_limamp_ac.txt")
        fitted = gain / (1 + 1j * 2 * math.pi * table.time / pole)
        response_axis.semilogx(table.time, 20 * np.log10(np.abs(ratio)), color=colour, lw=1.5, label=corner)
        response_axis.semilogx(table.time, 20 * np.log10(np.abs(fitted)), color=colour, lw=1.2, ls="--",
                               label=f"{corner} model: {pole / (2 * math.pi) * 1e-6:.0f} MHz")
    curve_axis.set_xlim(-150, 150)
    curve_axis.axhline(0, color="grey", lw=0.5)
    curve_axis.axvline(0, color="grey", lw=0.5)
    curve_axis.grid(True, lw=0.3, alpha=0.5)
    curve_axis.set_xlabel("tia_out - ref_out from its value at 25 uA (mV)")
    curve_axis.set_ylabel("lim_p - lim_n from its value at 25 uA (mV)")
    curve_axis.set_title("DC transfer at code 10, main TIA swept 0 to 50 uA", fontsize=10)
    curve_axis.legend(fontsize=8, loc="lower right")
    response_axis.set_xlim(table.time[0], table.time[-1])
    response_axis.grid(True, which="both", lw=0.3, alpha=0.5)
    response_axis.set_xlabel("frequency (Hz)")
    response_axis.set_ylabel("|lim / tia| (dB)")
    response_axis.set_title("Small-signal response at 25 uA (solid); one-pole fit (dashed)", fontsize=10)
    response_axis.legend(fontsize=8, loc="lower left")
    fig.suptitle("Limiting post-amplifier on the slice's own TIAs, extracted, with the extracted comparator as load, "
                 "tt / ss_cold / ff_hot", fontsize=10)
    fig.tight_layout()
    fig.savefig(output)
    plt.close(fig)


# DELAY

def delay_plot(run, output):
    fig, axis = plt.subplots(figsize=(6, 4), dpi=DPI)
    handles = []
    clocks = {250: ("overdrive", "delay", "o", "-"), 500: ("overdrive500", "delay_500", "s", "--")}
    for corner in CORNERS:
        folder = run / "model" / corner
        for clock, (bench, prefix, marker, style) in clocks.items():
            _, decisions = overdrive.read_decisions(folder / bench, overdrive.CLOCKS[clock])
            overdrives, delays = overdrive.worse_sides(decisions)
            t0, tau = model.fit_delay(overdrives, delays)

            # The fit must be the one the run printed, or the folder is not that run's.
            for name, value in ((f"{prefix}_t0_ns", t0 * 1e9), (f"{prefix}_tau_ps", tau * 1e12)):
                printed = read_figure(folder / "command.log", name)
                if abs(printed - value) > FIT_TOLERANCE * abs(value):
                    raise PlotError(f"{folder}: {name} is {value:.6g} from the overdrive runs, {printed:.6g} in its log")

            colour = COLOURS[corner]
            line = np.geomspace(overdrives[0], overdrives[-1], 100)
            axis.semilogx(overdrives * 1e3, delays * 1e9, marker, color=colour, ms=5, mfc="none" if clock == 500 else colour)
            axis.semilogx(line * 1e3, (t0 + tau * np.log(model.DELAY_REFERENCE / line)) * 1e9, color=colour, lw=1.2, ls=style)
            handles.append(Line2D([], [], color=colour, marker=marker, ms=5, lw=1.2, ls=style,
                                  mfc="none" if clock == 500 else colour,
                                  label=f"{corner}, {clock} MHz: t0 {t0 * 1e9:.3f} ns, tau {tau * 1e12:.1f} ps"))
    axis.set_xticks([3, 5, 10, 20, 50, 100], labels=["3", "5", "10", "20", "50", "100"])
    axis.grid(True, which="both", lw=0.3, alpha=0.5)
    axis.set_xlabel("overdrive beyond the offset (mV)")
    axis.set_ylabel("clock to output delay (ns)")
    axis.set_title("Comparator delay, worse sign, tt / ss_cold / ff_hot, 250 and 500 MHz clock\n"
                   "extracted comparator, fingers merged (points); t0 + tau ln(10 mV / Vod) (lines)", fontsize=10)
    axis.legend(handles=handles, fontsize=8, loc="upper right")
    fig.tight_layout()
    fig.savefig(output)
    plt.close(fig)


# OFFSET AND THRESHOLD

def histogram(axis, sets, unit, bins):
    edges = np.histogram_bin_edges(np.concatenate(list(sets.values())), bins=bins)
    for corner, values in sets.items():
        axis.hist(values, bins=edges, histtype="stepfilled", color=COLOURS[corner], alpha=0.25)
        axis.hist(values, bins=edges, histtype="step", color=COLOURS[corner], lw=1.5,
                  label=f"{corner}: σ {np.std(values, ddof=1):.2f} {unit}, mean {np.mean(values):.2f} {unit}")
    axis.set_ylim(0, axis.get_ylim()[1] * 1.4)
    axis.set_ylabel("samples")
    axis.legend(fontsize=8, loc="upper left")
    axis.grid(True, lw=0.3, alpha=0.5)


def spread_plot(run, output):
    offsets = {corner: sample_figures(run / "offset", corner, "post.log", "offset_mv") for corner in OFFSET_CORNERS}
    errors = {corner: sample_figures(run / "model", corner, "command.log", "threshold_error_ua") for corner in CORNERS}
    fig, (left, right) = plt.subplots(1, 2, figsize=(10, 4), dpi=DPI)
    histogram(left, offsets, "mV", 12)
    left.set_xlabel("comparator input offset (mV)")
    left.set_title(f"Comparator offset, {SAMPLES} mismatch samples, tt / ss_cold\n"
                   "extracted comparator, fingers merged, common mode vdd/2", fontsize=10)
    histogram(right, errors, "uA", 12)
    right.set_xlabel("threshold error at DAC code 10 (uA)")
    right.set_title(f"Slice threshold error, {SAMPLES} mismatch samples, tt / ss_cold / ff_hot\n"
                    "transistors, photocurrent where data flips less 25 uA", fontsize=10)
    fig.tight_layout()
    fig.savefig(output)
    plt.close(fig)


# MAIN

# WAKE-UP

WAKE_SPAN = (-20e-9, 300e-9)  # around each pdn rise


def wake_plot(run, output):
    """nbias, ncas and the TIA difference after each pdn rise of the wake bench, from 0 V and after
    10 us of power-down, with the wake times that its post step printed."""
    fig, axes = plt.subplots(2, 2, figsize=(11, 6), dpi=DPI, sharex=True)
    for corner in CORNERS:
        folder = run / "wake" / corner
        table = waves.read(folder / "wake.txt")
        rises = measure.crossings(table.time, table["v(pdn)"], float(np.max(table["v(pdn)"])) / 2)
        if rises.size != 2:
            raise PlotError(f"{folder / 'wake.txt'}: pdn rises {rises.size} times, not twice")
        colour = COLOURS[corner]
        for column, (rise, figure) in enumerate(zip(rises, ("wake_ns", "wake_held_ns"))):
            wake = read_figure(folder / "post.log", figure)
            keep = (table.time >= rise + WAKE_SPAN[0]) & (table.time <= rise + WAKE_SPAN[1])
            time = (table.time[keep] - rise) * 1e9
            levels, difference = axes[0][column], axes[1][column]
            levels.plot(time, table["v(x1.xfront.nbias)"][keep], color=colour, lw=1.3,
                        label=f"{corner} nbias")
            levels.plot(time, table["v(x1.xfront.ncas)"][keep], color=colour, lw=1.3, ls="--",
                        label=f"{corner} ncas")
            difference.plot(time, table["diff"][keep] * 1e3, color=colour, lw=0.8,
                            label=f"{corner}: first of 16 good bits at {wake:.1f} ns")
            for axis in (levels, difference):
                axis.axvline(wake, color=colour, lw=0.8, ls=":")
    for column, title in enumerate(("from nbias and ncas at 0 V", "after 10 us of power-down")):
        axes[0][column].set_title(f"Wake-up {title}", fontsize=10)
        axes[0][column].set_ylabel("level (V)")
        axes[1][column].set_ylabel("tia_out - ref_out (mV)")
        axes[1][column].set_xlabel("time from pdn rising (ns)")
        for row in (0, 1):
            axes[row][column].grid(True, lw=0.3, alpha=0.5)
            axes[row][column].legend(fontsize=7, loc="lower right" if row == 0 else "upper right", ncol=1)
    axes[1][0].set_xlim(WAKE_SPAN[0] * 1e9, WAKE_SPAN[1] * 1e9)
    fig.suptitle("Slice on transistors (extracted TIAs, post-amplifier and comparator), PRBS7 at 50 uA pp and 250 Mb/s, "
                 "code 10, tt / ss_cold / ff_hot; dotted: the wake time", fontsize=10)
    fig.tight_layout()
    fig.savefig(output)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=pathlib.Path, default=RUN, help="the run's spec folder")
    parser.add_argument("--out", type=pathlib.Path, default=OUTPUT)
    args = parser.parse_args()
    report = args.run.parent / "report.json"
    if not report.is_file():
        print(f"plots: no {report}; the signoff run has not finished", file=sys.stderr)
        return 1

    plots = {
        "tia_zt.png": tia_plot,
        "eye_model.png": eye_plot,
        "limamp_curve.png": limamp_plot,
        "delay_overdrive.png": delay_plot,
        "offset_threshold.png": spread_plot,
        "wake.png": wake_plot,
    }
    args.out.mkdir(parents=True, exist_ok=True)
    for name, plot in plots.items():
        try:
            plot(args.run, args.out / name)
        except (PlotError, waves.WaveError, measure.MeasureError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            return 1
        print(f"plots: {args.out / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

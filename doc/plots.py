"""Datasheet plots: the chain eye at tt and the TIA transimpedance at the three corners."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "sizing"))

import kit  # noqa: E402
from khurail import measure, stimulus, waves  # noqa: E402

CHAIN_RUN = ROOT / "build/signoff/khurail.sim.chain/spec/chain/tt/chain.txt"

TIA_DECK = """TIA transimpedance for the datasheet
{header}
{cells}
vdd vdd 0 {{vdd}}
ipd in 0 dc 25u ac 1
cpd in 0 200f
xmain in in out vdd 0 tia
cw out 0 10f
xcomp out ref 0 s_n r_n vdd 0 comparator
xlatch s_n r_n data data_n vdd 0 sr_latch
vref ref 0 dc {{vdd/2}}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1meg 20g
let zt = db(v(out))
wrdata {output} zt
.endc
.end
"""


def eye_plot(path, output):
    table = waves.read(path)
    vdd = float(table["v(clk)"].max())
    edges = measure.crossings(table.time, table["v(clk)"], vdd / 2)
    bits = stimulus.chain_bits()
    unit = stimulus.UNIT_INTERVAL
    fig, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    offsets = np.linspace(-unit, unit, 201)
    for edge in edges[stimulus.SETTLING_BITS : len(bits)]:
        axis.plot(offsets * 1e9, table.at("diff", edge + offsets) * 1e3, color="tab:blue", lw=0.4, alpha=0.4)
    axis.axvline(0, color="k", lw=0.6)
    axis.set_xlabel("time from rising clock edge (ns)")
    axis.set_ylabel("tia_out - ref_out (mV)")
    axis.set_title("Slicer input eye, PRBS7 50 uA pp, tt, extracted comparator")
    fig.tight_layout()
    fig.savefig(output)


def zt_plot(output):
    fig, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for name in ("tt", "ss_cold", "ff_hot"):
        target = ROOT / "build" / f"zt_{name}.txt"
        target.parent.mkdir(exist_ok=True)
        deck = TIA_DECK.format(
            header=kit.header(name), cells=kit.cells("tia", "comparator", "sr_latch"), output=target
        )
        kit.run(deck)
        table = waves.read(target, scale="frequency")
        axis.semilogx(table.time, table["zt"], label=name)
    axis.axhline(66, color="k", lw=0.6, ls="--")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("Zt (dBohm)")
    axis.set_ylim(40, 80)
    axis.legend()
    axis.set_title("Main TIA with 200 fF photodiode, schematic")
    fig.tight_layout()
    fig.savefig(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--chain", type=pathlib.Path, default=CHAIN_RUN)
    args = parser.parse_args()
    eye_plot(args.chain, ROOT / "doc" / "eye_tt.png")
    zt_plot(ROOT / "doc" / "tia_zt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())

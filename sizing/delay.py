#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import pathlib
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402

sys.path.insert(0, str(kit.ROOT))
from khurail import comparator, waves  # noqa: E402

TABLES = kit.ROOT / "build" / "tables"
CORNERS = ["tt", "ss_cold", "ff_hot"]
INPUTS_MV = [1, 3, 10, 30]
COMMON_MODES = ["0.2", "0.45", "0.65", "vdd/2", "vdd-0.45", "vdd-0.2"]
INVERTERS = {"clock_first": (2, 4), "clock_second": (4, 8), "comparator_output": (1, 2), "latch_output": (1.5, 3)}
LOADS_FF = [5, 10, 20, 40]
PULSES_PS = [40, 60, 80, 120, 200]
WAVE_FILE = "wave.txt"


def geometry(width):
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def simulate(body, corner, stop, cells, vectors):
    """Run one deck and return its wrdata table."""
    with tempfile.TemporaryDirectory(prefix="delay_") as work:
        wrfile = pathlib.Path(work) / WAVE_FILE
        deck = "\n".join([
            f"* delay table at {corner}",
            kit.header(corner) + kit.cells(*cells),
            "vdd vdd 0 {vdd}",
            body,
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=7",
            "save " + " ".join(vectors),
            f"tran 5p {stop} 0 10p",
            f"wrdata {wrfile} " + " ".join(vectors),
            ".endc",
            ".end",
        ])
        kit.run(deck)
        return waves.read(wrfile)


# COMPARATOR
def comparator_run(corner, common_mode, input_mv):
    """Three cycles, + then - then +, through the bench's source impedances; worst delay of the last two."""
    body = f"""vcm cm 0 {{{common_mode}}}
vdiff_p inp_src cm pulse(-{input_mv / 2}m {input_mv / 2}m 0.95n 100p 100p 3.9n 8n)
vdiff_n cm inn_src pulse(-{input_mv / 2}m {input_mv / 2}m 0.95n 100p 100p 3.9n 8n)
rsrc_p inp_src inp 300
rsrc_n inn_src inn 300
vclk clk_src 0 pulse(0 {{vdd}} 2n 100p 100p 1.9n 4n)
rclk clk_src clk 200
xdut inp inn clk s_n r_n vdd 0 comparator
cw_s_n s_n 0 3f
cw_r_n r_n 0 3f
xlatch s_n r_n data data_n vdd 0 sr_latch
cdata data 0 10f
cdata_n data_n 0 10f"""
    vectors = ["v(clk)", "v(inp_src)", "v(inn_src)", "v(s_n)", "v(r_n)", "v(data)", "v(vdd)"]
    wave = simulate(body, corner, "14.2n", ("comparator", "sr_latch"), vectors)
    cycles, vdd, period = comparator.read_cycles(wave, skip=1)
    wrong = sum(cycle.wrong for cycle in cycles)
    return comparator.worst_delay((c.counted_delay(period) for c in cycles), period) * 1e9, wrong


# INVERTER
def inverter_run(corner, widths, load_ff):
    """An inverter of the given size, driven by its own twin, into a load; rise and fall delays."""
    wn, wp = widths
    body = f"""vin in_src 0 pulse(0 {{vdd}} 1n 100p 100p 1.4n 3n)
rin in_src in 200
xdn mid in 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 {geometry(wn)}
xdp mid in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 {geometry(wp)}
xn out mid 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 {geometry(wn)}
xp out mid vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 {geometry(wp)}
cload out 0 {load_ff}f"""
    wave = simulate(body, corner, "4.2n", (), ["v(mid)", "v(out)", "v(vdd)"])
    vdd = comparator.supply_of(wave)
    mid_fall = comparator.crossings(wave.time, wave["v(mid)"], vdd / 2, rising=False)
    mid_rise = comparator.crossings(wave.time, wave["v(mid)"], vdd / 2, rising=True)
    out_rise = comparator.crossings(wave.time, wave["v(out)"], vdd / 2, rising=True)
    out_fall = comparator.crossings(wave.time, wave["v(out)"], vdd / 2, rising=False)
    if not (mid_fall.size and mid_rise.size and out_rise.size and out_fall.size):
        raise RuntimeError(f"inverter {widths} at {corner}: an edge is missing")
    return (out_rise[0] - mid_fall[0]) * 1e12, (out_fall[0] - mid_rise[0]) * 1e12


# SR LATCH
def latch_run(corner, pulse_ps):
    """A cleared latch, then an s_n pulse of the given width from a 2 kohm source; delay to data or None."""
    width = pulse_ps * 1e-12
    body = f"""vr r_src 0 pwl(0 0 0.3n 0 0.35n {{vdd}})
vs s_src 0 pwl(0 {{vdd}} 1n {{vdd}} 1.05n 0 {1.05e-9 + width:.4g} 0 {1.1e-9 + width:.4g} {{vdd}})
rr r_src r_n 2k
rs s_src s_n 2k
cw_s_n s_n 0 3f
cw_r_n r_n 0 3f
xlatch s_n r_n data data_n vdd 0 sr_latch
cdata data 0 10f
cdata_n data_n 0 10f"""
    wave = simulate(body, corner, "3n", ("sr_latch",), ["v(s_n)", "v(data)", "v(vdd)"])
    vdd = comparator.supply_of(wave)
    falls = comparator.crossings(wave.time, wave["v(s_n)"], vdd / 2, rising=False)
    if not falls.size:
        return None
    held = wave.at("v(data)", [wave.time[-1]])[0] > comparator.LOGIC_HIGH * vdd
    rises = comparator.crossings(wave.time, wave["v(data)"], vdd / 2, rising=True)
    rises = rises[rises > falls[0]]
    return (rises[0] - falls[0]) * 1e12 if held and rises.size else None


# TABLES
def write(name, header, rows):
    TABLES.mkdir(parents=True, exist_ok=True)
    path = TABLES / f"{name}.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    return path


def run_all(jobs, pool_size):
    with concurrent.futures.ThreadPoolExecutor(max_workers=pool_size) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        return [future.result() for future in futures]


def comparator_table(corners, pool_size, column, points, title):
    """Worse-sign comparator delay at each (common mode, input) point; a wrong decision is marked !."""
    jobs = [(comparator_run, (c, cm, mv)) for c in corners for cm, mv in points]
    results = run_all(jobs, pool_size)
    swept = 1 if column == "input_mv" else 0
    rows = [[c, point[swept], f"{d:.4f}", wrong] for (_, (c, *point)), (d, wrong) in zip(jobs, results)]
    path = write(f"delay_comparator_{'input' if swept else 'cm'}", ["corner", column, "delay_ns", "wrong"], rows)
    print(f"{title} ({path.relative_to(kit.ROOT)})")
    print("  corner    " + "".join(f"{point[swept]:>11}" for point in points))
    for c in corners:
        picked = [r for r in rows if r[0] == c]
        print(f"  {c:9} " + "".join(f"{float(r[2]):11.3f}" + ("!" if r[3] else "") for r in picked))


def main():
    parser = argparse.ArgumentParser(description="Delay tables of the comparator, its inverters and the SR latch")
    parser.add_argument("--corner", choices=sorted(kit.CORNERS) + sorted(kit.CROSSINGS), action="append")
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2])
    args = parser.parse_args()
    corners = args.corner or CORNERS

    # against input, at vdd/2
    comparator_table(corners, args.jobs, "input_mv", [("vdd/2", mv) for mv in INPUTS_MV],
                     "comparator at CM vdd/2, worse sign, ns")

    # against common mode, at 10 mV
    comparator_table(corners, args.jobs, "common_mode", [(cm, 10) for cm in COMMON_MODES],
                     "comparator at 10 mV, worse sign, ns")

    # inverters
    jobs = [(inverter_run, (c, widths, load)) for c in corners for widths in INVERTERS.values() for load in LOADS_FF]
    results = run_all(jobs, args.jobs)
    names = {widths: name for name, widths in INVERTERS.items()}
    rows = [[c, names[w], w[0], w[1], load, f"{rise:.1f}", f"{fall:.1f}"]
            for (_, (c, w, load)), (rise, fall) in zip(jobs, results)]
    path = write("delay_inverter", ["corner", "inverter", "wn_um", "wp_um", "load_ff", "rise_ps", "fall_ps"], rows)
    print(f"inverters, worse of rise and fall, ps ({path.relative_to(kit.ROOT)})")
    print("  corner    inverter            " + "".join(f"{load:>7} fF" for load in LOADS_FF))
    for c in corners:
        for name in INVERTERS:
            picked = [r for r in rows if r[0] == c and r[1] == name]
            worst = [max(float(r[5]), float(r[6])) for r in picked]
            print(f"  {c:9} {name:19} " + "".join(f"{value:10.1f}" for value in worst))

    # SR latch
    jobs = [(latch_run, (c, width)) for c in corners for width in PULSES_PS]
    results = run_all(jobs, args.jobs)
    rows = [[c, width, "" if d is None else f"{d:.1f}"] for (_, (c, width)), d in zip(jobs, results)]
    path = write("delay_sr_latch", ["corner", "s_n_pulse_ps", "s_n_to_data_ps"], rows)
    print(f"SR latch, s_n pulse to data rising, ps, '-' where it does not set ({path.relative_to(kit.ROOT)})")
    print("  corner    " + "".join(f"{width:>8} ps" for width in PULSES_PS))
    for c in corners:
        picked = [r for r in rows if r[0] == c]
        print(f"  {c:9} " + "".join(f"{r[2] or '-':>11}" for r in picked))
    return 0


if __name__ == "__main__":
    sys.exit(main())

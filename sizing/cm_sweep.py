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

BENCH = kit.ROOT / "bench" / "comparator_sweep.sp"
TABLES = kit.ROOT / "build" / "tables"
WAVE_FILE = "comparator_sweep.txt"
DEFAULT_CORNERS = ["ss_cold", "sf_cold", "fs_cold"]


def deck(corner, wrfile):
    """The sweep bench with this corner's models and the cells in front of it."""
    title, body = BENCH.read_text().split("\n", 1)
    if f"wrdata {WAVE_FILE} " not in body:
        raise RuntimeError(f"{BENCH}: no wrdata of {WAVE_FILE}")

    # kit.run works in a folder of its own and removes it, so the table goes to one of ours
    body = body.replace(f"wrdata {WAVE_FILE} ", f"wrdata {wrfile} ")
    return title + "\n" + kit.header(corner) + kit.cells("comparator", "sr_latch") + body


def sweep(corner):
    with tempfile.TemporaryDirectory(prefix="cm_sweep_") as work:
        wrfile = pathlib.Path(work) / WAVE_FILE
        kit.run(deck(corner, wrfile))
        cycles, vdd, period = comparator.read_cycles(waves.read(wrfile))
    return cycles, comparator.sweep_figures(cycles, period)


def write(corner, cycles):
    TABLES.mkdir(parents=True, exist_ok=True)
    path = TABLES / f"cm_sweep_{corner}.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cm_v", "expected", "decision", "delay_ns"])
        for cycle in cycles:
            delay = "" if cycle.delay is None else f"{cycle.delay * 1e9:.4f}"
            writer.writerow([f"{cycle.common_mode:.3f}", cycle.expected, cycle.decision, delay])
    return path


def main():
    parser = argparse.ArgumentParser(description="Comparator common-mode sweep at corners and crossings")
    parser.add_argument("--corner", choices=sorted(kit.CORNERS) + sorted(kit.CROSSINGS), action="append")
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2])
    args = parser.parse_args()
    corners = args.corner or DEFAULT_CORNERS

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(sweep, corners))

    failed = False
    for corner, (cycles, figures) in zip(corners, results):
        path = write(corner, cycles)
        print(f"{corner}: worst delay {figures['cm_worst_delay_ns']:.3f} ns at CM {figures['cm_worst_at_v']:.2f} V, "
              f"{figures['cm_wrong']} wrong of {len(cycles)}, table in {path.relative_to(kit.ROOT)}")
        failed |= figures["cm_wrong"] > 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

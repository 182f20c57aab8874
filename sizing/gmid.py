#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import pathlib
import sys
import tempfile

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402

TABLES = kit.ROOT / "build" / "tables"
WIDTH = 5.0
STEP = 0.01
COLUMNS = ["l_um", "vgs_v", "id_w_ua_um", "gm_id", "gm_gds", "ft_ghz", "vt_v", "vdsat_v"]  # magnitudes for PMOS

# DEVICES AND LENGTHS
DEVICES = {
    "nfet_01v8_lvt": dict(polarity=1, lengths=[0.15, 0.35, 0.5, 1.0]),
    "pfet_01v8_lvt": dict(polarity=-1, lengths=[0.35, 0.5, 1.0, 2.0]),
    "nfet_01v8": dict(polarity=1, lengths=[0.15, 0.5, 1.0, 2.0, 4.0]),
    "pfet_01v8": dict(polarity=-1, lengths=[0.15, 0.5, 1.0]),
}
PARAMETERS = ["id", "gm", "gds", "vth", "vdsat", "cgg", "cgso", "cgdo", "cgbo"]


def device_name(device, index):
    return f"@m.x{index}.msky130_fd_pr__{device}"


def deck(device, corner, wrfile):
    """Every length of one device side by side, gates on one swept source."""
    spec = DEVICES[device]
    vdd = kit.corner(corner)["vdd"]
    polarity = spec["polarity"]
    diffusion = WIDTH * 0.29
    perimeter = 2 * (WIDTH + 0.29)
    lines = [f"* gm/ID sweep of {device} at {corner}", kit.header(corner)]

    # GATE AND DRAIN
    lines.append("vgs sweep 0 0")
    lines.append(f"egate gate 0 sweep 0 {polarity}")
    lines.append(f"vds drain 0 {polarity * vdd / 2}")

    # DEVICES UNDER TEST
    vectors = []
    for index, length in enumerate(spec["lengths"]):
        lines.append(
            f"x{index} drain gate 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} "
            f"ad={diffusion:.4g} as={diffusion:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
        )
        vectors += [f"{device_name(device, index)}[{p}]" for p in PARAMETERS]

    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(vectors),
        f"dc vgs {STEP} {vdd:.3f} {STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {wrfile} " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_sweep(path):
    rows = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    if len(rows) < 10:
        raise RuntimeError(f"{path}: sweep has too few points")
    names = rows[0]
    data = np.array([[float(x) for x in row] for row in rows[1:]])
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path}: garbled sweep table")
    return {name.lower(): data[:, i] for i, name in enumerate(names)}


def table(device, corner):
    """Run one sweep and return the rows of its table."""
    spec = DEVICES[device]
    with tempfile.TemporaryDirectory(prefix="gmid_") as work:
        wrfile = pathlib.Path(work) / "sweep.txt"
        kit.run(deck(device, corner, wrfile))
        sweep = read_sweep(wrfile)

    rows = []
    vgs = sweep["v-sweep"]
    for index, length in enumerate(spec["lengths"]):
        value = {p: np.abs(sweep[f"{device_name(device, index)}[{p}]".lower()]) for p in PARAMETERS}
        current = value["id"]
        gm = value["gm"]
        # The model reports overlap capacitance apart from cgg, so fT adds it back.
        cgg = value["cgg"] + value["cgso"] + value["cgdo"] + value["cgbo"]
        for k in range(len(vgs)):
            if current[k] <= 0 or value["gds"][k] <= 0:
                continue
            rows.append([
                length,
                round(vgs[k], 4),
                current[k] / WIDTH * 1e6,
                gm[k] / current[k],
                gm[k] / value["gds"][k],
                gm[k] / (2 * np.pi * cgg[k]) * 1e-9,
                value["vth"][k],
                value["vdsat"][k],
            ])
    if not rows:
        raise RuntimeError(f"{device} at {corner}: no usable sweep points")
    return rows


def path_of(device, corner):
    return TABLES / f"gmid_{device}_{corner}.csv"


def write(device, corner, rows):
    TABLES.mkdir(parents=True, exist_ok=True)
    with open(path_of(device, corner), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{x:.5g}" for x in row])


def load(device, corner):
    """A written table as {length: {column: array}}."""
    path = path_of(device, corner)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: run sizing/gmid.py first")
    with open(path) as handle:
        reader = csv.DictReader(handle)
        rows = [{k: float(v) for k, v in row.items()} for row in reader]
    result = {}
    for length in sorted({row["l_um"] for row in rows}):
        picked = [row for row in rows if row["l_um"] == length]
        result[length] = {c: np.array([row[c] for row in picked]) for c in COLUMNS}
    return result


def at_gmid(curves, gmid):
    """Interpolate every column where gm/ID last falls through gmid, scanning up in VGS."""
    ratio = curves["gm_id"]
    above = np.nonzero(ratio >= gmid)[0]
    if not above.size or above[-1] == len(ratio) - 1:
        return None
    k = above[-1]
    share = (ratio[k] - gmid) / (ratio[k] - ratio[k + 1])
    return {c: float(v[k] + share * (v[k + 1] - v[k])) for c, v in curves.items()}


def humps(curves):
    """VGS of every local rise of gm/ID by more than 2 %, which a clean device never shows."""
    ratio = curves["gm_id"]
    low = ratio[0]
    found = []
    for k in range(1, len(ratio)):
        low = min(low, ratio[k])
        if ratio[k] > 1.02 * low:
            found.append(float(curves["vgs_v"][k]))
            low = ratio[k]
    return found


def summary(device, corner, rows):
    curves = {}
    for row in rows:
        curves.setdefault(row[0], []).append(row)
    vdd = kit.corner(corner)["vdd"]
    print(f"{device} at {corner}, VDS = {vdd / 2:.2f} V, W = {WIDTH} um")
    print("   L um   Vt V  gm/ID max   ID/W@10 uA/um  ID/W@15   gm/gds@10   fT@10 GHz")
    for length, picked in curves.items():
        columns = {c: np.array([r[i] for r in picked]) for i, c in enumerate(COLUMNS)}
        ten = at_gmid(columns, 10.0)
        fifteen = at_gmid(columns, 15.0)
        vt = float(np.median(columns["vt_v"]))
        print(
            f"  {length:5.2f}  {vt:5.3f}  {columns['gm_id'].max():9.1f}"
            f"  {ten['id_w_ua_um'] if ten else float('nan'):14.3f}"
            f"  {fifteen['id_w_ua_um'] if fifteen else float('nan'):8.3f}"
            f"  {ten['gm_gds'] if ten else float('nan'):10.1f}"
            f"  {ten['ft_ghz'] if ten else float('nan'):9.2f}"
        )
        rises = humps(columns)
        if rises:
            print(f"         gm/ID rises again with VGS from {rises[0]:.2f} V (model hump)")


def main():
    parser = argparse.ArgumentParser(description="gm/ID tables of the kit's 1.8 V devices")
    parser.add_argument("--device", choices=sorted(DEVICES), action="append")
    parser.add_argument("--corner", choices=sorted(kit.CORNERS) + sorted(kit.CROSSINGS), action="append")
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2])
    args = parser.parse_args()
    devices = args.device or list(DEVICES)
    corners = args.corner or list(kit.CORNERS)

    jobs = [(d, c) for d in devices for c in corners]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: table(*job), jobs))

    for (device, corner), rows in zip(jobs, results):
        write(device, corner, rows)
        summary(device, corner, rows)
        print(f"  written to {path_of(device, corner).relative_to(kit.ROOT)}")
        print()


if __name__ == "__main__":
    main()

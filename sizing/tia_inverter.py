#!/usr/bin/env python3

import argparse
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402

NETLIST = kit.ROOT / "netlist" / "tia.sp"
DEVICES = {"xn": "nfet_01v8_lvt", "xp": "pfet_01v8_lvt"}
PHOTOCURRENT = 25e-6
TEST_FREQUENCY = 10e6
PHOTODIODE = 200e-15
INPUT_WIRE = 5e-15

# TARGETS
CURRENT_MAX = 0.8e-3  # one TIA at tt
ZT_MIN_DBOHM = 72
BANDWIDTH_MIN = 360e6
DAC_OUTPUT_MIN = 0.7  # the DAC's sinks stay saturated down to this voltage at ref_in
SWING_MARGIN = 0.2  # tia_out at 50 uA inside 0.2 V to vdd - 0.2 V
LIT_CURRENT = 50e-6
DEFAULT_CORNERS = ["tt", "ss_cold", "ff_hot", "ss_cold_rclow", "ff_hot_rchigh", "sf_cold", "fs_cold"]


def sizes(text=None):
    """{instance: {w, l, nf}} of the two inverter devices, read from the cell."""
    text = NETLIST.read_text() if text is None else text
    found = {}
    for instance, device in DEVICES.items():
        match = re.search(rf"(?im)^{instance}\s+.*\bsky130_fd_pr__{device}\b(.*)$", text)
        if not match:
            raise ValueError(f"{NETLIST.name}: no {instance} of {device}")
        values = dict(re.findall(r"\b(w|l|nf)\s*=\s*([0-9.eE+-]+)", match.group(1).split("$")[0]))
        if set(values) != {"w", "l", "nf"}:
            raise ValueError(f"{NETLIST.name}: {instance} lacks one of w, l, nf")
        found[instance] = {key: float(value) for key, value in values.items()}
    return found


def probe(instance, parameter):
    return f"@m.x1.{instance}.msky130_fd_pr__{DEVICES[instance]}[{parameter}]"


def deck(corner):
    """Self-biased cell with the bench's 25 uA photocurrent, then an AC look at its gate and feedback capacitance."""
    return "\n".join([
        f"* TIA inverter at {corner}",
        kit.header(corner) + kit.cells("tia"),
        "vdd vdd 0 {vdd}",
        "vsupply vdd vdd_tia 0",
        "x1 in in out vdd_tia 0 tia",
        f"iph in 0 {PHOTOCURRENT}",

        # AC fixture: in and out held at their operating point by sources that carry the AC
        "x2 in2 in2 out2 vdd 0 tia",
        "vin2 in2 0 0 ac 0",
        "vout2 out2 0 0 ac 0",
        ".control",
        "op",
        "let idd = i(vsupply)",
        "let vm = v(in)",
        f"let rf = (v(out) - v(in)) / {PHOTOCURRENT}",
        "let gm = " + " + ".join(probe(instance, "gm") for instance in DEVICES),
        "let gds = " + " + ".join(probe(instance, "gds") for instance in DEVICES),
        f"let vtn = abs({probe('xn', 'vth')})",
        f"let vtp = abs({probe('xp', 'vth')})",
        "let vout = v(out)",
        "print idd vm vout rf gm gds vtn vtp",
        "alter vin2 dc = $&vm",
        "alter vout2 dc = $&vm",
        "alter @vin2[acmag] = 1",
        f"ac lin 1 {TEST_FREQUENCY:g} {TEST_FREQUENCY:g}",
        "let cgate = -imag(i(vin2)) / (2 * pi * frequency)",
        "print cgate",
        "alter @vin2[acmag] = 0",
        "alter @vout2[acmag] = 1",
        f"ac lin 1 {TEST_FREQUENCY:g} {TEST_FREQUENCY:g}",
        "let cfeedback = imag(i(vin2)) / (2 * pi * frequency)",
        "print cfeedback",
        ".endc",
        ".end",
    ]) + "\n"


def figures(text):
    """The printed values by name, with the plot prefix dropped."""
    found = {}
    for match in re.finditer(r"^\s*(?:\w+\.)?([a-z_]\w*)\s*=\s*([-+0-9.eE]+)(?:,\s*[-+0-9.eE]+)?\s*$", text, re.M | re.I):
        found[match.group(1).lower()] = float(match.group(2))
    wanted = {"idd", "vm", "vout", "rf", "gm", "gds", "vtn", "vtp", "cgate", "cfeedback"}
    if missing := wanted - set(found):
        raise RuntimeError(f"ngspice printed no {', '.join(sorted(missing))}")
    return found


def operating_point(corner):
    point = figures(kit.run(deck(corner)))
    point["gain"] = point["gm"] / (point["gds"] + 1 / point["rf"])
    point["zt"] = point["rf"] * point["gain"] / (1 + point["gain"])

    # first-order bandwidth: Zt0 / (1 + s Rf (Cfb + Cin / (1 + A)))
    cin = PHOTODIODE + INPUT_WIRE + point["cgate"]
    point["bandwidth"] = 1 / (2 * math.pi * point["rf"] * (point["cfeedback"] + cin / (1 + point["gain"])))
    point["lit"] = point["vout"] + (LIT_CURRENT - PHOTOCURRENT) * point["rf"]
    return point


def misses(corner, setting, point):
    """The targets that one corner's operating point misses."""
    found = []
    if corner == "tt" and point["idd"] > CURRENT_MAX:
        found.append(f"current {point['idd'] * 1e3:.3f} mA above {CURRENT_MAX * 1e3:g} mA")
    if 20 * math.log10(point["zt"]) < ZT_MIN_DBOHM:
        found.append(f"Zt below {ZT_MIN_DBOHM} dBohm")
    if point["bandwidth"] < BANDWIDTH_MIN:
        found.append(f"first-order bandwidth below {BANDWIDTH_MIN * 1e-6:g} MHz")
    if point["vm"] < DAC_OUTPUT_MIN:
        found.append(f"Vm below the DAC's {DAC_OUTPUT_MIN} V")
    if not SWING_MARGIN < point["lit"] < setting["vdd"] - SWING_MARGIN:
        found.append("tia_out at 50 uA outside 0.2 V to vdd - 0.2 V")
    return found


def main():
    parser = argparse.ArgumentParser(description="TIA inverter current and thresholds at the corners")
    parser.add_argument("--corner", action="append", choices=sorted(kit.CORNERS) + sorted(kit.CROSSINGS))
    args = parser.parse_args()
    corners = args.corner or DEFAULT_CORNERS

    for instance, size in sizes().items():
        print(f"{instance} {DEVICES[instance]}: W = {size['w']:g} um, L = {size['l']:g} um, {size['nf']:g} fingers")
    print()
    print("corner          vdd   temp  idd mA  Vm V   Vtn V  |Vtp| V  sum V  gm mS  A     Rf kohm  Zt dBohm"
          "  Cgate fF  Cfb fF  BW MHz  lit V")
    missed = {}
    for corner in corners:
        setting = kit.corner(corner)
        point = operating_point(corner)
        print(
            f"{corner:14s}  {setting['vdd']:4.2f}  {setting['temp']:4d}  {point['idd'] * 1e3:6.3f}"
            f"  {point['vm']:5.3f}  {point['vtn']:5.3f}  {point['vtp']:7.3f}  {point['vtn'] + point['vtp']:5.3f}"
            f"  {point['gm'] * 1e3:5.2f}  {point['gain']:4.1f}  {point['rf'] / 1e3:7.3f}"
            f"  {20 * math.log10(point['zt']):8.2f}  {point['cgate'] * 1e15:8.1f}  {point['cfeedback'] * 1e15:6.1f}"
            f"  {point['bandwidth'] * 1e-6:6.0f}  {point['lit']:5.3f}"
        )
        if found := misses(corner, setting, point):
            missed[corner] = found
    print()
    print("Vt is the model's threshold at the operating point; A is gm / (gds + 1/Rf), and Zt = Rf A / (1 + A).")
    print("Cgate is the capacitance at in and gate with out held; Cfb is cf with Cgd and the resistor's own capacitance.")
    print("BW is the first-order estimate 1 / (2 pi Rf (Cfb + Cin / (1 + A))) with the 200 fF photodiode and 5 fF of wire,")
    print("and lit is tia_out at 50 uA. tia_ac and tia_loop give the real bandwidth and phase margin.")
    print()
    print(f"Targets: at most {CURRENT_MAX * 1e3:g} mA at tt, Zt at least {ZT_MIN_DBOHM} dBohm, BW at least "
          f"{BANDWIDTH_MIN * 1e-6:g} MHz, Vm at least {DAC_OUTPUT_MIN} V, lit inside 0.2 V to vdd - 0.2 V.")
    for corner, found in missed.items():
        print(f"MISSED at {corner}: {'; '.join(found)}")
    if not missed:
        print("Every target met at the corners above.")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())

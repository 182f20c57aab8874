"""Corner headers and batch ngspice runs on the SKY130 models."""

import os
import pathlib
import re
import subprocess
import tempfile

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"
ROOT = pathlib.Path(__file__).resolve().parent.parent

# CORNERS
CORNERS = {
    "tt": dict(process="tt", vdd=1.8, temp=27, res="typical", cap="typical"),
    "ss_cold": dict(process="ss", vdd=1.62, temp=-40, res="high", cap="high"),
    "ff_hot": dict(process="ff", vdd=1.98, temp=105, res="low", cap="low"),
}

# crossings run outside the signoff configuration
CROSSINGS = {
    "ss_cold_rclow": dict(process="ss", vdd=1.62, temp=-40, res="low", cap="low"),
    "ff_hot_rchigh": dict(process="ff", vdd=1.98, temp=105, res="high", cap="high"),
    "ss_hot_lowv": dict(process="ss", vdd=1.62, temp=105, res="typical", cap="typical"),
    "ff_hot_lowv": dict(process="ff", vdd=1.62, temp=105, res="typical", cap="typical"),
    "sf_rclow": dict(process="sf", vdd=1.8, temp=27, res="low", cap="low"),
    "sf_rchigh": dict(process="sf", vdd=1.8, temp=27, res="high", cap="high"),
    "fs_rclow": dict(process="fs", vdd=1.8, temp=27, res="low", cap="low"),
    "fs_rchigh": dict(process="fs", vdd=1.8, temp=27, res="high", cap="high"),
    "sf_cold": dict(process="sf", vdd=1.62, temp=-40, res="typical", cap="typical"),
    "fs_cold": dict(process="fs", vdd=1.62, temp=-40, res="typical", cap="typical"),
}


def corner(name):
    if name in CORNERS:
        return CORNERS[name]
    if name in CROSSINGS:
        return CROSSINGS[name]
    raise KeyError(f"unknown corner {name!r}")


def header(name, mismatch=False, seed=1):
    """Model includes for one corner, in the same order as the signoff runs."""
    c = corner(name)
    res = {"typical": "nom"}.get(c["res"], c["res"])
    cap = {"typical": "nom"}.get(c["cap"], c["cap"])
    rescap = f"res_{c['res']}__cap_{c['cap']}"
    lines = [
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    for part in (
        f"continuous/parameters_fet_{c['process']}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{c['process']}.spice",
        f"corners/{c['process']}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ):
        lines.append(f".include {COMBINED / part}")
    lines += [
        f".option seed={seed}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def cells(*names):
    """Include lines for project netlists, by cell name."""
    return "".join(f".include {ROOT / 'netlist' / (n + '.sp')}\n" for n in names)


def run(deck, timeout=600):
    """Run one deck in batch mode in its own folder; return stdout."""
    with tempfile.TemporaryDirectory(prefix="khurail_") as work:
        path = pathlib.Path(work) / "run.sp"
        path.write_text(deck)
        spiceinit = pathlib.Path(work) / ".spiceinit"
        spiceinit.write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        proc = subprocess.run(
            ["ngspice", "-b", str(path)],
            cwd=work,
            capture_output=True,
            text=True,
            timeout=timeout,
        )
    out = proc.stdout + proc.stderr
    if proc.returncode != 0 or re.search(r"^\s*Error", out, re.M):
        raise RuntimeError(f"ngspice failed:\n{out[-3000:]}")
    return out


def figures(text):
    """Lines of the form 'name = number' as a dict."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        found[match.group(1)] = float(match.group(2))
    return found

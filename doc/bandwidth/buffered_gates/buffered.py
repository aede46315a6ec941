import json
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path("/work/main")
CELLS = ROOT / "build" / "netlist" / "cells"
SCRATCH = Path("/tmp/bw_buffered_gates/runs")
HERE = Path(__file__).resolve().parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
SEEDS = range(1001, 1041)
JOBS = 3

# CORNERS (process, temperature, supply)
CORNERS = {
    "tt": ("tt", 27, 1.0, "typ"),
    "ss": ("ss", 85, 0.95, "wcs"),
    "ff": ("ff", -40, 1.05, "bcs"),
    "hot": ("ff", 85, 0.95, "bcs"),
    "cold": ("ss", -40, 0.95, "wcs"),
}

# SIZES (W, L in um)
ATTEMPTS = {
    "a1": dict(p1=(2, 8), n2=(3, 10), follower1=(4, 0.5), follower2=(8, 1), source1=(2, 10), helper=1, sink=2, ccomp=(9, 9),
               buffer2=True),
    "a1m": dict(p1=(2, 8), n2=(3, 10), follower1=(4, 0.5), follower2=(8, 1), source1=(2, 10), helper=1, sink=2, ccomp=None,
                buffer2=False),
    "a2": dict(p1=(2, 6), n2=(3, 8), follower1=(4, 0.5), follower2=(8, 1), source1=(2, 10), helper=1, sink=2, ccomp=(9, 9),
               buffer2=True),
}
LANDED = ("dap_m2_pair", "dap_mirror_p3", "dap_load", "dap_comp", "dap_comp_bias", "dap_comp_pair",
          "dap_comp_load", "dap_vref", "dap_bias")


def device(name, drain, gate, source, body, kind, size):
    return f"X{name} {drain} {gate} {source} {body} sg13_lv_{kind} w={size[0]:g}u l={size[1]:g}u ng=1"


# CELLS
def mirror_p1(sizes):
    size = sizes["p1"]
    lines = [".subckt dap_mirror_p1_buf VDD VSS IN OUT TAIL VBP GD G",
             device("m1d1", "VDD", "VDD", "VDD", "VDD", "pmos", size)]
    for index in range(1, 5):
        lines.append(device(f"m1b{index}", "OUT", "G", "VDD", "VDD", "pmos", size))
        lines.append(device(f"m1t{index}", "TAIL", "G", "VDD", "VDD", "pmos", size))
        if index == 2:
            lines.append(device("m1a", "IN", "G", "VDD", "VDD", "pmos", size))
    lines += [device("m1d2", "VDD", "VDD", "VDD", "VDD", "pmos", size),
              device("m1f", "VSS", "IN", "GD", "GD", "pmos", sizes["follower1"]),    # own well on its source
              device("m1s", "GD", "VBP", "VDD", "VDD", "pmos", sizes["source1"])]
    lines += [device(f"m1h{index}", "GD", "GD", "VDD", "VDD", "pmos", size) for index in range(1, sizes["helper"] + 1)]
    lines.append(".ends dap_mirror_p1_buf")
    return lines


def mirror_n2(sizes):
    size = sizes["n2"]
    landed = (CELLS / "dap_mirror_n2.spice").read_text().splitlines()
    body = [line for line in landed if line.startswith("X") and not line.startswith("Xm3")]
    if not sizes["buffer2"]:
        inputs = [line for line in landed if line.startswith("Xm3")]
        return [".subckt dap_mirror_n2_buf VSS VDD IN OUT D4 VCAS Y GD G", *inputs, *body, ".ends dap_mirror_n2_buf"]
    lines = [".subckt dap_mirror_n2_buf VSS VDD IN OUT D4 VCAS Y GD G",
             device("m3d1", "VSS", "VSS", "VSS", "VSS", "nmos", size)]
    for index in range(1, 5):
        lines.append(device(f"m3b{index}", "D4", "G", "VSS", "VSS", "nmos", size))
        if index == 2:
            lines.append(device("m3a", "IN", "G", "VSS", "VSS", "nmos", size))
    lines.append(device("m3d2", "VSS", "VSS", "VSS", "VSS", "nmos", size))
    lines += [device(f"m3s{index}", "GD", "GD", "VSS", "VSS", "nmos", size) for index in range(1, sizes["sink"] + 1)]
    lines.append(device("m3f", "VDD", "IN", "GD", "VSS", "nmos", sizes["follower2"]))
    if sizes["ccomp"]:
        width, length = sizes["ccomp"]
        lines.append(f"Xcn IN VSS cap_cmim w={width:g}u l={length:g}u m=1")
    return lines + body + [".ends dap_mirror_n2_buf"]


def amp_lines(prefix="X", g1="g1 g1", g2="g2 g2"):
    return [f"{prefix}x1 VDD VSS IN n1 tail VBP {g1} dap_mirror_p1_buf",
            f"{prefix}x2 VSS VDD n1 n2 d4 vcas y {g2} dap_mirror_n2_buf",
            f"{prefix}xpair tail n1 d4 vcas y dap_m2_pair",
            f"{prefix}x3 VDD n2 OUT dap_mirror_p3"]


def library(sizes):
    lines = []
    for name in LANDED:
        lines += [line for line in (CELLS / f"{name}.spice").read_text().splitlines() if not line.startswith("*")]
    lines += mirror_p1(sizes) + mirror_n2(sizes)
    g2 = "g2 g2" if sizes["buffer2"] else "n1 n1"
    lines += [".subckt dap_amp_buf VDD VSS IN OUT VBP", *amp_lines(g2=g2), ".ends dap_amp_buf",
              ".subckt dap_pixel_buf VDD VSS PD VREF VBP OUT",
              "Xxamp VDD VSS PD A VBP dap_amp_buf", "Xxload A VSS dap_load",
              "Xxcomp VDD VSS A VREF VBP OUT dap_comp", ".ends dap_pixel_buf"]
    return lines


def header(title, corner, seed=None):
    process, temp, vdd, cap = CORNERS[corner]
    suffix = "_mismatch" if seed else ""
    lines = [f"{title} at {corner}" + (f", seed {seed}" if seed else ""),
             f".lib {MODELS}/models/cornerMOSlv.lib mos_{process}{suffix}",
             f".lib {MODELS}/models/cornerCAP.lib cap_{cap}",
             f".temp {temp}", f".param vdd={vdd}"]
    if seed:
        lines.append(f".options seed={seed}")
    return lines


# BENCHES
PIXEL = ["VDD VDD 0 {vdd}", "Vshared SHARED 0 {vdd}", "Xpix VDD 0 PD VREF VBP OUT dap_pixel_buf",
         "Xvref 0 VREF dap_vref", "Xbias SHARED VBP dap_bias", "Iref SHARED VREF 2.56e-06", "Ibias VBP 0 1e-07"]
CHAIN = ["VDD VDD 0 {vdd}", "Vshared SHARED 0 {vdd}", "Xamp VDD 0 IN OUT VBP dap_amp_buf", "Vsense OUT A 0",
         "Xload A 0 dap_load", "Xbias SHARED VBP dap_bias", "Ibias VBP 0 1e-07"]


def gain_bench(currents=(10e-9, 1e-9, 3e-9, 30e-9, 100e-9)):
    lines = CHAIN + ["Idet IN 0 1e-08", "Cdet IN 0 2.625e-13", ".control", "option reltol=1e-4"]
    for current in currents:
        tag = f"{current * 1e9:g}n"
        lines += [f"alter Idet dc = {current:g}", "op", f"let gain_{tag} = i(Vsense) / {current:g}", f"print gain_{tag}"]
    return lines + [".endc", ".end"]


OP_DEVICES = {
    "m1a": "xamp.xx1.xm1a.nsg13_lv_pmos", "m1f": "xamp.xx1.xm1f.nsg13_lv_pmos",
    "m1s": "xamp.xx1.xm1s.nsg13_lv_pmos", "m3a": "xamp.xx2.xm3a.nsg13_lv_nmos",
    "m3f": "xamp.xx2.xm3f.nsg13_lv_nmos", "m3s1": "xamp.xx2.xm3s1.nsg13_lv_nmos",
    "m5a": "xamp.xx3.xm5a.nsg13_lv_pmos", "m7a": "xload.xm7a.nsg13_lv_nmos",
}
QUANTITIES = ("gm", "gmb", "gds", "ids", "vdss", "cgg", "cgs", "cgd", "cgb", "cdd", "cdg", "cds", "cdb", "css",
              "csg", "csd", "csb", "cbb", "cbg", "cbd", "cbs", "cjd", "cjs")


def headroom_bench(sizes, current):
    """Every transistor of the chain: VDS against its saturation voltage."""
    names = chain_devices(sizes)
    lines = CHAIN + [f"Idet IN 0 {current:g}", "Cdet IN 0 2.625e-13", ".control", "option reltol=1e-4", "op",
                     f"let gain = i(Vsense) / {current:g}", "print gain"]
    for name, path in names:
        lines += [f"print @n.{path}[vds] @n.{path}[vdss] @n.{path}[ids]"]
    return lines + [".endc", ".end"]


def chain_devices(sizes):
    text = "\n".join(library(sizes))
    found = []
    for cell, prefix in (("dap_mirror_p1_buf", "xamp.xx1"), ("dap_mirror_n2_buf", "xamp.xx2"),
                         ("dap_m2_pair", "xamp.xxpair"), ("dap_mirror_p3", "xamp.xx3"), ("dap_load", "xload")):
        block = text.split(f".subckt {cell} ")[1].split(".ends")[0]
        for line in block.splitlines()[1:]:
            parts = line.split()
            if not parts or not parts[0].startswith("Xm") or "cap_" in line:
                continue
            if len(set(parts[1:4])) == 1:          # dummies
                continue
            kind = "pmos" if "pmos" in line else "nmos"
            found.append((f"{prefix}.{parts[0].lower()}", f"{prefix}.{parts[0].lower()}.nsg13_lv_{kind}"))
    return found


def operating_lines(prefix):
    lines = []
    for name, path in OP_DEVICES.items():
        path = path if prefix == "" else f"{prefix}.x{path}"
        lines += [f"let op_{name}_{quantity} = @n.{path}[{quantity}]" for quantity in QUANTITIES]
        lines.append("print " + " ".join(f"op_{name}_{quantity}" for quantity in QUANTITIES))
    return lines


def bandwidth_bench():
    lines = PIXEL + ["Idet PD 0 dc 1e-08 ac 1", "Cdet PD 0 2.625e-13", ".control", "option reltol=1e-4", "op"]
    lines += operating_lines("xpix")
    lines += ["print v(xpix.xxamp.g1) v(PD) v(xpix.xxamp.n1) v(xpix.xxamp.g2) v(xpix.xxamp.n2) v(xpix.A)",
              "ac dec 100 1 100meg"]
    for node, tag in (("xpix.A", "f3db"), ("xpix.xxamp.g1", "f3db_g1"), ("xpix.xxamp.g2", "f3db_g2"),
                      ("xpix.xxamp.n2", "f3db_n2")):
        lines += [f"let level_{tag} = vdb({node})[0] - 3",
                  f"meas ac {tag} when vdb({node})=$&level_{tag} fall=1",
                  f"let {tag}_khz = {tag} / 1000", f"print {tag}_khz"]
    return lines + [".endc", ".end"]


def supply_bench():
    return PIXEL + ["Idet PD 0 1e-08", "Cdet PD 0 2.625e-13", ".control", "option reltol=1e-4", "op",
                    "let idd_ua = -i(VDD) * 1e6", "print idd_ua", ".endc", ".end"]


def threshold_bench():
    return PIXEL + ["Idet PD 0 1e-08", "Cdet PD 0 2.625e-13", ".control", "option reltol=1e-4",
                    "dc Idet 4e-09 2.5e-08 1e-11", "let half = v(VDD)[0] / 2",
                    "meas dc crossing when v(OUT)=$&half rise=1", "let ratio = crossing / 1e-08", "print ratio",
                    ".endc", ".end"]


def noise_bench(folder):
    return PIXEL + ["Idet PD 0 dc 1e-08 ac 1", "Cdet PD 0 2.625e-13", ".control", "option reltol=1e-4",
                    "noise v(xpix.A) Idet dec 50 1 10meg", "setplot noise1",
                    f"wrdata {folder}/inoise.txt inoise_spectrum", ".endc", ".end"]


def powerup_bench():
    lines = ["VDD VDD 0 pwl(0 0 1e-05 {vdd})", "Xamp VDD 0 IN OUT VBP dap_amp_buf", "Vsense OUT A 0",
             "Xload A 0 dap_load", "Xbias VDD VBP dap_bias", "Ibias VBP 0 1e-07", "Idet IN 0 1e-09",
             "Cdet IN 0 2.625e-13", ".control", "option noinit", "option method=gear", "option reltol=1e-4"]
    for current, tag in ((1e-9, "1n"), (1e-8, "10n")):
        lines += [f"alter Idet dc = {current:g}", "tran 1e-07 0.0005 0 1e-06",
                  f"let gain_{tag} = i(Vsense)[length(i(Vsense)) - 1] / {current:g}", f"print gain_{tag}"]
    return lines + [".endc", ".end"]


def tian(probe, tag, current, plots):
    first, second = plots
    return [f"alter Idet dc = {current:g}", "alter Vprobe acmag=1", "alter Iprobe acmag=0", "ac dec 100 1 1e+09",
            "alter Vprobe acmag=0", "alter Iprobe acmag=1", "ac dec 100 1 1e+09",
            f"let a = {first}.v({probe})", f"let b = {first}.i(Vprobe)",
            f"let c = {second}.v({probe})", f"let d = {second}.i(Vprobe)",
            "let q = 2 * (b * c - a * d) + a + d", "let loop_gain = q / (1 - q)", "let loop_mag = mag(loop_gain)",
            "let loop_phase = 180 / pi * cph(loop_gain)", f"let dc_gain_db_{tag} = db(loop_mag[0])",
            "if vecmax(loop_mag) lt 1", f"let ugf_{tag} = 0", f"let phase_margin_{tag} = 180", "else",
            f"meas ac ugf_{tag} when loop_mag=1 fall=1",
            f"meas ac phase_at_ugf_{tag} find loop_phase at=ugf_{tag}",
            f"let phase_margin_{tag} = 180 + phase_at_ugf_{tag}", "end",
            f"let ugf_khz_{tag} = ugf_{tag} / 1000", f"print dc_gain_db_{tag} ugf_khz_{tag} phase_margin_{tag}"]


def loop_bench(loop):
    """Tian probe between a driver and the gates it drives: loop 1 and 2 are the gate buses, loop m2 is
    mirror 2's regulation (d4 against the pair's gates)."""
    if loop == "1":
        cells = amp_lines("X", g1="g1d g1", g2="g2 g2")
        driver = "g1d"
        probe = ["Vprobe g1d g1 dc 0 ac 1", "Iprobe 0 g1d dc 0 ac 0"]
    elif loop == "2":
        cells = amp_lines("X", g1="g1 g1", g2="g2d g2")
        driver = "g2d"
        probe = ["Vprobe g2d g2 dc 0 ac 1", "Iprobe 0 g2d dc 0 ac 0"]
    else:
        cells = amp_lines("X")
        cells[2] = "Xxpair tail n1 d4_gate vcas y dap_m2_pair"
        driver = "d4"
        probe = ["Vprobe d4 d4_gate dc 0 ac 1", "Iprobe 0 d4 dc 0 ac 0"]
    lines = ["VDD VDD 0 {vdd}", "Vshared SHARED 0 {vdd}", "VVSS VSS 0 0", "Xbias SHARED VBP dap_bias",
             "Ibias VBP 0 1e-07", *cells, *probe, "Vsense OUT A 0", "Xload A 0 dap_load", "Idet IN 0 1e-09",
             "Cdet IN 0 2.625e-13", ".control", "option reltol=1e-4"]
    lines += tian(driver, "1n", 1e-9, ("ac1", "ac2")) + tian(driver, "100n", 1e-7, ("ac3", "ac4"))
    return lines + [".endc", ".end"]


# RUNNING
def run(name, lines):
    folder = SCRATCH / name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(MODELS / ".spiceinit", folder / ".spiceinit")
    text = "\n".join(lines).replace("{FOLDER}", str(folder)) + "\n"
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / "log.txt").write_text(result.stdout + result.stderr)
    values = {}
    for match in re.finditer(r"^(\S+)\s+=\s+([-+0-9.eE]+)\s*$", result.stdout, re.M):
        values[match.group(1).lower()] = float(match.group(2))
    return values


def deck(attempt, bench, corner, seed=None):
    sizes = ATTEMPTS["a1" if attempt == "landed" else attempt]
    tag = f"{attempt}_{bench}_{corner}" + (f"_{seed}" if seed else "")
    folder = SCRATCH / tag
    if bench == "gain":
        body = gain_bench()
    elif bench == "gain10":
        body = gain_bench((10e-9,))
    elif bench == "bandwidth":
        body = bandwidth_bench()
    elif bench == "supply":
        body = supply_bench()
    elif bench == "threshold":
        body = threshold_bench()
    elif bench == "noise":
        body = noise_bench(folder)
    elif bench == "powerup":
        body = powerup_bench()
    elif bench.startswith("loop"):
        body = loop_bench(bench[4:])
    elif bench == "headroom":
        body = headroom_bench(sizes, 1e-9 if corner == "hot" else 1e-7)
    title = f"{bench} bench, buffered gates {attempt}"
    if attempt == "landed":
        body = [line.replace("IN OUT VBP dap_amp_buf", "IN OUT dap_amp").replace("dap_pixel_buf", "dap_pixel")
                for line in body]
        landed = [line for name in ("dap_mirror_p1", "dap_mirror_n2", "dap_amp", "dap_pixel")
                  for line in (CELLS / f"{name}.spice").read_text().splitlines() if not line.startswith("*")]
        return tag, header(title, corner, seed) + library(sizes) + landed + body
    return tag, header(title, corner, seed) + library(sizes) + body


def run_all(requests):
    with ThreadPoolExecutor(JOBS) as pool:
        futures = {tag: pool.submit(run, tag, lines) for tag, lines in (deck(*request) for request in requests)}
        return {tag: future.result() for tag, future in futures.items()}


if __name__ == "__main__":
    attempts = sys.argv[1].split(",")
    benches = sys.argv[2].split(",")
    corners = sys.argv[3].split(",")
    requests = []
    for attempt in attempts:
        for bench in benches:
            for corner in corners:
                if bench in ("gain10", "threshold") and "mc" in sys.argv[4:]:
                    requests += [(attempt, bench, corner, seed) for seed in SEEDS]
                else:
                    requests.append((attempt, bench, corner))
    results = run_all(requests)
    out = HERE / ("results_mc.json" if "mc" in sys.argv[4:] else "results.json")
    stored = json.loads(out.read_text()) if out.exists() else {}
    stored.update(results)
    out.write_text(json.dumps(stored, indent=1, sort_keys=True))
    for tag, values in results.items():
        if "_10" not in tag[-6:]:
            print(tag, {key: round(value, 4) for key, value in values.items() if not key.startswith("op_")})

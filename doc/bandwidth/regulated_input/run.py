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

ROOT = Path(__file__).resolve().parents[3]
HERE = Path(__file__).resolve().parent
SCRATCH = Path("/tmp/bw_regulated_input")
SPICEINIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

CORNERS = {"tt": (27, 1.0), "ss": (85, 0.95), "ff": (-40, 1.05)}
SEEDS = range(1001, 1041)
BENCHES = ("gain", "bandwidth", "supply", "threshold", "powerup", "m2_loop")
WORKERS = 3

ATTEMPTS = {
    "landed": None,
    "first": {"p1": (2, 8), "cascode": (0.5, 0.5), "amp": (0.5, 0.13), "source": (0.5, 3.5),
              "degeneration": (0.5, 340)},
    "second": {"p1": (2, 6), "cascode": (0.5, 0.5), "amp": (0.5, 0.13), "source": (0.5, 3.5),
              "degeneration": (0.5, 340)},
}


# LANDED DECKS
def landed():
    """The tt deck of every bench, copied out of build/decks before anything else can rewrite it."""
    folder = SCRATCH / "landed"
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    for bench in BENCHES:
        result = subprocess.run([sys.executable, "-m", "dapsim", "deck", bench, "--corner", "tt"], cwd=ROOT,
                                env=env, capture_output=True, text=True, check=True)
        shutil.copy(ROOT / result.stdout.split()[0], folder / f"{bench}.sp")
    return {bench: (folder / f"{bench}.sp").read_text() for bench in BENCHES}


def block(text, name):
    return re.search(rf"^\.subckt {name} .*?^\.ends {name}\n", text, re.S | re.M).group(0)


# CIRCUIT
def input_lines(sizes, pd, g1, vg, gate, vbp, vdd="VDD", vss="VSS", degeneration="vs"):
    w, l = sizes["cascode"]
    lines = [f"Xmcas {g1} {gate} {pd} {vss} sg13_lv_nmos w={w}u l={l}u ng=1"]
    w, l = sizes["amp"]
    lines.append(f"Xmamp {vg} {pd} {degeneration} {vss} sg13_lv_nmos w={w}u l={l}u ng=1")
    w, l = sizes["degeneration"]
    lines.append(f"Xrdeg {degeneration} {vss} {vss} rhigh w={w}u l={l}u b=0 m=1")
    w, l = sizes["source"]
    lines.append(f"Xmsource {vg} {vbp} {vdd} {vdd} sg13_lv_pmos w={w}u l={l}u ng=1")
    return lines


def input_cell(sizes):
    body = "\n".join(input_lines(sizes, "PD", "G1", "vg", "vg", "VBP"))
    return f".subckt dap_input VDD VSS PD G1 VBP\n{body}\n.ends dap_input\n"


AMP = """.subckt dap_amp VDD VSS IN OUT VBP
Xin VDD VSS IN g1 VBP dap_input
Xx1 VDD g1 n1 tail dap_mirror_p1
Xx2 VSS n1 n2 d4 vcas y dap_mirror_n2
Xxpair tail n1 d4 vcas y dap_m2_pair
Xx3 VDD n2 OUT dap_mirror_p3
.ends dap_amp
"""

BIAS = "Vshared SHARED 0 {vdd}\nXbias SHARED VBP dap_bias\nIbias VBP 0 1e-07\n"


def circuit(text, sizes, bias):
    """The landed deck with the regulated input in dap_amp, mirror 1 resized, and VBP carried to it."""
    if sizes is None:
        return text
    w, l = sizes["p1"]
    mirror = block(text, "dap_mirror_p1")
    text = text.replace(mirror, mirror.replace("w=2u l=8u", f"w={w}u l={l}u"))
    if ".subckt dap_amp " in text:
        text = text.replace(block(text, "dap_amp"), AMP + input_cell(sizes))
    else:
        text = text.replace(".subckt dap_load", input_cell(sizes) + ".subckt dap_load", 1)
    text = text.replace("Xxamp VDD VSS PD A dap_amp", "Xxamp VDD VSS PD A VBP dap_amp")
    text = text.replace("Xamp VDD 0 IN OUT dap_amp", "Xamp VDD 0 IN OUT VBP dap_amp\n" + BIAS)
    text = text.replace("Xx1 VDD IN n1 tail dap_mirror_p1",
                        "Xin VDD 0 IN g1 VBP dap_input\nXx1 VDD g1 n1 tail dap_mirror_p1\n" + BIAS)
    if ".subckt dap_bias" not in text:
        text = text.replace(".subckt dap_load", bias + ".subckt dap_load", 1)
    return text


def local_loop(text, sizes):
    """Tian probe between the amplifier's output vg and the cascode gate, from the m2_loop deck."""
    text = text.replace("Xin VDD 0 IN g1 VBP dap_input\n",
                        "\n".join(input_lines(sizes, "IN", "g1", "vg", "vg_gate", "VBP", vss="0", degeneration="vs")) +
                        "\nVprobe vg vg_gate dc 0 ac 1\nIprobe 0 vg dc 0 ac 0\n")
    text = re.sub(r"^Xxpair tail n1 d4_gate vcas y dap_m2_pair\nXx3 VDD n2 OUT dap_mirror_p3\n"
                  r"Vprobe d4 d4_gate dc 0 ac 1\nIprobe 0 d4 dc 0 ac 0\n",
                  "Xxpair tail n1 d4 vcas y dap_m2_pair\nXx3 VDD n2 OUT dap_mirror_p3\n", text, flags=re.M)
    return text.replace("v(d4)", "v(vg)")


def split_bias(text):
    """The input's source on a bias line of its own (VBI), to show what the comparator couples into VBP."""
    text = text.replace(".subckt dap_pixel VDD VSS PD VREF VBP OUT", ".subckt dap_pixel VDD VSS PD VREF VBP OUT VBI")
    text = text.replace("Xxamp VDD VSS PD A VBP dap_amp", "Xxamp VDD VSS PD A VBI dap_amp")
    text = text.replace("Xpix VDD 0 PD VREF VBP OUT dap_pixel",
                        "Xpix VDD 0 PD VREF VBP OUT VBI dap_pixel\nXbias2 SHARED VBI dap_bias\nIbias2 VBI 0 1e-07")
    return control(text, """option reltol=1e-4
ac dec 100 1 100meg
let level = vdb(xpix.A)[0] - 3
meas ac f3db when vdb(xpix.A)=$&level fall=1
let f3db_khz = f3db / 1000
print f3db_khz
let level_gate = vdb(xpix.xxamp.g1)[0] - 3
meas ac f3db_gate when vdb(xpix.xxamp.g1)=$&level_gate fall=1
let f3db_gate_khz = f3db_gate / 1000
print f3db_gate_khz
""")


def corner_header(text, title, corner, seed=None):
    temp, vdd = CORNERS[corner]
    lines = text.splitlines()
    lines[0] = title
    lines[1] = re.sub(r"mos_\w+$", f"mos_{corner}_mismatch" if seed else f"mos_{corner}", lines[1])
    lines[2] = f".temp {temp}"
    lines[3] = f".param vdd={vdd}"
    lines.insert(4, f".lib {SPICEINIT.parent}/models/cornerRES.lib {'res_typ_mismatch' if seed else 'res_typ'}")
    if seed:
        lines.insert(4, f".options seed={seed}")
    return "\n".join(lines) + "\n"


def control(text, body):
    return re.sub(r"^\.control\n.*?^\.endc\n", ".control\n" + body + ".endc\n", text, flags=re.S | re.M)


# OPERATING POINT
PARAMETERS = ("gm", "gmb", "gds", "cdd", "cdg", "cds", "cdb", "cgd", "cgg", "cgs", "cgb", "csd", "csg", "css",
              "csb", "cbd", "cbg", "cbs", "cbb", "cjd", "cjs", "lp_cgov", "lp_cgovd", "lp_cgbov", "lp_cfr",
              "lp_cfrd", "ids")


def flatten(text, cell, prefix, nets, devices):
    """Devices of a subcircuit with their global nets, as (ngspice path, kind, d, g, s, b)."""
    header = re.search(rf"^\.subckt {cell} (.*)$", text, re.M).group(1).split()
    ports = dict(zip([port.lower() for port in header], nets))
    for line in block(text, cell).splitlines()[1:-1]:
        tokens = line.split()
        if not tokens or not tokens[0].lower().startswith("x"):
            continue
        name = tokens[0].lower()
        if "rhigh" in tokens:
            size = dict(token.split("=") for token in tokens if "=" in token)
            ohms = 1360 * float(size["l"].rstrip("u")) / (float(size["w"].rstrip("u")) - 0.04)
            nets_here = [ports.get(net.lower(), f"{prefix}{net.lower()}") for net in tokens[1:3]]
            devices.append((None, "rhigh", *["0" if net in ("vss", "0") else net for net in nets_here], ohms))
            continue
        model = next(token for token in tokens[1:] if "=" not in token and (
            token.startswith("sg13_") or re.search(rf"^\.subckt {token} ", text, re.M)))
        index = tokens.index(model)
        local = [ports.get(net.lower(), f"{prefix}{net.lower()}") for net in tokens[1:index]]
        local = ["0" if net in ("vss", "0") else net for net in local]
        if model.startswith("sg13_"):
            devices.append((f"n.{prefix}{name}.n{model}", model[-4:], *local))
        else:
            flatten(text, model, f"{prefix}{name}.", local, devices)
    return devices


def terms(device):
    return dict(zip("dgsb", device[2:]))


def matrices(devices, values, nodes):
    """Small-signal conductance and capacitance among the given nets, every other net held at AC ground."""
    index = {node: position for position, node in enumerate(nodes)}
    size = len(nodes)
    conductance, capacitance = np.zeros((size, size)), np.zeros((size, size))
    for device in devices:
        path, kind, *_ = device
        if kind == "rhigh":
            for first, second in ((device[2], device[3]), (device[3], device[2])):
                if first in index:
                    conductance[index[first], index[first]] += 1 / device[4]
                    if second in index:
                        conductance[index[first], index[second]] -= 1 / device[4]
            continue
        value = values[path]
        nets = terms(device)
        gm, gds, gmb = value["gm"], value["gds"], value["gmb"]
        if kind == "nmos":
            slope = {"g": gm, "d": gds, "s": -(gm + gds + gmb), "b": gmb}
            leave = {"d": 1, "s": -1}
        else:
            slope = {"g": -gm, "d": -gds, "s": gm + gds + gmb, "b": -gmb}
            leave = {"s": 1, "d": -1}
        charge = {(x, y): (value[f"c{x}{y}"] if x == y else -value[f"c{x}{y}"]) for x in "dgsb" for y in "dgsb"}
        for (x, y), extra in ((("g", "s"), value["lp_cgov"] + value["lp_cfr"]),
                              (("g", "d"), value["lp_cgovd"] + value["lp_cfrd"]),
                              (("g", "b"), value["lp_cgbov"]), (("d", "b"), value["cjd"]),
                              (("s", "b"), value["cjs"])):
            charge[x, x] += extra
            charge[y, y] += extra
            charge[x, y] -= extra
            charge[y, x] -= extra
        for x in "dgsb":
            if nets[x] not in index:
                continue
            row = index[nets[x]]
            for y in "dgsb":
                if nets[y] not in index:
                    continue
                column = index[nets[y]]
                capacitance[row, column] += charge[x, y]
                if x in leave:
                    conductance[row, column] += leave[x] * slope[y]
    return conductance, capacitance


# RUNS
def ngspice(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=env,
                            timeout=1800)
    (folder / "log.txt").write_text(result.stdout + result.stderr)
    return result.stdout


def printed(output, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.M | re.I)
    return float(found[-1]) if found else None


def figures(output, names):
    return {name: printed(output, name) for name in names}


POLE_NODES = {"pd": "PD", "xpix.xxamp.xin.vg": "VG", "xpix.xxamp.g1": "G1", "xpix.xxamp.n1": "n1",
              "xpix.xxamp.d4": "d4", "xpix.xxamp.n2": "n2", "xpix.a": "A", "xpix.xxamp.xin.vs": "vs"}


def bandwidth_deck(text, devices, probe_g1):
    prints = "\n".join(f"print @{path}[{name}]" for path, *_ in devices if path for name in PARAMETERS)
    gate = "xpix.xxamp.g1" if probe_g1 else "pd"
    return control(text, f"""option reltol=1e-4
op
{prints}
ac dec 100 1 100meg
let level = vdb(xpix.A)[0] - 3
meas ac f3db when vdb(xpix.A)=$&level fall=1
set fstop = "$&f3db"
let f3db_khz = f3db / 1000
print f3db_khz
let level_gate = vdb({gate})[0] - 3
meas ac f3db_gate when vdb({gate})=$&level_gate fall=1
let f3db_gate_khz = f3db_gate / 1000
print f3db_gate_khz
noise v(xpix.A) Idet dec 50 1 1meg
setplot noise1
let noise_1k_hz = frequency[150]
let noise_1k_fa = inoise_spectrum[150] * 1e15
print noise_1k_hz
print noise_1k_fa
noise v(xpix.A) Idet dec 50 1 $fstop
let noise_rms_pa = inoise_total * 1e12
print noise_rms_pa
""")


def read_values(output, devices):
    values = {}
    for path, *_ in devices:
        if path is None:
            continue
        values[path] = {}
        for name in PARAMETERS:
            found = re.search(rf"^@{re.escape(path)}\[{name}\]\s*=\s*(\S+)", output, re.M | re.I)
            values[path][name] = float(found.group(1)) if found else 0.0
    return values


def poles(text, devices, values, sizes):
    nets = {net for device in devices if device[0] for net in device[2:]}
    nodes = [node for node in POLE_NODES if node in nets]
    conductance, capacitance = matrices(devices, values, nodes)
    capacitance[nodes.index("pd"), nodes.index("pd")] += 262.5e-15
    result = {}
    for position, node in enumerate(nodes):
        g, c = conductance[position, position], capacitance[position, position]
        result[POLE_NODES[node]] = {"g_ns": g * 1e9, "c_ff": c * 1e15, "pole_khz": g / (2 * math.pi * c) / 1e3}
    if sizes is not None:
        pair = [nodes.index("pd"), nodes.index("xpix.xxamp.xin.vg"), nodes.index("xpix.xxamp.xin.vs")]
        g2, c2 = conductance[np.ix_(pair, pair)], capacitance[np.ix_(pair, pair)]
        roots = np.linalg.eigvals(-np.linalg.solve(c2, g2))
        result["input loop"] = {"roots_khz": sorted(float(abs(root)) / (2 * math.pi) / 1e3 for root in roots),
                                "damping": float(-roots.real.max() / abs(roots).max()) if np.iscomplex(roots).any()
                                else 1.0}

    # estimate of the response: the PD and VG pair, then one pole a node
    def response(f):
        s = 2j * math.pi * f
        if sizes is None:
            value = 1 / (1 + s / (2 * math.pi * result["PD"]["pole_khz"] * 1e3))
        else:
            # cascode current over its DC value, the rest of the detector current charging PD
            value = g2[0] @ np.linalg.solve(g2 + s * c2, [1, 0, 0]) / (g2[0] @ np.linalg.solve(g2, [1, 0, 0]))
        for name in ("G1", "n1", "n2", "A"):
            if name not in result:
                continue
            value = value / (1 + s / (2 * math.pi * result[name]["pole_khz"] * 1e3))
        return abs(value)
    grid = np.logspace(2, 8, 3000)
    gains = np.array([response(f) for f in grid])
    below = np.nonzero(gains < gains[0] / math.sqrt(2))[0]
    result["estimate_khz"] = float(grid[below[0]] / 1e3) if below.size else None
    return result


def run_all(attempts):
    decks = landed()
    bias = block(decks["bandwidth"], "dap_bias")
    jobs = []
    for attempt in attempts:
        sizes = ATTEMPTS[attempt]
        for corner in CORNERS:
            title = f"{attempt} attempt, regulated input study at {corner}"
            base = SCRATCH / attempt / corner
            for bench in ("gain", "supply", "powerup", "m2_loop"):
                deck = corner_header(circuit(decks[bench], sizes, bias), f"{bench} bench, {title}", corner)
                jobs.append((attempt, corner, bench, base / bench, deck))
            supply = corner_header(circuit(decks["supply"], sizes, bias), f"supply bench at 1.0 V, {title}", corner)
            jobs.append((attempt, corner, "supply_1v", base / "supply_1v", supply.replace(".param vdd=" + str(
                CORNERS[corner][1]), ".param vdd=1.0")))
            if sizes is not None:
                deck = local_loop(circuit(decks["m2_loop"], sizes, bias), sizes)
                jobs.append((attempt, corner, "input_loop", base / "input_loop",
                             corner_header(deck, f"input loop bench, {title}", corner)))
            text = corner_header(circuit(decks["bandwidth"], sizes, bias), f"bandwidth bench, {title}", corner)
            devices = flatten(text, "dap_amp", "xpix.xxamp.", ["vdd", "0", "pd", "xpix.a", "vbp"], [])
            devices = flatten(text, "dap_load", "xpix.xxload.", ["xpix.a", "0"], devices)
            devices = flatten(text, "dap_comp", "xpix.xxcomp.", ["vdd", "0", "xpix.a", "vref", "vbp", "out"],
                              devices)
            jobs.append((attempt, corner, "bandwidth", base / "bandwidth",
                         (bandwidth_deck(text, devices, sizes is not None), devices, text)))
            if sizes is not None:
                jobs.append((attempt, corner, "bandwidth_split", base / "bandwidth_split", split_bias(text)))
            for seed in SEEDS if sizes is not None else ():
                for bench in ("gain", "threshold"):
                    deck = corner_header(circuit(decks[bench], sizes, bias), f"{bench} bench, {title}, seed {seed}",
                                         corner, seed)
                    jobs.append((attempt, corner, f"{bench}_mc", base / f"{bench}_{seed}", deck))

    def work(job):
        attempt, corner, bench, folder, deck = job
        if bench == "bandwidth":
            deck, devices, text = deck
            output = ngspice(folder, deck)
            values = read_values(output, devices)
            found = figures(output, ("f3db_khz", "f3db_gate_khz", "noise_1k_fa", "noise_rms_pa"))
            found["poles"] = poles(text, devices, values, ATTEMPTS[attempt])
            found["op"] = {key: value for key, value in values.items() if ".xin." in key or "xm1a" in key}
            return job[:3], found
        output = ngspice(folder, deck)
        names = {"gain": ("gain", "gain_1n", "gain_3n", "gain_30n", "gain_100n"), "supply": ("idd_ua",),
                 "supply_1v": ("idd_ua",), "powerup": ("gain_1n", "gain_10n"),
                 "m2_loop": ("dc_gain_db_1n", "ugf_khz_1n", "phase_margin_1n", "dc_gain_db_100n",
                             "ugf_khz_100n", "phase_margin_100n"),
                 "input_loop": ("dc_gain_db_1n", "ugf_khz_1n", "phase_margin_1n", "dc_gain_db_100n",
                                "ugf_khz_100n", "phase_margin_100n"),
                 "bandwidth_split": ("f3db_khz", "f3db_gate_khz"), "gain_mc": ("gain",), "threshold_mc": ("ratio",)}[bench]
        return job[:3], figures(output, names)

    results = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        for (attempt, corner, bench), found in pool.map(work, jobs):
            entry = results.setdefault(attempt, {}).setdefault(corner, {})
            if bench.endswith("_mc"):
                entry.setdefault(bench, []).append(found[next(iter(found))])
            else:
                entry[bench] = found
    for attempt in results.values():
        for entry in attempt.values():
            for bench in ("gain_mc", "threshold_mc"):
                samples = [value for value in entry.get(bench, []) if value is not None]
                entry[bench] = {"samples": len(samples), "mean": float(np.mean(samples)) if samples else None,
                                "sigma_over_mean": float(np.std(samples, ddof=1) / np.mean(samples))
                                if len(samples) > 1 else None}
    return results


def run_split(attempts):
    """The own-bias-line decks alone, for a quick look at the comparator's coupling through VBP."""
    decks = landed()
    bias = block(decks["bandwidth"], "dap_bias")
    found = {}
    for attempt in attempts:
        for corner in CORNERS:
            text = corner_header(circuit(decks["bandwidth"], ATTEMPTS[attempt], bias),
                                 f"bandwidth bench, {attempt} attempt, own bias line at {corner}", corner)
            output = ngspice(SCRATCH / attempt / corner / "bandwidth_split", split_bias(text))
            found.setdefault(attempt, {})[corner] = figures(output, ("f3db_khz", "f3db_gate_khz"))
    return found


if __name__ == "__main__":
    if sys.argv[1:2] == ["split"]:
        path = HERE / "results.json"
        merged = json.loads(path.read_text())
        for attempt, corners in run_split(sys.argv[2:]).items():
            for corner, figures_found in corners.items():
                merged[attempt][corner]["bandwidth_split"] = figures_found
        path.write_text(json.dumps(merged, indent=1, sort_keys=True) + "\n")
        sys.exit()
    chosen = sys.argv[1:] or list(ATTEMPTS)
    found = run_all(chosen)
    path = HERE / "results.json"
    merged = json.loads(path.read_text()) if path.is_file() else {}
    merged.update(found)
    path.write_text(json.dumps(merged, indent=1, sort_keys=True) + "\n")

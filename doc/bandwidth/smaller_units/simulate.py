import argparse
import json
import math
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dapsim import kit, netlist, spice
from dapsim.pixel import cells

from variants import VARIANTS, sizes_of

BENCHES = kit.ROOT / "build" / "netlist" / "benches"
SCRATCH = Path("/tmp/bw_smaller_units")
CORNERS = {corner.name: corner for corner in kit.read_corners(kit.LIMITS)}
HOT = kit.Corner("ff_hot", "ff", 0.95, 85.0)
SEEDS = range(1001, 1041)
RUNS_AT_ONCE = 3      # ngspice runs in flight, one thread each
VALUE = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")

# DEVICES BY NODE
# Each entry is (device path under xpix, model, terminals on the node).
MIRROR1 = "xxamp.xx1."
MIRROR2 = "xxamp.xx2."
NODES = {
    "PD": [(MIRROR1 + "xm1a", "pmos", "gd")]
          + [(MIRROR1 + f"xm1b{index}", "pmos", "g") for index in range(1, 5)]
          + [(MIRROR1 + f"xm1t{index}", "pmos", "g") for index in range(1, 5)],
    "n1": [(MIRROR2 + "xm3a", "nmos", "gd")]
          + [(MIRROR2 + f"xm3b{index}", "nmos", "g") for index in range(1, 5)]
          + [(MIRROR1 + f"xm1b{index}", "pmos", "d") for index in range(1, 5)]
          + [("xxamp.xxpair.xmpy1", "pmos", "g"), ("xxamp.xxpair.xmpy2", "pmos", "g")],
    "n2": [("xxamp.xx3.xm5a", "pmos", "gd")]
          + [(f"xxamp.xx3.xm5b{index}", "pmos", "g") for index in range(1, 5)]
          + [(MIRROR2 + f"xmc{index}x4", "nmos", "d") for index in range(1, 5)],
    "A": [("xxload.xm7a", "nmos", "gd")]
         + [(f"xxamp.xx3.xm5b{index}", "pmos", "d") for index in range(1, 5)]
         + [(f"xxcomp.xxpair.xminp{index}", "pmos", "g") for index in range(1, 3)],
}
DRIVER = {"PD": MIRROR1 + "xm1a", "n1": MIRROR2 + "xm3a", "n2": "xxamp.xx3.xm5a", "A": "xxload.xm7a"}
PARAMETERS = ("gm", "gds", "cgg", "cdd", "cgd", "cdg", "cjd")


def device(path, model):
    return f"@n.xpix.{path}.nsg13_lv_{model}"


def subcircuits(sizes):
    return "".join(netlist.subckt(cell) for cell in cells.all_cells(sizes).values())


def with_control(bench, control):
    text = (BENCHES / f"{bench}.sp").read_text()
    return re.sub(r"\.control.*?\.endc", lambda _: control.strip(), text, flags=re.S)


# BANDWIDTH, POLES AND NOISE
def response_control():
    probes = sorted({(path, model) for entries in NODES.values() for path, model, _ in entries})
    lines = [".control", "option reltol=1e-4", "op"]
    for path, model in probes:
        name = path.replace(".", "_")
        for parameter in PARAMETERS:
            lines.append(f"let {name}_{parameter} = {device(path, model)}[{parameter}]")
            lines.append(f"print {name}_{parameter}")
    lines += ["let vpd = v(PD)", "print vpd", "let va = v(xpix.A)", "print va",
              "ac dec 100 1 100meg",
              "let level = vdb(xpix.A)[0] - 3",
              "meas ac f3db when vdb(xpix.A)=$&level fall=1",
              "let pd_level = vdb(PD)[0] - 3",
              "meas ac pd_f3db when vdb(PD)=$&pd_level fall=1",
              "let gain_ohm = mag(v(xpix.A))[0]",
              "print gain_ohm",
              # The noise sweep starts on a 20-per-decade grid at 1 Hz, so point 60 is exactly 1 kHz, and
              # it stops at the measured bandwidth, so its total is the RMS over 1 Hz to f3db.
              "noise v(xpix.A) Idet dec 20 1 $&f3db 1",
              "setplot noise1",
              "let in_1k = inoise_spectrum[60]",
              "let freq_1k = frequency[60]",
              "print in_1k freq_1k",
              "setplot noise2",
              "print inoise_total",
              ".endc"]
    return "\n".join(lines)


def poles(values):
    """Pole of each node in Hz, from the driving diode's gm and gds and the summed node capacitance."""
    found = {}
    for node, entries in NODES.items():
        capacitance = 0.0
        for path, _, terminals in entries:
            get = lambda parameter: values[f"{path.replace('.', '_')}_{parameter}"]
            if terminals == "g":
                capacitance += get("cgg")
            elif terminals == "d":
                capacitance += get("cdd") + get("cjd")
            else:
                capacitance += get("cgg") + get("cdd") - get("cgd") - get("cdg") + get("cjd")
        if node == "PD":
            capacitance += 2.625e-13
        driver = DRIVER[node].replace(".", "_")
        conductance = values[f"{driver}_gm"] + values[f"{driver}_gds"]
        found[node] = {"gm": conductance, "cap": capacitance, "pole": conductance / (2 * math.pi * capacitance)}
    return found


# RUNS
def run(job):
    name, text = job
    folder = SCRATCH / "runs" / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.spiceinit_text())
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / "log.txt").write_text(result.stdout + result.stderr)
    values = {}
    for line in result.stdout.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return name, values


def jobs_for(variant, what):
    sizes = sizes_of(variant)
    subckts = subcircuits(sizes)
    jobs = []
    if what == "nominal":
        for corner in CORNERS.values():
            for bench in ("gain", "supply", "powerup", "m2_loop"):
                jobs.append((f"{variant}_{bench}_{corner.name}",
                             netlist.flat_deck((BENCHES / f"{bench}.sp").read_text(), corner, subckts)))
            jobs.append((f"{variant}_response_{corner.name}",
                         netlist.flat_deck(with_control("bandwidth", response_control()), corner, subckts)))
        for bench in ("gain", "powerup"):
            jobs.append((f"{variant}_{bench}_ff_hot",
                         netlist.flat_deck((BENCHES / f"{bench}.sp").read_text(), HOT, subckts)))
    else:
        for corner in CORNERS.values():
            for bench in ("gain", "threshold"):
                text = (BENCHES / f"{bench}.sp").read_text()
                if bench == "gain":
                    # only the 10 nA point, the one the mismatch row reads
                    text = with_control("gain", ".control\noption reltol=1e-4\nop\nlet gain = i(Vsense) / 1e-08\n"
                                                "print gain\n.endc")
                for seed in SEEDS:
                    jobs.append((f"{variant}_mc_{bench}_{corner.name}_{seed}",
                                 netlist.flat_deck(text, corner, subckts, mismatch=True, seed=seed)))
    return jobs


def summarize(variant, results, what):
    summary = {}
    if what == "nominal":
        for corner in [*CORNERS, "ff_hot"]:
            row = {}
            for bench in ("gain", "supply", "powerup", "m2_loop", "response"):
                values = results.get(f"{variant}_{bench}_{corner}")
                if values is None:
                    continue
                row[bench] = {key: value for key, value in values.items() if not key.startswith("xx")}
                if bench == "response" and "f3db" in values:
                    row["poles"] = poles(values)
            summary[corner] = row
    else:
        for corner in CORNERS:
            for bench, figure in (("gain", "gain"), ("threshold", "ratio")):
                samples = [results[f"{variant}_mc_{bench}_{corner}_{seed}"].get(figure) for seed in SEEDS]
                samples = [value for value in samples if value is not None]
                entry = {"samples": len(samples)}
                if len(samples) > 1:
                    mean = statistics.mean(samples)
                    entry.update(mean=mean, sigma_over_mean=statistics.stdev(samples) / mean)
                summary[f"{corner}_{bench}"] = entry
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=("nominal", "mismatch"))
    parser.add_argument("variants", nargs="+", choices=sorted(VARIANTS))
    args = parser.parse_args(argv)
    jobs = [job for variant in args.variants for job in jobs_for(variant, args.what)]
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        results = dict(pool.map(run, jobs))
    for variant in args.variants:
        summary = summarize(variant, results, args.what)
        path = Path(__file__).parent / "figures" / f"{variant}_{args.what}.json"
        path.parent.mkdir(exist_ok=True)
        path.write_text(json.dumps(summary, indent=1, sort_keys=True) + "\n")
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())

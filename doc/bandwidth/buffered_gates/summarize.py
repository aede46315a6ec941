import json
import math
from pathlib import Path

import numpy as np

from buffered import ATTEMPTS, HERE, SCRATCH

CDET = 262.5e-15
CCOMP = 1.5e-15             # MIM capacitance per um2, nominal
CORNERS = ("tt", "ss", "ff")

results = json.loads((HERE / "results.json").read_text())
path = HERE / "results_mc.json"
monte_carlo = json.loads(path.read_text()) if path.exists() else {}


def op(values, name, quantity):
    return abs(values[f"op_{name}_{quantity}"])


def own(values, name, terminals):
    """Capacitance of a node that holds the given terminals of one device."""
    total = sum(op(values, name, f"c{terminal}{terminal}") for terminal in terminals)
    for first in terminals:
        for second in terminals:
            if first != second:
                total -= values[f"op_{name}_c{first}{second}"]
    return total


def khz(conductance, capacitance):
    return conductance / (2 * math.pi * capacitance) / 1e3


def second_order(unity, pole):
    """-3 dB of 1 / (1 + s / wu + s^2 / (wu wp)), in the units of its arguments."""
    grid = np.logspace(-2, 2, 20000) * unity
    s = 1j * grid
    response = np.abs(1 / (1 + s / unity + s ** 2 / (unity * pole)))
    return grid[np.argmax(response < 1 / math.sqrt(2))]


def poles(attempt, corner):
    values = results[f"{attempt}_bandwidth_{corner}"]
    sizes = ATTEMPTS.get(attempt)
    gm1 = op(values, "m1a", "gm")
    rows = {}
    if attempt == "landed":
        c_pd = CDET + 9 * op(values, "m1a", "cgg") + own(values, "m1a", "d") + op(values, "m1a", "cjd")
        rows["PD"] = (gm1, c_pd, khz(gm1, c_pd), None)
    else:
        gmf, helper = op(values, "m1f", "gm"), sizes["helper"] * gm1
        gain = gmf / (gmf + op(values, "m1f", "gds") + op(values, "m1s", "gds") + helper)
        c_pd = CDET + own(values, "m1a", "d") + op(values, "m1a", "cjd") + op(values, "m1f", "cgd")
        c_g1 = ((9 + sizes["helper"]) * op(values, "m1a", "cgg") + op(values, "m1f", "css")
                + own(values, "m1s", "d") + op(values, "m1s", "cjd"))
        rows["PD"] = (gm1 * gain, c_pd, khz(gm1 * gain, c_pd), None)
        rows["G1"] = (gmf + helper, c_g1, khz(gmf + helper, c_g1), None)
    gm3 = op(values, "m3a", "gm")
    buffered = attempt != "landed" and sizes["buffer2"]
    if buffered:
        gmf2, gmb2 = op(values, "m3f", "gm"), op(values, "m3f", "gmb")
        gsink = sizes["sink"] * op(values, "m3s1", "gm")
        gain2 = gmf2 / (gmf2 + gmb2 + gsink)
        width, length = sizes["ccomp"]
        c_n1 = (width * length * CCOMP + own(values, "m3a", "d") + op(values, "m3a", "cjd")
                + op(values, "m3f", "cgd") + 4 * op(values, "m1a", "cjd"))
        c_g2 = (5 * op(values, "m3a", "cgg") + sizes["sink"] * own(values, "m3s1", "gd")
                + op(values, "m3f", "css") + op(values, "m3f", "cjs"))
        rows["n1"] = (gm3 * gain2, c_n1, khz(gm3 * gain2, c_n1), None)
        rows["G2"] = (gmf2 + gmb2 + gsink, c_g2, khz(gmf2 + gmb2 + gsink, c_g2), None)
    else:
        c_n1 = 4 * op(values, "m3a", "cgg") + own(values, "m3a", "gd") + op(values, "m3a", "cjd")
        rows["n1"] = (gm3, c_n1, khz(gm3, c_n1), None)
    gm5 = op(values, "m5a", "gm")
    c_n2 = 4 * op(values, "m5a", "cgg") + own(values, "m5a", "gd") + op(values, "m5a", "cjd")
    rows["n2"] = (gm5, c_n2, khz(gm5, c_n2), None)

    # expected -3 dB of the chain, node A left out
    if attempt == "landed":
        first = rows["PD"][2]
        stage1 = lambda f: 1 / (1 + 1j * f / first)
    else:
        unity, pole = rows["PD"][2], rows["G1"][2]
        first = second_order(unity, pole)
        stage1 = lambda f: 1 / (1 + 1j * f / unity - f ** 2 / (unity * pole))
    if buffered:
        unity2, pole2 = rows["n1"][2], rows["G2"][2]
        stage2 = lambda f: 1 / (1 + 1j * f / unity2 - f ** 2 / (unity2 * pole2))
    else:
        stage2 = lambda f: 1 / (1 + 1j * f / rows["n1"][2])
    grid = np.logspace(0, 4, 40000)          # kHz, like the poles
    chain = np.abs(stage1(grid) * stage2(grid) / (1 + 1j * grid / rows["n2"][2]))
    expected = grid[np.argmax(chain < 1 / math.sqrt(2))]
    return rows, first, expected, values


def noise(attempt, corner, bandwidth):
    path = SCRATCH / f"{attempt}_noise_{corner}" / "inoise.txt"
    if not path.exists():
        return None, None
    data = np.loadtxt(path)
    frequency, density = data[:, 0], data[:, 1]
    at_1k = float(np.exp(np.interp(math.log(1e3), np.log(frequency), np.log(density))))
    band = (frequency >= 1) & (frequency <= bandwidth)
    rms = math.sqrt(np.trapezoid(density[band] ** 2, frequency[band]))
    return at_1k, rms


def sigma(attempt, bench, corner, key):
    samples = [values[key] for tag, values in monte_carlo.items()
               if tag.startswith(f"{attempt}_{bench}_{corner}_") and key in values]
    if len(samples) < 2:
        return None, 0
    samples = np.array(samples)
    return samples.std(ddof=1) / samples.mean(), len(samples)


def headroom(attempt, corner):
    log = SCRATCH / f"{attempt}_headroom_{corner}" / "log.txt"
    if not log.exists():
        return []
    pairs = {}
    for line in log.read_text().splitlines():
        if "[vds" in line and "=" in line:
            name, value = line.split("=")
            device, quantity = name.strip()[3:].split(".nsg13")[0], name.split("[")[1].split("]")[0]
            pairs.setdefault(device, {})[quantity] = float(value)
    return sorted((abs(item["vds"]) - item["vdss"], device) for device, item in pairs.items())


def main():
    for attempt in ("landed", "a1", "a1m", "a2"):
        print(f"== {attempt}")
        for corner in CORNERS:
            if f"{attempt}_bandwidth_{corner}" not in results:
                continue
            rows, first, expected, values = poles(attempt, corner)
            measured = results[f"{attempt}_bandwidth_{corner}"]
            print(f"{corner}: measured {measured['f3db_khz']:.1f} kHz, chain expected {expected:.1f} kHz; "
                  f"first stage expected {first:.1f}, measured at the gate bus "
                  f"{measured.get('f3db_g1_khz', float('nan')):.1f} kHz")
            for node, (conductance, capacitance, pole, _) in rows.items():
                print(f"   {node}: {conductance * 1e9:.0f} nS, {capacitance * 1e15:.0f} fF, {pole:.0f} kHz")
            voltages = {key: value for key, value in measured.items() if key.startswith("v(")}
            print("   " + ", ".join(f"{key} {value:.3f}" for key, value in voltages.items()))
            gain = results.get(f"{attempt}_gain_{corner}", {})
            print("   gain " + ", ".join(f"{key[5:]} {value:.2f}" for key, value in gain.items()))
            supply = results.get(f"{attempt}_supply_{corner}", {}).get("idd_ua")
            print(f"   supply {supply} uA")
            density, rms = noise(attempt, corner, measured["f3db"])
            if density:
                print(f"   noise {density * 1e15:.1f} fA/rtHz at 1 kHz, {rms * 1e12:.2f} pA rms from 1 Hz to "
                      f"{measured['f3db_khz']:.0f} kHz")
            for bench, key in (("gain10", "gain_10n"), ("threshold", "ratio")):
                value, count = sigma(attempt, bench, corner, key)
                if value is not None:
                    print(f"   {bench} sigma/mean {value * 100:.2f}% over {count}")
            for loop in ("loop1", "loop2", "loopm2"):
                item = results.get(f"{attempt}_{loop}_{corner}")
                if item:
                    print(f"   {loop}: 1 nA {item['phase_margin_1n']:.1f} deg at {item['ugf_khz_1n']:.1f} kHz, "
                          f"100 nA {item['phase_margin_100n']:.1f} deg at {item['ugf_khz_100n']:.1f} kHz")
            item = results.get(f"{attempt}_powerup_{corner}")
            if item:
                print(f"   powerup 1 nA {item['gain_1n']:.2f}, 10 nA {item['gain_10n']:.2f}")
        for corner in ("hot", "cold"):
            gain = results.get(f"{attempt}_gain_{corner}")
            if gain:
                print(f"{corner}: gain " + ", ".join(f"{key[5:]} {value:.2f}" for key, value in gain.items()))
            margins = headroom(attempt, corner)
            if margins:
                short = [f"{device} {margin * 1e3:.0f}" for margin, device in margins if margin < 0]
                print(f"   under VDSsat (mV): {', '.join(short)}")


if __name__ == "__main__":
    main()

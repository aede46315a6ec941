import json
from pathlib import Path

RESULTS = json.loads((Path(__file__).resolve().parent / "results.json").read_text())
CORNERS = ("tt", "ss", "ff")


def number(value, digits=1, scale=1.0):
    return "not measured" if value is None else f"{value * scale:.{digits}f}"


def row(*cells):
    print("| " + " | ".join(str(cell) for cell in cells) + " |")


def main():
    for attempt, data in RESULTS.items():
        print(f"\n## {attempt}\n")
        row("Corner", "Bandwidth (kHz)", "Own bias line (kHz)", "Estimate (kHz)", "Gate -3 dB (kHz)",
            "Supply (uA)", "Supply at 1.0 V (uA)", "Noise at 1 kHz (fA/rtHz)", "Noise RMS (pA)")
        row(*["---"] * 9)
        for corner in CORNERS:
            entry = data[corner]
            band = entry["bandwidth"]
            row(corner, number(band["f3db_khz"]), number(entry.get("bandwidth_split", {}).get("f3db_khz")),
                number(band["poles"]["estimate_khz"]), number(band["f3db_gate_khz"]),
                number(entry["supply"]["idd_ua"], 3), number(entry["supply_1v"]["idd_ua"], 3),
                number(band["noise_1k_fa"]), number(band["noise_rms_pa"], 2))
        print()
        row("Corner", "1 nA", "3 nA", "10 nA", "30 nA", "100 nA", "Power-up 1 nA", "Power-up 10 nA")
        row(*["---"] * 8)
        for corner in CORNERS:
            gain, power = data[corner]["gain"], data[corner]["powerup"]
            row(corner, *(number(gain[name], 2) for name in ("gain_1n", "gain_3n", "gain", "gain_30n", "gain_100n")),
                number(power["gain_1n"], 2), number(power["gain_10n"], 2))
        print()
        row("Corner", "Input loop PM 1 nA", "Input loop PM 100 nA", "Input loop UGF 1/100 nA (kHz)",
            "Mirror 2 loop PM 1 nA", "Mirror 2 loop PM 100 nA", "Gain sigma/mean", "Threshold sigma/mean")
        row(*["---"] * 8)
        for corner in CORNERS:
            entry = data[corner]
            loop, mirror = entry.get("input_loop", {}), entry["m2_loop"]
            gain_mc, threshold_mc = entry.get("gain_mc", {}), entry.get("threshold_mc", {})
            ugf = "not run" if not loop else f"{number(loop['ugf_khz_1n'], 0)} / {number(loop['ugf_khz_100n'], 0)}"
            row(corner, number(loop.get("phase_margin_1n")) if loop else "not run",
                number(loop.get("phase_margin_100n")) if loop else "not run", ugf,
                number(mirror["phase_margin_1n"]), number(mirror["phase_margin_100n"]),
                number(gain_mc.get("sigma_over_mean"), 2, 100) + "%" if gain_mc.get("samples") else "not run",
                number(threshold_mc.get("sigma_over_mean"), 2, 100) + "%" if threshold_mc.get("samples") else "not run")
        print()
        row("Corner", "Node", "Conductance (nS)", "Capacitance (fF)", "Pole (kHz)")
        row(*["---"] * 5)
        for corner in CORNERS:
            poles = data[corner]["bandwidth"]["poles"]
            for node in ("PD", "VG", "G1", "n1", "n2", "A"):
                if node in poles:
                    value = poles[node]
                    row(corner, node, number(value["g_ns"], 0), number(value["c_ff"], 1), number(value["pole_khz"], 1))
        samples = {corner: data[corner].get("gain_mc", {}).get("samples") for corner in CORNERS}
        print(f"\nMonte Carlo samples that converged: {samples}")


if __name__ == "__main__":
    main()

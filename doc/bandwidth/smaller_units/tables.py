import json
import sys
from pathlib import Path

from variants import VARIANTS

FIGURES = Path(__file__).parent / "figures"
CORNERS = ("tt", "ss", "ff")


def load(variant, what):
    path = FIGURES / f"{variant}_{what}.json"
    return json.loads(path.read_text()) if path.is_file() else None


def number(value, digits, scale=1.0):
    return "not measured" if value is None else f"{value * scale:.{digits}f}"


def percent(value):
    return "not measured" if value is None else f"{value:.2%}"


def main():
    print("| Variant | Corner | f3db (kHz) | PD (kHz) | PD node measured (kHz) | n1 (kHz) | n2 (kHz) | A (kHz) "
          "| Supply (uA) | Noise at 1 kHz (fA/rtHz) | Noise RMS, 1 Hz to f3db (pA) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for variant in VARIANTS:
        nominal = load(variant, "nominal")
        for corner in CORNERS:
            row = nominal[corner]
            response, poles = row["response"], row.get("poles", {})
            pole = lambda node: number(poles.get(node, {}).get("pole"), 1, 1e-3)
            print(f"| {variant} | {corner} | {number(response.get('f3db'), 1, 1e-3)} | {pole('PD')} | "
                  f"{number(response.get('pd_f3db'), 1, 1e-3)} | {pole('n1')} | {pole('n2')} | {pole('A')} | "
                  f"{number(row['supply'].get('idd_ua'), 3)} | {number(response.get('in_1k'), 0, 1e15)} | "
                  f"{number(response.get('inoise_total'), 1, 1e12)} |")
    print()
    print("| Variant | Corner | C at PD (fF) | gm at PD (nS) | C at n1 (fF) | gm at n1 (nS) | C at n2 (fF) | gm at n2 (nS) "
          "| C at A (fF) | gm at A (nS) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for variant in VARIANTS:
        nominal = load(variant, "nominal")
        for corner in CORNERS:
            poles = nominal[corner]["poles"]
            cells = " | ".join(f"{poles[node]['cap'] * 1e15:.0f} | {poles[node]['gm'] * 1e9:.0f}"
                               for node in ("PD", "n1", "n2", "A"))
            print(f"| {variant} | {corner} | {cells} |")
    print()
    print("| Variant | Corner | 1 nA | 3 nA | 10 nA | 30 nA | 100 nA | Power-up 1 nA | Power-up 10 nA |")
    print("|---|---|---|---|---|---|---|---|---|")
    for variant in VARIANTS:
        nominal = load(variant, "nominal")
        for corner in (*CORNERS, "ff_hot"):
            gain, powerup = nominal[corner]["gain"], nominal[corner]["powerup"]
            figures = [gain.get(key) for key in ("gain_1n", "gain_3n", "gain", "gain_30n", "gain_100n")]
            figures += [powerup.get("gain_1n"), powerup.get("gain_10n")]
            print(f"| {variant} | {corner} | " + " | ".join(number(value, 2) for value in figures) + " |")
    print()
    print("| Variant | Corner | Loop PM at 1 nA (deg) | UGF at 1 nA (kHz) | Loop PM at 100 nA (deg) | UGF at 100 nA (kHz) |")
    print("|---|---|---|---|---|---|")
    for variant in VARIANTS:
        nominal = load(variant, "nominal")
        for corner in CORNERS:
            loop = nominal[corner]["m2_loop"]
            print(f"| {variant} | {corner} | {number(loop.get('phase_margin_1n'), 1)} | {number(loop.get('ugf_khz_1n'), 1)} "
                  f"| {number(loop.get('phase_margin_100n'), 1)} | {number(loop.get('ugf_khz_100n'), 1)} |")
    print()
    print("| Variant | Corner | Gain sigma/mean | Predicted | Threshold sigma/mean | Predicted | Samples |")
    print("|---|---|---|---|---|---|---|")
    for variant in VARIANTS:
        mismatch, prediction = load(variant, "mismatch"), load(variant, "prediction")
        for corner in CORNERS:
            gain = (mismatch or {}).get(f"{corner}_gain", {})
            threshold = (mismatch or {}).get(f"{corner}_threshold", {})
            print(f"| {variant} | {corner} | {percent(gain.get('sigma_over_mean'))} | "
                  f"{prediction[corner]['sigma'] * 100:.2f}% | {percent(threshold.get('sigma_over_mean'))} | "
                  f"{prediction[corner]['threshold_sigma'] * 100:.2f}% | "
                  f"{gain.get('samples', 0)}, {threshold.get('samples', 0)} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import json
import sys
from pathlib import Path

from dapsim import kit
from dapsim.pixel import sizing

from variants import VARIANTS, sizes_of


def main():
    corners = kit.read_corners(kit.LIMITS)
    tables = sizing.load_tables(corners)
    models = sizing.mismatch_models()
    for variant in VARIANTS:
        sizes = sizes_of(variant)
        points = sizing.evaluate(corners, tables, sizes, models)
        checks = sizing.amplifier_checks(tables, sizes)
        found = {"sizes": sizes, "misses": sizing.feasible(points, checks),
                 "checks": {label: check["gain"] for label, check in checks.items()}}
        for name, point in points.items():
            found[name] = {"gain": point["gain"], "e": point["e"], "sigma": point["sigma"],
                           "threshold_sigma": point["threshold_sigma"], "pd_pole": point["pd_pole"],
                           "stage_sigma": point["stage_sigma"], "threshold_shares": point["threshold_shares"],
                           "ends": {label: end.get("gain") for label, end in point["ends"].items()}}
        path = Path(__file__).parent / "figures" / f"{variant}_prediction.json"
        path.parent.mkdir(exist_ok=True)
        path.write_text(json.dumps(found, indent=1, sort_keys=True) + "\n")
        print(path)
        for name in ("tt", "ss", "ff"):
            print(f"  {name}: sigma {found[name]['sigma']:.2%}, threshold sigma {found[name]['threshold_sigma']:.2%}, "
                  f"PD pole {found[name]['pd_pole'] / 1e3:.1f} kHz")
        for miss in found["misses"]:
            print(f"  miss: {miss}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

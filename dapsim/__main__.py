import importlib
import sys

from . import kit, spice

STEPS = {
    "kit": "dapsim.kit",
    "tables": "dapsim.tables",
    "pelgrom": "dapsim.pelgrom",
    "detector": "dapsim.pixel.detector",
    "size": "dapsim.pixel.sizing",
    "size-ldo": "dapsim.ldo.sizing",
    "prediction": "dapsim.pixel.prediction",
    "report": "dapsim.pixel.report",
    "netlist": "dapsim.pixel.benches",
    "layout": "dapsim.pixel.layout",
    "check": "dapsim.layout.check",
    "rules": "dapsim.rules",
    "deck": "dapsim.deck",
    "model": "dapsim.pixel.model",
    "datasheet": "dapsim.pixel.datasheet",
    "views": "dapsim.views",
    "crossings": "dapsim.crossings",
}


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] not in STEPS:
        print(f"usage: python3 -m dapsim {{{','.join(STEPS)}}} [ARGS]", file=sys.stderr)
        return 2
    try:
        kit.check_pdk()
        spice.worker_cap()
    except (kit.KitError, spice.SpiceError) as error:
        print(f"dapsim {argv[0]}: {error}", file=sys.stderr)
        return 1
    module = importlib.import_module(STEPS[argv[0]])
    try:
        return module.main(argv[1:]) or 0
    except KeyboardInterrupt:
        print(f"dapsim {argv[0]}: interrupted", file=sys.stderr)
        return 130


if __name__ == "__main__":
    sys.exit(main())

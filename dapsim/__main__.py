import importlib
import sys

STEPS = {
    "tables": "dapsim.tables",
    "pelgrom": "dapsim.pelgrom",
    "detector": "dapsim.detector",
    "size": "dapsim.sizing.pixel",
    "prediction": "dapsim.prediction",
    "report": "dapsim.report",
    "netlist": "dapsim.netlist",
    "layout": "dapsim.layout.cells",
}


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] not in STEPS:
        print(f"usage: python -m dapsim {{{','.join(STEPS)}}} [ARGS]", file=sys.stderr)
        return 2
    module = importlib.import_module(STEPS[argv[0]])
    return module.main(argv[1:]) or 0


if __name__ == "__main__":
    sys.exit(main())

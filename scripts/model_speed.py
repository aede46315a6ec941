"""Run time of a 5 x 5 page read on extracted pixels against the same read on the hand-over model."""
import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dapsim import kit, spice  # noqa: E402
from dapsim.pixel import benches, model  # noqa: E402
from dapsim.pixel import cells as cell_defs  # noqa: E402

SIDE = 5
LIT, DARK = 20e-9, 5e-9               # A, page currents
PAGE = 100e-6                         # s, each page is held this long
STEP = 0.1e-6                         # s, largest time step
EDGE = 1e-6                           # s, page change
SAMPLE = 0.9                          # share of a page after which the outputs are read
RUN_FOLDER = "model_speed"


class SpeedError(Exception):
    pass


def page(inverse=False):
    """Lit pixels of a checkerboard page, by (row, column)."""
    return {(row, column): ((row + column) % 2 == 0) != inverse for row in range(SIDE) for column in range(SIDE)}


def source(row, column):
    first, second = page()[(row, column)], page(inverse=True)[(row, column)]
    start, end = (LIT if first else DARK), (LIT if second else DARK)
    return f"pwl(0 {start:g} {PAGE:g} {start:g} {PAGE + EDGE:g} {end:g})"


def array_deck(cell, cells_text, cdet, osdi=None):
    lines = ["page read on 25 pixels", kit.header(kit.corner("tt")).rstrip(), cells_text.rstrip(),
             "VDD VDD 0 {vdd}", "Xvref 0 VREF dap_vref", "Xbias VDD VBP dap_bias",
             f"Iref VDD VREF {cell_defs.IREF:g}", f"Ibias VBP 0 {cell_defs.IBIAS:g}"]
    for row in range(SIDE):
        for column in range(SIDE):
            name = f"{row}{column}"
            lines += [f"Xpix{name} VDD 0 PD{name} VREF VBP OUT{name} {cell}", f"Idet{name} PD{name} 0 "
                      f"{source(row, column)}", f"Cdet{name} PD{name} 0 {cdet:.4g}"]
    control = [f"pre_osdi {osdi}"] if osdi else []
    control += ["option noinit", f"tran {STEP:g} {2 * PAGE:g} 0 {STEP:g}"]
    for index, when in enumerate((SAMPLE * PAGE, PAGE + SAMPLE * PAGE)):
        for row in range(SIDE):
            for column in range(SIDE):
                name = f"{row}{column}"
                control.append(f"meas tran out{index}_{name} find v(OUT{name}) at={when:g}")
    return "\n".join(lines + [".control", *control, ".endc", ".end"]) + "\n"


def errors(values, vdd):
    """Outputs on the wrong side of half the supply, over both pages."""
    count = 0
    for index, lit in enumerate((page(), page(inverse=True))):
        for (row, column), want in lit.items():
            key = f"out{index}_{row}{column}"
            if key not in values:
                raise SpeedError(f"the run printed no {key}")
            count += (values[key] > vdd / 2) != want
    return count


def run(name, deck, root):
    started = time.perf_counter()
    values = spice.run_one(spice.Job(name, deck, minutes=60), root)
    return time.perf_counter() - started, values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(kit.ROOT / "build" / "runs" / RUN_FOLDER))
    args = parser.parse_args(argv)
    osdi = kit.ROOT / "build" / "va" / "dap_pixel.osdi"
    wrapper = model.BUILT_VIEWS / f"{model.WRAPPER}.spice"
    pixel = model.EXTRACTED_DIR / "dap_pixel.spice"
    shared = [model.EXTRACTED_DIR / f"{cell}.spice" for cell in ("dap_vref", "dap_bias")]
    for path in (osdi, wrapper, pixel, *shared):
        if not path.is_file():
            print(f"model_speed: {path} does not exist; run make first", file=sys.stderr)
            return 1
    cdet = benches.detector_cap(cell_defs.load_sizes())
    shared_text = "".join(path.read_text() for path in shared)
    vdd = kit.corner("tt").vdd
    decks = {"extracted": array_deck("dap_pixel", pixel.read_text() + shared_text, cdet, osdi),
             "model": array_deck(model.WRAPPER, wrapper.read_text() + shared_text, cdet, osdi)}
    times = {}
    try:
        for name, deck in decks.items():
            times[name], values = run(f"page_{name}", deck, args.runs)
            print(f"{name}: {times[name]:.1f} s, {errors(values, vdd)} of 50 outputs wrong")
    except (SpeedError, spice.SpiceError) as error:
        print(f"model_speed: {error}", file=sys.stderr)
        return 1
    print(f"run time of 25 extracted pixels over 25 models: {times['extracted'] / times['model']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

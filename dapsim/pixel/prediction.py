import argparse
import json
import math
import sys
import time
from pathlib import Path

from .. import kit, netlist, records, spice
from . import benches, detector
from . import cells as cell_defs

PREDICTION_FILE = kit.ROOT / "build" / "sizing" / "prediction.json"
RESULT_FILE = kit.ROOT / "build" / "prediction" / "prediction.json"
RUNS = spice.RUNS / "prediction"
GENERATOR = "dapsim.pixel.prediction"

CORNERS = ("tt", "ss", "ff")
FIGURES = ("e", "sigma", "rms", "threshold_sigma")
TARGET = 64.0
SAMPLES = 40
SEED = spice.SEED          # sample i runs with seed SEED + i
FACTOR = 1.5
STANDARD_ERRORS = 3
RMS_TOLERANCE = 0.01       # relative, for rms against sqrt(e^2 + sigma^2)

PASS, MISS, UNDECIDED = "pass", "miss", "undecided"


class PredictionError(Exception):
    pass


# INPUTS

def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PredictionError(f"{where} is not a number: {value!r}")
    if not math.isfinite(value):
        raise PredictionError(f"{where} is {value}")
    return float(value)


def check_prediction(corners, names=CORNERS):
    """The e, sigma and rms of every corner, refused if absent, not finite or inconsistent."""
    if not isinstance(corners, dict):
        raise PredictionError(f"prediction corners are not a table: {corners!r}")
    checked = {}
    for name in names:
        row = corners.get(name)
        if not isinstance(row, dict):
            raise PredictionError(f"prediction has no corner {name}")
        missing = [figure for figure in FIGURES if figure not in row]
        if missing:
            raise PredictionError(f"prediction at {name} lacks {', '.join(missing)}")
        values = {figure: number(row[figure], f"prediction {name}.{figure}") for figure in FIGURES}
        for figure in ("sigma", "threshold_sigma"):
            if values[figure] <= 0:
                raise PredictionError(f"prediction {name}.{figure} is not positive: {values[figure]}")
        expected = math.hypot(values["e"], values["sigma"])
        if abs(values["rms"] - expected) > RMS_TOLERANCE * expected:
            raise PredictionError(f"prediction {name}.rms is {values['rms']:.6g}, "
                                  f"not sqrt(e^2 + sigma^2) = {expected:.6g}")
        checked[name] = values
    return checked


def check_sizes(sizes):
    if not isinstance(sizes, dict):
        raise PredictionError(f"sizes are not a table: {sizes!r}")
    unknown = sorted(set(sizes) - set(cell_defs.UNITS))
    missing = sorted(set(cell_defs.UNITS) - set(sizes))
    if unknown or missing:
        raise PredictionError(f"sizes: unknown units {unknown}, missing units {missing}")
    checked = {}
    for unit, size in sizes.items():
        if not isinstance(size, dict) or set(size) != {"w", "l"}:
            raise PredictionError(f"size of {unit} is not {{w, l}}: {size!r}")
        checked[unit] = {key: number(size[key], f"size {unit}.{key}") for key in ("w", "l")}
        if min(checked[unit].values()) <= 0:
            raise PredictionError(f"size of {unit} is not positive: {size!r}")
    return checked


def read_input(path=PREDICTION_FILE):
    """Sizes and per-corner prediction from the sizing step."""
    path = Path(path)
    if not path.is_file():
        raise PredictionError(f"prediction file {path} does not exist; run 'python3 -m dapsim size'")
    try:
        data = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise PredictionError(f"prediction file {path} is not valid JSON: {error}") from None
    if not isinstance(data, dict) or "sizes" not in data or "corners" not in data:
        raise PredictionError(f"prediction file {path} lacks sizes or corners")
    return check_sizes(data["sizes"]), check_prediction(data["corners"])


# DECKS

def free_of_mismatch(text, count):
    """Sets mm_ok=0 on every kit device line, and refuses a netlist where the count does not match."""
    lines, marked = [], 0
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and words[5] in kit.DEVICES:
            line += " mm_ok=0"
            marked += 1
        lines.append(line)
    if marked != count:
        raise PredictionError(f"marked {marked} device lines with mm_ok=0, the cells hold {count} devices")
    return "\n".join(lines) + "\n"


# The schematic's threshold decks sweep at the default vntol: at the extracted benches' 1 nV one of them met a
# singular matrix on an inner node of a mirror 2 cascode stack (ff, seed 1013).
BENCHES = {"gain": ("gain", benches.gain_bench),
           "threshold": ("ratio", lambda cdet: benches.threshold_bench(cdet, sweep_tolerance=""))}


def deck(corner, cells, cdet, seed=None, bench="gain"):
    """A bench on the mismatch models, drawn from seed, or with mismatch off where seed is None."""
    _, _, text = BENCHES[bench][1](cdet).partition("\n")
    subckts = "".join(netlist.subckt(cell) for cell in cells.values())
    if seed is None:
        label, options = "mismatch-free", ""
        subckts = free_of_mismatch(subckts, sum(len(cell.devices) for cell in cells.values()))
    else:
        label, options = f"seed {seed}", f".options seed={seed}\n"
    title = f"{bench} at {corner.name}, {label}, generated by {GENERATOR}"
    return f"{title}\n{kit.header(corner, mismatch=True)}{options}{subckts}{text}"


def job_name(corner_name, seed=None, bench="gain"):
    prefix = "prediction" if bench == "gain" else f"prediction_{bench}"
    return f"{prefix}_{corner_name}_" + ("free" if seed is None else f"seed{seed}")


def seeds(samples=SAMPLES, first=SEED):
    return [first + index for index in range(samples)]


# MEASUREMENT

def moments(values, free, what):
    """Checked values and mismatch-free value of one corner, with their mean and sample deviation."""
    if len(values) < 2:
        raise PredictionError(f"{len(values)} {what}s are too few for a sigma")
    values = [number(value, what) for value in values]
    free = number(free, f"mismatch-free {what}")
    if min(values + [free]) <= 0:
        raise PredictionError(f"a {what} is not positive")
    mean = sum(values) / len(values)
    deviation = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return values, free, mean, deviation


def statistics(gains, gain_free, target=TARGET):
    """Mean, relative sigma, RMS error about the target, and the systematic errors of one corner."""
    gains, gain_free, mean, deviation = moments(gains, gain_free, "gain")
    count = len(gains)
    return {"samples": count,
            "gain_free": gain_free,
            "mean": mean,
            "sigma": deviation / mean,
            "rms": math.sqrt(sum((gain / target - 1) ** 2 for gain in gains) / count),
            "e0": gain_free / target - 1,
            "e_mean": mean / target - 1,
            "standard_error": deviation / math.sqrt(count) / target,
            "gains": gains}


def threshold_statistics(ratios, ratio_free):
    """Mean and relative sigma of the threshold ratios of one corner, and the mismatch-free ratio."""
    ratios, ratio_free, mean, deviation = moments(ratios, ratio_free, "threshold ratio")
    return {"threshold_mean": mean, "threshold_sigma": deviation / mean, "threshold_free": ratio_free,
            "threshold_ratios": ratios}


def measure(sizes, cdet, names=CORNERS, samples=SAMPLES, first=SEED, root=RUNS, processes=None):
    """One ngspice job for each sample and bench and one mismatch-free job for each corner and bench, all in
    one pool."""
    cells = cell_defs.all_cells(check_sizes(sizes))
    # Every corner runs the same seeds, so the same sampled pixels are seen at each corner.
    sample_seeds = seeds(samples, first)
    jobs = []
    for name in names:
        corner = kit.corner(name)
        for bench, (figure, _) in BENCHES.items():
            for seed in [None] + sample_seeds:
                jobs.append(spice.Job(job_name(name, seed, bench), deck(corner, cells, cdet, seed, bench),
                                      expect=(figure,)))
    results = spice.run(jobs, root=root, processes=processes)

    measured = {}
    for name in names:
        gains = [results[job_name(name, seed)]["gain"] for seed in sample_seeds]
        measured[name] = statistics(gains, results[job_name(name)]["gain"])
        ratios = [results[job_name(name, seed, "threshold")]["ratio"] for seed in sample_seeds]
        measured[name].update(threshold_statistics(ratios, results[job_name(name, None, "threshold")]["ratio"]))
        measured[name]["seeds"] = sample_seeds
    return measured


# VERDICTS

def window(predicted, factor=FACTOR):
    """The values within a factor of the prediction, on its own side of zero."""
    return tuple(sorted((predicted / factor, predicted * factor)))


def ratio_verdict(measured, predicted, factor=FACTOR):
    low, high = window(predicted, factor)
    return PASS if low <= measured <= high else MISS


def mean_verdict(e_mean, standard_error, predicted, factor=FACTOR):
    """Pass inside the window, miss beyond it by more than three standard errors, otherwise undecided."""
    low, high = window(predicted, factor)
    if low <= e_mean <= high:
        return PASS
    distance = low - e_mean if e_mean < low else e_mean - high
    return MISS if distance > STANDARD_ERRORS * standard_error else UNDECIDED


def compare(predicted, measured):
    """Verdicts of one corner, each with the predicted and measured figures."""
    def ratio(figure, key):
        return {"predicted": predicted[figure], "measured": measured[key],
                "verdict": ratio_verdict(measured[key], predicted[figure])}

    return {"sigma": ratio("sigma", "sigma"),
            "rms": ratio("rms", "rms"),
            "e0": ratio("e", "e0"),
            "threshold_sigma": ratio("threshold_sigma", "threshold_sigma"),
            "mean": {"predicted": predicted["e"], "window": list(window(predicted["e"])),
                     "measured": measured["e_mean"], "standard_error": measured["standard_error"],
                     "verdict": mean_verdict(measured["e_mean"], measured["standard_error"], predicted["e"])}}


def judge(prediction, measurement):
    corners = {}
    for name, predicted in prediction.items():
        if name not in measurement:
            raise PredictionError(f"no measurement at {name}")
        corners[name] = {"prediction": predicted,
                         "measurement": {key: value for key, value in measurement[name].items() if key != "seeds"},
                         "verdicts": compare(predicted, measurement[name]),
                         "seeds": measurement[name]["seeds"]}
    return corners


def check(sizes, prediction, samples=SAMPLES, first=SEED, root=RUNS, processes=None, detector_file=None):
    prediction = check_prediction(prediction)
    cdet = benches.detector_cap(check_sizes(sizes), detector_file)
    measurement = measure(sizes, cdet, tuple(prediction), samples, first, root, processes)
    return {"generated_by": f"{GENERATOR}; do not edit",
            "kit": kit.kit_version(),
            "sizes": check_sizes(sizes),
            "cdet": cdet,
            "samples": samples,
            "factor": FACTOR,
            "standard_errors": STANDARD_ERRORS,
            "corners": judge(prediction, measurement)}


# REPORT

LABELS = {"sigma": "sigma/mean", "rms": "RMS error about 64", "e0": "systematic error, mismatch-free",
          "mean": "error of the sample mean", "threshold_sigma": "threshold sigma/mean"}


def percent(value, signed=True):
    return f"{100 * value:+.2f}%" if signed else f"{100 * value:.2f}%"


def open_cases(result):
    """Every comparison that did not pass, as (corner, figure, verdict)."""
    return [(name, figure, verdict["verdict"]) for name, corner in result["corners"].items()
            for figure, verdict in corner["verdicts"].items() if verdict["verdict"] != PASS]


def table(result):
    """A markdown table of the verdicts, followed by the cases that did not pass."""
    lines = ["| Corner | Figure | Predicted | Measured | Verdict |", "|---|---|---|---|---|"]
    for name, corner in result["corners"].items():
        verdicts = corner["verdicts"]
        for figure in ("sigma", "rms", "threshold_sigma"):
            row = verdicts[figure]
            lines.append(f"| {name} | {LABELS[figure]} | {percent(row['predicted'], False)} "
                         f"| {percent(row['measured'], False)} | {row['verdict']} |")
        row = verdicts["e0"]
        lines.append(f"| {name} | {LABELS['e0']} | {percent(row['predicted'])} | {percent(row['measured'])} "
                     f"| {row['verdict']} |")
        row = verdicts["mean"]
        low, high = row["window"]
        lines.append(f"| {name} | {LABELS['mean']} | {percent(low)} to {percent(high)} "
                     f"| {percent(row['measured'])} ± {percent(row['standard_error'], False)} | {row['verdict']} |")
    lines.append("")
    cases = open_cases(result)
    if cases:
        lines.append("Open cases: " + ", ".join(f"{name} {LABELS[figure]} ({verdict})"
                                                for name, figure, verdict in cases) + ".")
    else:
        lines.append("Every comparison passed.")
    return "\n".join(lines) + "\n"


def write(result, path=RESULT_FILE):
    return records.write_json(result, path)


def summary(result):
    lines = [f"{'corner':8}{'mean':>9}{'sigma':>9}{'rms':>9}{'e0':>9}{'e_mean':>9}{'s.e.':>8}{'ratio':>8}"
             f"{'free':>8}{'t.sigma':>9}"]
    for name, corner in result["corners"].items():
        row = corner["measurement"]
        lines.append(f"{name:8}{row['mean']:9.3f}{percent(row['sigma'], False):>9}{percent(row['rms'], False):>9}"
                     f"{percent(row['e0']):>9}{percent(row['e_mean']):>9}{percent(row['standard_error'], False):>8}"
                     f"{row['threshold_mean']:8.4f}{row['threshold_free']:8.4f}"
                     f"{percent(row['threshold_sigma'], False):>9}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dapsim prediction",
                                     description="Sizing prediction against a 40-sample Monte Carlo.")
    parser.add_argument("--input", type=Path, default=PREDICTION_FILE)
    parser.add_argument("--output", type=Path, default=RESULT_FILE)
    parser.add_argument("--detector", type=Path, default=detector.DETECTOR_FILE, help="the detector step's results")
    parser.add_argument("--seed", type=int, default=SEED, help="first seed of the samples")
    parser.add_argument("--processes", type=int, default=None)
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the ngspice run folders")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        sizes, prediction = read_input(args.input)
        result = check(sizes, prediction, first=args.seed, root=args.runs, processes=args.processes,
                       detector_file=args.detector)
    except (PredictionError, detector.DetectorError, spice.SpiceError, kit.KitError) as error:
        print(f"prediction: {error}", file=sys.stderr)
        return 1
    path = write(result, args.output)

    print(summary(result))
    print(f"{SAMPLES} samples a corner, seeds {args.seed} to {args.seed + SAMPLES - 1}, "
          f"{time.monotonic() - start:.1f} s")
    print()
    print(table(result))
    print(path)
    return 0

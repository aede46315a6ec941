import argparse
import json
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, records, spice

OUTPUT = kit.ROOT / "build" / "pelgrom" / "pelgrom.json"
GENERATOR = "dapsim.pelgrom (python3 -m dapsim pelgrom)"
CORNER = "tt"
AREAS = (0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 50.0)   # um2
PAIRS = 200
SEEDS = {"sg13_lv_nmos": 4101, "sg13_lv_pmos": 4102}
GRID = 0.005          # um
STEP = 0.01           # relative current step of the reference diodes
MINIMUM_AREAS = 3
MINIMUM_SPREAD = 0.05   # V, least difference in ID/gm between the bias points

# Drain current of a square device at the two bias points, in uA. The first point sits near gm/ID = 8
# and the second near gm/ID = 3.5 for both types.
BIAS = {"sg13_lv_nmos": (10.0, 50.0), "sg13_lv_pmos": (3.0, 15.0)}


class PelgromError(Exception):
    pass


@dataclass(frozen=True)
class Geometry:
    w: float   # um
    l: float   # um

    @property
    def area(self):
        return self.w * self.l


@dataclass(frozen=True)
class AreaResult:
    geometry: Geometry
    pairs: int
    sigma_vt: float     # mV
    sigma_beta: float   # %
    sigma_vgs: float    # mV, raw difference at the first bias point
    id_over_gm: tuple   # V, nominal device at both bias points


def geometry(area):
    """Square device of the given area on the 5 nm grid.

    At W = L the kit's absolute width and length terms scale as 1/sqrt(WL) too, so the full model is a
    straight Pelgrom line and the fit can be held to it. The sides run from 0.7 um to 7.1 um.
    """
    if not area > 0:
        raise PelgromError(f"gate area {area!r} um2 is not positive")
    side = round(math.sqrt(area) / GRID) * GRID
    return Geometry(side, side)


# KIT MISMATCH MODEL

def models_text(name):
    path = kit.models_dir() / name
    if not path.is_file():
        raise kit.KitError(f"model file {path} does not exist")
    return path.read_text()


def kit_mismatch(device):
    """Per-instance mismatch sigmas of a device as the kit's model files set them."""
    kit.check_device(device)
    prefix = device.replace("sg13_", "sg13g2_")
    parameters = models_text("sg13g2_moslv_mismatch.lib")
    instances = re.sub(r"[ \t]+", " ", models_text("sg13g2_moslv_mod_mismatch.lib"))

    # The coefficients mean what we take them to mean only while the instance lines draw them this way.
    forms = {
        "delvto": f"delvto='agauss(0, {prefix}_delvto_mm/sqrt(m*l*w*1e12)",
        "factuo": f"factuo='agauss(1, {prefix}_factuo_mm/sqrt(m*l*w*1e12)",
        "dw": f"w='agauss(w, {prefix}_dw_mm,",
        "dl": f"l='agauss(l, {prefix}_dl_mm,",
    }
    values = {}
    for name, form in forms.items():
        if form not in instances:
            raise kit.KitError(f"{device}: sg13g2_moslv_mod_mismatch.lib does not draw {name} as {form}...")
        match = re.search(rf"^\s*\.param\s+{prefix}_{name}_mm\s*=\s*(\S+)\s*$", parameters, re.M | re.I)
        if not match:
            raise kit.KitError(f"{device}: {prefix}_{name}_mm is not set in sg13g2_moslv_mismatch.lib")
        try:
            values[name] = float(match.group(1))
        except ValueError:
            raise kit.KitError(f"{device}: {prefix}_{name}_mm has the value {match.group(1)!r}") from None
        if not values[name] > 0:
            raise kit.KitError(f"{device}: {prefix}_{name}_mm is {values[name]:g}")

    return {
        "delvto": values["delvto"] * 1e3,   # mV um
        "factuo": values["factuo"] * 1e2,   # % um
        "dw": values["dw"] * 1e6,           # um
        "dl": values["dl"] * 1e6,           # um
    }


def kit_sigma_beta(mismatch, shape):
    """Current-factor sigma (%) of a pair by the kit's full model."""
    variance = (mismatch["factuo"] ** 2 / shape.area
                + (100 * mismatch["dw"] / shape.w) ** 2
                + (100 * mismatch["dl"] / shape.l) ** 2)
    return math.sqrt(2 * variance)


def kit_coefficients(device, shapes):
    """A_VT and A_beta of a pair by the kit's model, A_beta fitted at the given shapes as the simulation is."""
    mismatch = kit_mismatch(device)
    a_beta = fit([shape.area for shape in shapes], [kit_sigma_beta(mismatch, shape) for shape in shapes])
    return math.sqrt(2) * mismatch["delvto"], a_beta


# DECK

def node(index, pair, side):
    return f"n{index}_{pair}{side}"


def deck(device, seed=None, areas=AREAS, pairs=PAIRS, corner=None):
    kit.check_device(device)
    corner = corner or kit.corner(CORNER)
    seed = SEEDS[device] if seed is None else seed
    low, high = BIAS[device]
    nmos = device == "sg13_lv_nmos"
    rail = "0" if nmos else "vdd"

    # The PMOS operating point is singular from an all-zero start, so every diode node gets a guess.
    guess = 0.5 if nmos else corner.vdd - 0.6

    def diode(net, shape, extra=""):
        return f"X{net} {net} {net} {rail} {rail} {device} w={shape.w:g}u l={shape.l:g}u{extra}"

    def source(net, gain):
        ends = f"0 {net}" if nmos else f"{net} 0"
        return f"G{net} {ends} bias 0 {gain:g}"

    # Tolerances are tight because the pair differences at 50 um2 are fractions of a millivolt.
    lines = [f"Pelgrom pairs of {device}, generated by {GENERATOR}",
             kit.header(corner, mismatch=True).rstrip(),
             f".options seed={seed} reltol=1e-6 vntol=1e-9", ""]

    for index, area in enumerate(areas):
        shape = geometry(area)
        lines.append(f"* AREA {index}, {shape.w:g} x {shape.l:g} um")
        for pair in range(pairs):
            nets = [node(index, pair, side) for side in "ab"]
            for net in nets:
                lines += [diode(net, shape), source(net, 1e-6)]
            lines.append(".nodeset " + " ".join(f"v({net})={guess:g}" for net in nets))

        # nominal diodes at I and I (1 + STEP) give ID/gm
        references = [f"ref{index}r", f"ref{index}s"]
        for net, gain in zip(references, (1e-6, 1e-6 * (1 + STEP))):
            lines += [diode(net, shape, " mm_ok=0"), source(net, gain)]
        lines += [".nodeset " + " ".join(f"v({net})={guess:g}" for net in references), ""]

    # the bias node carries the drain current in uA
    lines += ["Vdd vdd 0 {vdd}", f"Vbias bias 0 {low:g}", "", ".control",
              f"dc vbias {low:g} {high:g} {high - low:g}", "set wr_singlescale", "set wr_vecnames"]
    for index in range(len(areas)):
        nets = [node(index, pair, side) for pair in range(pairs) for side in "ab"]
        nets += [f"ref{index}r", f"ref{index}s"]
        lines.append(f"wrdata area{index}.dat " + " ".join(f"v({net})" for net in nets))
    lines += ["let points = length(v(bias))", "print points",
              "let supply = v(vdd)[0]", "print supply", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def job(device, seed=None, areas=AREAS, pairs=PAIRS):
    return spice.Job(f"pelgrom_{device}", deck(device, seed, areas, pairs), expect=("points", "supply"))


# RESULTS

def read_area(path, index, pairs, bias):
    """Node voltages of one area's pairs (a, b) and reference diodes, one column per bias point."""
    path = Path(path)
    if not path.is_file():
        raise PelgromError(f"result file {path} does not exist")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != 3:
        raise PelgromError(f"{path}: expected a header and two bias points, found {len(rows)} lines")
    header, *points = rows
    if any(len(point) != len(header) for point in points):
        raise PelgromError(f"{path}: a row and the header differ in length")
    try:
        table = np.array([[float(value) for value in point] for point in points])
    except ValueError as error:
        raise PelgromError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)):
        raise PelgromError(f"{path}: holds a value that is not finite")
    if not np.allclose(table[:, 0], bias, rtol=1e-6):
        raise PelgromError(f"{path}: bias points {table[:, 0].tolist()} are not {list(bias)}")

    columns = {name.lower(): table[:, number] for number, name in enumerate(header)}
    if len(columns) != len(header):
        raise PelgromError(f"{path}: a column name appears twice")

    def column(net):
        if f"v({net})" not in columns:
            raise PelgromError(f"{path}: no column for {net}")
        return columns[f"v({net})"]

    first = np.array([column(node(index, pair, "a")) for pair in range(pairs)])
    second = np.array([column(node(index, pair, "b")) for pair in range(pairs)])
    reference = np.array([column(f"ref{index}r"), column(f"ref{index}s")])
    return first, second, reference


def separate(first, second, reference):
    """Threshold (V) and current-factor (fraction) difference of every pair.

    Rows are pairs or reference diodes, columns the two bias points, values gate-source voltage magnitudes.
    At equal current a pair obeys dV = dVT - (ID/gm) dbeta, and ID/gm differs between the points.
    """
    id_over_gm = (reference[1] - reference[0]) / math.log1p(STEP)
    if not np.all(id_over_gm > 0):
        raise PelgromError(f"reference diodes give ID/gm of {id_over_gm.tolist()} V")
    spread = id_over_gm[1] - id_over_gm[0]
    if spread < MINIMUM_SPREAD:
        raise PelgromError(f"ID/gm differs by only {spread:.3f} V between the bias points")
    difference = first - second
    beta = (difference[:, 0] - difference[:, 1]) / spread
    threshold = difference[:, 0] + id_over_gm[0] * beta
    return threshold, beta, difference[:, 0], id_over_gm


def area_result(shape, first, second, reference):
    if len(first) < 2 or len(first) != len(second):
        raise PelgromError(f"{shape.w:g} x {shape.l:g} um holds {len(first)} and {len(second)} devices")
    threshold, beta, raw, id_over_gm = separate(first, second, reference)
    return AreaResult(shape, len(threshold), 1e3 * float(np.std(threshold, ddof=1)),
                      1e2 * float(np.std(beta, ddof=1)), 1e3 * float(np.std(raw, ddof=1)),
                      tuple(float(value) for value in id_over_gm))


def read_run(device, folder, supply, areas=AREAS, pairs=PAIRS):
    results = []
    for index, area in enumerate(areas):
        first, second, reference = read_area(Path(folder) / f"area{index}.dat", index, pairs, BIAS[device])
        if device == "sg13_lv_pmos":
            first, second, reference = supply - first, supply - second, supply - reference
        results.append(area_result(geometry(area), first, second, reference))
    return results


# FIT

def fit(areas, sigmas):
    """Coefficient A of sigma = A / sqrt(WL), every area weighted by its relative error."""
    areas = np.asarray(areas, dtype=float)
    sigmas = np.asarray(sigmas, dtype=float)
    if areas.ndim != 1 or areas.shape != sigmas.shape:
        raise PelgromError("areas and sigmas differ in shape")
    if len(areas) < MINIMUM_AREAS:
        raise PelgromError(f"a fit needs {MINIMUM_AREAS} areas or more, not {len(areas)}")
    if not (np.all(np.isfinite(areas)) and np.all(np.isfinite(sigmas))):
        raise PelgromError("an area or a sigma is missing")
    if np.any(areas <= 0) or np.any(sigmas <= 0):
        raise PelgromError("every area and sigma must be positive")
    if len(np.unique(areas)) != len(areas):
        raise PelgromError("an area appears twice")
    ratio = 1 / (np.sqrt(areas) * sigmas)
    return float(np.sum(ratio) / np.sum(ratio ** 2))


def fit_device(results, areas=AREAS):
    """A_VT (mV um) and A_beta (% um) of a pair; every wanted area must be present."""
    found = {round(result.geometry.area, 6): result for result in results}
    wanted = [round(geometry(area).area, 6) for area in areas]
    missing = [area for area, key in zip(areas, wanted) if key not in found]
    if missing:
        raise PelgromError(f"no result at {', '.join(f'{area:g}' for area in missing)} um2")
    chosen = [found[key] for key in wanted]
    sizes = [result.geometry.area for result in chosen]
    return (fit(sizes, [result.sigma_vt for result in chosen]),
            fit(sizes, [result.sigma_beta for result in chosen]))


def beta_ratios(results, mismatch):
    """Simulated over kit current-factor sigma at every area, and the index of the one furthest from 1."""
    if not results:
        raise PelgromError("no areas to compare")
    ratios = [result.sigma_beta / kit_sigma_beta(mismatch, result.geometry) for result in results]
    worst = max(range(len(ratios)), key=lambda number: abs(ratios[number] - 1))
    return ratios, worst


# RECORD

def device_record(device, results, seed):
    a_vt, a_beta = fit_device(results)
    mismatch = kit_mismatch(device)

    # Square devices put the kit's absolute W and L terms into A_beta. A_beta_area takes them out again,
    # so a sizing of other shapes adds them back at its own W and L.
    fixed = 2 * 1e4 * (mismatch["dw"] ** 2 + mismatch["dl"] ** 2)
    if a_beta ** 2 <= fixed:
        raise PelgromError(f"{device}: A_beta of {a_beta:.3f} % um is below the kit's width and length terms")
    return {
        "A_VT": round(a_vt, 4),
        "A_beta": round(a_beta, 4),
        "A_beta_area": round(math.sqrt(a_beta ** 2 - fixed), 4),
        "sigma_w_um": mismatch["dw"],
        "sigma_l_um": mismatch["dl"],
        "seed": seed,
        "bias_uA": list(BIAS[device]),
        "areas": [{
            "w_um": result.geometry.w,
            "l_um": result.geometry.l,
            "area_um2": round(result.geometry.area, 6),
            "pairs": result.pairs,
            "sigma_vt_mV": round(result.sigma_vt, 5),
            "sigma_beta_pct": round(result.sigma_beta, 5),
            "sigma_vgs_mV": round(result.sigma_vgs, 5),
            "id_over_gm_V": [round(value, 5) for value in result.id_over_gm],
        } for result in results],
    }


def area_results(entry):
    """AreaResults back from a device entry of the JSON file."""
    return [AreaResult(Geometry(row["w_um"], row["l_um"]), row["pairs"], row["sigma_vt_mV"],
                       row["sigma_beta_pct"], row["sigma_vgs_mV"], tuple(row["id_over_gm_V"]))
            for row in entry["areas"]]


def write(data, path=OUTPUT):
    return records.write_json(data, path, indent=2)


def load(path=OUTPUT):
    path = Path(path)
    if not path.is_file():
        raise PelgromError(f"{path} does not exist; run 'python3 -m dapsim pelgrom' first")
    try:
        data = json.loads(path.read_text())
        for device in kit.DEVICES:
            entry = data["devices"][device]
            if not (entry["A_VT"] > 0 and entry["A_beta"] > 0 and entry["A_beta_area"] > 0):
                raise PelgromError(f"{path}: {device} has a coefficient that is not positive")
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise PelgromError(f"{path}: not a Pelgrom fit ({type(error).__name__}: {error})") from None
    return data


def coefficients(device, path=OUTPUT):
    """A_VT (mV um) and A_beta (% um) of a pair of this device type."""
    kit.check_device(device)
    entry = load(path)["devices"][device]
    return entry["A_VT"], entry["A_beta"]


# RUN

def build(path=OUTPUT, root=spice.RUNS):
    corner = kit.corner(CORNER)
    jobs = {device: job(device) for device in kit.DEVICES}
    values = spice.run(jobs.values(), root=root)
    devices = {}
    for device, item in jobs.items():
        printed = values[item.name]
        if printed["points"] != 2:
            raise PelgromError(f"{item.name}: the bias sweep gave {printed['points']:g} points, not 2")
        results = read_run(device, Path(root) / item.name, printed["supply"])
        devices[device] = device_record(device, results, SEEDS[device])
    data = {
        "generated_by": f"{GENERATOR}, do not edit",
        "kit": kit.kit_version(),
        "corner": corner.name,
        "temp": corner.temp,
        "pairs": PAIRS,
        "units": {"A_VT": "mV um", "A_beta": "% um", "A_beta_area": "% um"},
        "convention": ("The sigma of the difference within a pair is A / sqrt(W L), and a single device has "
                       "A / sqrt(2). The sigma_w_um and sigma_l_um terms are absolute and apply to every instance."),
        "devices": devices,
    }
    write(data, path)
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dapsim pelgrom", description=__doc__)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    try:
        data = build(arguments.output)
        print(f"{'device':14} {'A_VT':>7} {'kit':>7} {'diff':>6}  {'A_beta':>7} {'kit':>7} {'diff':>6}  "
              f"{'area ratios':>12} {'seed':>6}")
        for device, entry in data["devices"].items():
            results = area_results(entry)
            kit_vt, kit_beta = kit_coefficients(device, [result.geometry for result in results])
            ratios, _ = beta_ratios(results, kit_mismatch(device))
            print(f"{device:14} {entry['A_VT']:7.3f} {kit_vt:7.3f} {entry['A_VT'] / kit_vt - 1:+6.1%}  "
                  f"{entry['A_beta']:7.3f} {kit_beta:7.3f} {entry['A_beta'] / kit_beta - 1:+6.1%}  "
                  f"{min(ratios):5.2f} {max(ratios):5.2f}  {entry['seed']:6d}")
    except (PelgromError, spice.SpiceError, kit.KitError) as error:
        print(f"pelgrom: {error}", file=sys.stderr)
        return 1
    print("A_VT in mV um and A_beta in % um, both for a pair")
    print(f"{arguments.output} written in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from .. import kit, lookup, pelgrom, records, tables

OUTPUT = kit.ROOT / "build" / "sizing"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
BOLTZMANN_OVER_Q = 8.617333e-5

# CURRENTS (A)
INPUT = 10e-9
STAGE = (INPUT, 4 * INPUT, 16 * INPUT, 64 * INPUT)
RANGE = (1e-9, 100e-9)   # ends of the input range, where headroom and the cascode diode are held too
PAIR = 100e-9            # each side of the comparator's first stage

# TARGETS
# The rows allow 8% of systematic gain error, a 5% gain sigma and a 6.67% threshold sigma. The sizing keeps
# margin for extraction and for the crossings outside the locked corners.
SYSTEMATIC_MAX = 0.03
GAIN_SIGMA_MAX = 0.04
# A 40-sample sigma scatters by about 11%, so the threshold is sized for the row's 6.67% over 1.3.
THRESHOLD_SIGMA_MAX = 0.051
CASCODE_DIODE_UT = 6.0        # stacked diode held in saturation at every corner
OUTPUT_HEADROOM = 0.2         # V across every mirror output

# FIRST SIZES OF THE SEARCH (W, L in um)
START = {
    "p1": {"w": 2.0, "l": 8.0},
    "n2": {"w": 4.0, "l": 10.0},
    "n2c": {"w": 4.0, "l": 10.0},
    "p3": {"w": 2.0, "l": 4.0},
    "load": {"w": 4.0, "l": 10.0},
    "comp_in": {"w": 4.0, "l": 10.0},
    "comp_load": {"w": 8.0, "l": 10.0},
    "bias": {"w": 2.0, "l": 10.0},
}

# CANDIDATES (W, L in um)
CHOICES = {
    "p1": [(w, l) for w in (1.0, 2.0, 3.0, 4.0) for l in (4.0, 6.0, 8.0, 10.0)],
    "n2": [(w, l) for w in (2.0, 3.0, 4.0, 6.0) for l in (6.0, 8.0, 10.0)],
    "p3": [(w, l) for w in (1.0, 2.0, 3.0, 4.0, 6.0, 8.0) for l in (2.0, 3.0, 4.0, 6.0, 8.0)],
    "n2c": [(w, 10.0) for w in (4.0, 2.0, 1.0)],
    "load": [(w, l) for w in (2.0, 4.0, 6.0, 8.0) for l in (4.0, 6.0, 8.0, 10.0)],
    "comp_in": [(w, 10.0) for w in (2.0, 4.0, 6.0, 8.0)],
    "comp_load": [(w, 10.0) for w in (2.0, 4.0, 8.0)],
}


class SizingError(Exception):
    pass


@dataclass
class Mismatch:
    a_vt: float        # mV um, one device
    a_beta: float      # % um, one device, area term only
    sigma_w: float     # um
    sigma_l: float     # um

    def unit(self, w, l, gm_id):
        """Relative current sigma of one device at its gm/ID."""
        area = w * l
        vt = self.a_vt * 1e-3 / math.sqrt(area)
        beta = math.sqrt((self.a_beta * 1e-2) ** 2 / area + (self.sigma_w / w) ** 2 + (self.sigma_l / l) ** 2)
        return math.hypot(gm_id * vt, beta), vt, beta


def mismatch_models(path=pelgrom.OUTPUT):
    data = pelgrom.load(path)["devices"]
    return {device: Mismatch(entry["A_VT"] / math.sqrt(2), entry["A_beta_area"] / math.sqrt(2),
                             entry["sigma_w_um"], entry["sigma_l_um"]) for device, entry in data.items()}


def thermal_voltage(corner):
    return BOLTZMANN_OVER_Q * (corner.temp + 273.15)


def worst(values):
    """The corner of greatest magnitude, and its value, from {corner: value}."""
    if not values:
        raise SizingError("no corner values to pick the worst from")
    for name, value in values.items():
        if value is None or not math.isfinite(value):
            raise SizingError(f"corner {name} has no finite value ({value!r})")
    name = max(values, key=lambda key: abs(values[key]))
    return name, values[name]


def worst_corners(points):
    """The binding corner of each figure that the targets bound."""
    return {figure: worst({name: point[figure] for name, point in points.items()})
            for figure in ("e", "sigma", "threshold_sigma")}


# OPERATING POINT
def current(table, w, l, vgs, vds, vsb=0.0):
    return lookup.lookup(table, "ID", W=w, L=l, VGS=vgs, VDS=vds, VSB=vsb)


def gm_id(table, w, l, vgs, vds, vsb=0.0):
    return lookup.lookup(table, "GM/ID", W=w, L=l, VGS=vgs, VDS=vds, VSB=vsb)


def inversion(table, w, l, vgs, vds, vsb=0.0):
    """gm/ID as a share of the weak-inversion limit, the greatest gm/ID of the table at this L and bias.

    The search stops 0.2 V below the device's gate voltage, because gm/ID from PSP is unreliable at the
    picoamp currents near VGS = 0.
    """
    top = float(table.vgs[-1])
    greatest, _ = lookup.extremes(table, w, l, vds, vsb, VGS=(max(0.0, vgs - 0.2), min(top, vgs + 0.2)))
    share = gm_id(table, w, l, vgs, vds, vsb) / greatest["gm/id"]
    if share > 1.0 + 1e-6:
        raise SizingError(f"gm/ID at VGS = {vgs:.3f} V is above the weak-inversion limit "
                          f"{greatest['gm/id']:.2f} of {table.device}, W = {w:g} um, L = {l:g} um")
    return share


def simple_mirror(table, unit, current_in, output_drain):
    """Stage ratio of a 1:4 mirror whose outputs sit at output_drain (V across them) and its diode's gm/ID."""
    w, l = unit
    gate = lookup.diode_vgs(table, current_in, w, l)
    ratio = 4 * current(table, w, l, gate, output_drain) / current(table, w, l, gate, gate)
    return {"gate": gate, "ratio": ratio, "gm_id": gm_id(table, w, l, gate, gate), "drain": output_drain}


def cascode_mirror(table, unit, cascode, current_in, output_node):
    """Stage ratio of mirror 2 with its stacked-diode cascode, every device at its own drain voltage."""
    w, l = unit
    wc, lc = cascode
    gate = lookup.diode_vgs(table, current_in, w, l)
    top = gate + lookup.diode_vgs(table, current_in, wc, lc, VSB=gate)

    def balance(node):
        below = current(table, w, l, gate, node)
        above = current(table, wc, lc, top - node, output_node - node, node)
        return math.log(below / above)

    # The cascodes' source is their VSB, so the search stays inside the table's VSB axis.
    low = max(float(table.vds[0]), top - float(table.vgs[-1])) + 1e-6
    high = min(top - 0.05, output_node - 0.05, float(table.vsb[-1]))
    if not low < high or balance(low) * balance(high) > 0:
        raise SizingError(f"mirror 2 cascode has no operating point (top {top:.3f} V, output {output_node:.3f} V)")
    drain = brentq(balance, low, high, xtol=1e-7)
    ratio = 4 * current(table, w, l, gate, drain) / current(table, w, l, gate, gate)
    gds_id = lookup.lookup(table, "GDS/ID", W=w, L=l, VGS=gate, VDS=drain)
    return {"gate": gate, "top": top, "ratio": ratio, "gm_id": gm_id(table, w, l, gate, gate), "drain": drain,
            "cascode_gate_source": top - gate, "gds_id": gds_id}


CHAIN_UNITS = ("p1", "n2", "n2c", "p3", "load")
# Chain points by corner, tables, chain units and current. The search revisits the same chain for every
# comparator candidate and in every pass. Each entry holds its tables, so that their ids stay unique.
_chains = {}


def chain_point(corner, tabs, unit, current):
    """Node voltages and stage ratios of the gain chain at one input current."""
    key = (corner, id(tabs[NMOS]), id(tabs[PMOS]), tuple(unit[name] for name in CHAIN_UNITS), current)
    if key not in _chains:
        try:
            result = _chain_point(corner, tabs, unit, current)
        except (SizingError, lookup.QueryError) as error:
            result = error
        _chains[key] = (tabs[NMOS], tabs[PMOS], result)
    result = _chains[key][2]
    if isinstance(result, Exception):
        raise result
    return result


def _chain_point(corner, tabs, unit, current):
    vdd = corner.vdd
    nmos, pmos = tabs[NMOS], tabs[PMOS]
    stage = [current * 4 ** index for index in range(4)]
    node_a = lookup.diode_vgs(nmos, stage[3], *unit["load"])
    source3 = lookup.diode_vgs(pmos, stage[2], *unit["p3"])
    node_n2 = vdd - source3
    second = cascode_mirror(nmos, unit["n2"], unit["n2c"], stage[1], node_n2)
    node_n1 = second["top"]
    first = simple_mirror(pmos, unit["p1"], stage[0], vdd - node_n1)
    third = simple_mirror(pmos, unit["p3"], stage[2], vdd - node_a)
    return {
        "current": current, "first": first, "second": second, "third": third,
        "gain": first["ratio"] * second["ratio"] * third["ratio"],
        "nodes": {"IN": vdd - first["gate"], "n1": node_n1, "g3": second["gate"], "d4": second["drain"],
                  "n2": node_n2, "A": node_a},
        "cascode_diode_ut": second["cascode_gate_source"] / thermal_voltage(corner),
        "headroom": {"p1": vdd - node_n1, "n2": node_n2 - second["drain"], "p3": vdd - node_a},
    }


def comparator_offset(corner, tabs, unit, models, node_a):
    """Input offset sigma (V) of the comparator, its pair's tail headroom (V) and the gm/ID of its units.

    Each side of the pair and of the mirror load is two units in parallel, each at half the side's current.
    """
    nmos, pmos = tabs[NMOS], tabs[PMOS]
    half = PAIR / 2
    mirror_gate = lookup.diode_vgs(nmos, half, *unit["comp_load"])
    drain = 0.3
    for _ in range(3):
        pair_gate = lookup.lookup(pmos, "VGS", "ID", half, W=unit["comp_in"][0], L=unit["comp_in"][1], VDS=drain)
        drain = node_a + pair_gate - mirror_gate
    pair_gm_id = gm_id(pmos, *unit["comp_in"], pair_gate, drain)
    mirror_gm_id = gm_id(nmos, *unit["comp_load"], mirror_gate, mirror_gate)
    _, pair_vt, pair_beta = models[PMOS].unit(*unit["comp_in"], pair_gm_id)
    _, mirror_vt, mirror_beta = models[NMOS].unit(*unit["comp_load"], mirror_gm_id)
    side = (pair_vt ** 2 + (mirror_gm_id / pair_gm_id * mirror_vt) ** 2
            + (pair_beta ** 2 + mirror_beta ** 2) / pair_gm_id ** 2) / 2
    return {"offset": math.sqrt(2 * side), "tail_headroom": corner.vdd - node_a - pair_gate,
            "pair_gm_id": pair_gm_id, "mirror_gm_id": mirror_gm_id}


def corner_point(corner, tabs, sizes, models):
    """Node voltages, stage ratios and mismatch of the chain and the threshold at one corner, and the
    chain's headroom and cascode diode at the ends of the input range."""
    nmos, pmos = tabs[NMOS], tabs[PMOS]
    unit = {key: (value["w"], value["l"]) for key, value in sizes.items()}
    chain = chain_point(corner, tabs, unit, INPUT)
    first, second, third = chain["first"], chain["second"], chain["third"]
    node_a = chain["nodes"]["A"]
    shares = {"p1": inversion(pmos, *unit["p1"], first["gate"], first["gate"]),
              "n2": inversion(nmos, *unit["n2"], second["gate"], second["gate"]),
              "p3": inversion(pmos, *unit["p3"], third["gate"], third["gate"])}

    stages = {}
    for key, stage, device in (("p1", first, PMOS), ("n2", second, NMOS), ("p3", third, PMOS)):
        w, l = unit[key]
        stages[key] = math.sqrt(1.25) * models[device].unit(w, l, stage["gm_id"])[0]
    wc, lc = unit["n2c"]
    cascode_vt = models[NMOS].unit(wc, lc, 0.0)[1]
    stages["n2c"] = math.sqrt(1.25) * second["gds_id"] * cascode_vt
    gain_sigma = math.sqrt(sum(value ** 2 for value in stages.values()))
    systematic = chain["gain"] / 64 - 1

    # threshold: chain, load, the reference cell's four load units, and the comparator offset at node A
    load_gm_id = gm_id(nmos, *unit["load"], node_a, node_a)
    load_share = models[NMOS].unit(*unit["load"], load_gm_id)[0]
    comparator = comparator_offset(corner, tabs, unit, models, node_a)
    threshold_shares = {"chain": gain_sigma, "load": load_share, "reference": load_share / 2,
                        "comparator": load_gm_id * comparator["offset"]}
    threshold_sigma = math.sqrt(sum(value ** 2 for value in threshold_shares.values()))

    ends = {}
    for current in RANGE:
        try:
            point = chain_point(corner, tabs, unit, current)
        except (SizingError, lookup.QueryError) as error:
            ends[f"{current * 1e9:g}n"] = {"failure": str(error)}
            continue
        ends[f"{current * 1e9:g}n"] = {"gain": point["gain"], "cascode_diode_ut": point["cascode_diode_ut"],
                                       "headroom": point["headroom"]}

    return {
        "corner": corner.name, "gain": chain["gain"], "e": systematic, "sigma": gain_sigma,
        "rms": math.hypot(systematic, gain_sigma), "stage_sigma": stages,
        "ratios": {"p1": first["ratio"], "n2": second["ratio"], "p3": third["ratio"]},
        "nodes": chain["nodes"], "cascode_diode_ut": chain["cascode_diode_ut"],
        "headroom": {**chain["headroom"], "tail": comparator["tail_headroom"]},
        "inversion": shares, "slope_mv": 1e3 / load_gm_id, "offset_mv": comparator["offset"] * 1e3,
        "threshold_sigma": threshold_sigma, "threshold_shares": threshold_shares, "ends": ends,
        "gm_id": {"p1": first["gm_id"], "n2": second["gm_id"], "p3": third["gm_id"], "load": load_gm_id,
                  "comp_in": comparator["pair_gm_id"], "comp_load": comparator["mirror_gm_id"]},
    }


# SEARCH
def load_tables(corners):
    return {corner.name: {device: tables.load(device, corner.name) for device in kit.DEVICES}
            for corner in corners}


def feasible(points):
    """Reasons that a sizing misses its targets at some corner, empty when it meets them all."""
    reasons = []
    for point in points.values():
        name = point["corner"]
        if abs(point["e"]) > SYSTEMATIC_MAX:
            reasons.append(f"{name}: systematic gain error {point['e']:+.2%}")
        if point["sigma"] > GAIN_SIGMA_MAX:
            reasons.append(f"{name}: gain sigma {point['sigma']:.2%}")
        if point["threshold_sigma"] > THRESHOLD_SIGMA_MAX:
            reasons.append(f"{name}: threshold sigma {point['threshold_sigma']:.2%}")
        if point["cascode_diode_ut"] < CASCODE_DIODE_UT:
            reasons.append(f"{name}: cascode diode at {point['cascode_diode_ut']:.1f} UT")
        for key, value in point["headroom"].items():
            if value < OUTPUT_HEADROOM:
                reasons.append(f"{name}: {key} output headroom {value:.3f} V")
        # At the ends of the input range only headroom is a target. The cascode diode there is reported.
        for label, end in point.get("ends", {}).items():
            if "failure" in end:
                reasons.append(f"{name} at {label}A: {end['failure']}")
                continue
            for key, value in end["headroom"].items():
                if value < OUTPUT_HEADROOM:
                    reasons.append(f"{name} at {label}A: {key} output headroom {value:.3f} V")
    return reasons


def gate_area(sizes):
    counts = {"p1": 5, "n2": 5, "n2c": 5, "p3": 5, "load": 1, "comp_in": 2, "comp_load": 2}
    return sum(count * sizes[key]["w"] * sizes[key]["l"] for key, count in counts.items())


def evaluate(corners, tabs, sizes, models):
    return {corner.name: corner_point(corner, tabs[corner.name], sizes, models) for corner in corners}


PASSES = 3


def choose(corners, tabs, models, start):
    """Smallest gate area that meets every target, one unit at a time, in up to PASSES passes.

    The cascode takes the widest unit that keeps its diode saturated, and every other unit the smallest area
    that keeps the whole design within its targets, largest units first. While no candidate of a unit meets
    every target, the unit takes the one with the fewest misses, and a later pass revisits it.
    """
    sizes = {key: dict(value) for key, value in start.items()}
    log = []
    for number in range(1, PASSES + 1):
        before = {key: dict(value) for key, value in sizes.items()}
        for key in ("n2c", "n2", "p1", "p3", "load", "comp_load", "comp_in"):
            best = None
            for w, l in CHOICES[key]:
                trial = dict(sizes)
                trial[key] = {"w": w, "l": l}
                try:
                    misses = len(feasible(evaluate(corners, tabs, trial, models)))
                except (lookup.QueryError, SizingError):
                    continue
                rank = (misses, -w) if key == "n2c" else (misses, w * l, l, w)
                if best is None or rank < best[0]:
                    best = (rank, trial)
            if best is None:
                raise SizingError(f"no candidate of unit {key} has an operating point at every corner")
            sizes = best[1]
            log.append({"pass": number, key: sizes[key], "misses": best[0][0]})
        if sizes == before:
            break
    return sizes, log


# REPORT
ROLES = {"p1": "mirror 1, PMOS", "n2": "mirror 2, NMOS", "n2c": "mirror 2 cascode, NMOS",
         "p3": "mirror 3, PMOS", "load": "load M7, NMOS", "comp_in": "comparator input pair, PMOS",
         "comp_load": "comparator mirror load, NMOS"}


def grid_text():
    widths = ", ".join(f"{value:g}" for value in tables.WIDTHS)
    return (f"The gm/ID tables hold single fingers of W = {widths} um and {len(tables.LENGTHS)} lengths from "
            f"{tables.LENGTHS[0]:g} um to {tables.LENGTHS[-1]:g} um, swept over VGS in "
            f"{(tables.VGS[1] - tables.VGS[0]) * 1e3:.0f} mV steps to {tables.VGS[-1]:g} V and over "
            f"{len(tables.VDS)} VDS points to {tables.VDS[-1]:g} V, at VSB of "
            + ", ".join(f"{value:g}" for value in tables.VSB) + " V. The lookup interpolates on log W and log L.")


def report_text(sizes, points, models):
    lines = [grid_text(), "", "## Sizes", "", "| Unit | Role | W (um) | L (um) |", "|---|---|---|---|"]
    lines += [f"| {key} | {role} | {sizes[key]['w']:g} | {sizes[key]['l']:g} |" for key, role in ROLES.items()]
    lines += ["", "## Gain chain", "",
              "The systematic error e is the predicted gain over 64, less one, with every device read at its own "
              "drain voltage. Sigma is the predicted relative mismatch sigma of the gain, and RMS is "
              "sqrt(e^2 + sigma^2).", "",
              "| Corner | Gain | e | Sigma | RMS | Stage ratios | Cascode diode (UT) |", "|---|---|---|---|---|---|---|"]
    for name, point in points.items():
        ratios = ", ".join(f"{value:.3f}" for value in point["ratios"].values())
        lines.append(f"| {name} | {point['gain']:.2f} | {point['e']:+.2%} | {point['sigma']:.2%} | "
                     f"{point['rms']:.2%} | {ratios} | {point['cascode_diode_ut']:.1f} |")
    lines += ["", "## Threshold", "",
              "The threshold sigma adds four shares: the chain's sigma, the load's own mismatch, the reference "
              "cell's (half the load's, from its four units), and the comparator offset divided by the load's "
              "slope. Each side of the comparator's pair and mirror load is two units.", "",
              "| Corner | Node A (V) | Slope (mV per e-fold) | Offset sigma (mV) | Chain | Load | Reference | "
              "Comparator | Threshold sigma |", "|---|---|---|---|---|---|---|---|---|"]
    for name, point in points.items():
        shares = " | ".join(f"{point['threshold_shares'][key]:.2%}"
                            for key in ("chain", "load", "reference", "comparator"))
        lines.append(f"| {name} | {point['nodes']['A']:.3f} | {point['slope_mv']:.1f} | {point['offset_mv']:.2f} | "
                     f"{shares} | {point['threshold_sigma']:.2%} |")
    lines += ["", "## Ends of the input range", "",
              f"Headroom is a target at the ends of the input range as at 10 nA (at least {OUTPUT_HEADROOM:g} V "
              f"across every mirror output). The stacked cascode diode is held at {CASCODE_DIODE_UT:g} UT at 10 nA "
              "only, and its figure at the ends is reported.", "",
              "| Corner | Input | Gain | Cascode diode (UT) | Least headroom (V) |", "|---|---|---|---|---|"]
    for name, point in points.items():
        for label, end in point["ends"].items():
            if "failure" in end:
                lines.append(f"| {name} | {label}A | no operating point: {end['failure']} | | |")
                continue
            least = min(end["headroom"], key=end["headroom"].get)
            lines.append(f"| {name} | {label}A | {end['gain']:.2f} | {end['cascode_diode_ut']:.1f} | "
                         f"{end['headroom'][least]:.3f} ({least}) |")
    lines += ["", "Worst corners: " + ", ".join(
        f"{label} {value:+.2%} at {name}" for label, (name, value) in worst_corners(points).items()) + "."]
    fits = ", ".join(f"{device} {model.a_vt:.2f} mV um" for device, model in models.items())
    lines += ["", f"Threshold mismatch of one device from the Pelgrom fit: {fits}.", ""]
    return "\n".join(lines) + "\n"


def size(limits=kit.LIMITS, output=OUTPUT):
    corners = kit.read_corners(limits)
    tabs = load_tables(corners)
    models = mismatch_models()
    sizes, log = choose(corners, tabs, models, START)
    points = evaluate(corners, tabs, sizes, models)
    misses = feasible(points)
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    records.write_json({"generated_by": "dapsim.pixel.sizing", "units": sizes}, output / "sizes.json")
    prediction = {name: {"e": point["e"], "sigma": point["sigma"], "rms": point["rms"],
                         "threshold_sigma": point["threshold_sigma"]} for name, point in points.items()}
    records.write_json({"generated_by": "dapsim.pixel.sizing", "sizes": sizes, "corners": prediction},
                       output / "prediction.json")
    records.write_json({"generated_by": "dapsim.pixel.sizing", "points": points, "search": log, "misses": misses},
                       output / "points.json")
    (output / "sizing.md").write_text(report_text(sizes, points, models))
    return sizes, points, misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dapsim size")
    parser.parse_args(argv)
    try:
        sizes, points, misses = size()
    except (kit.KitError, tables.TableError, pelgrom.PelgromError, lookup.QueryError, SizingError) as error:
        print(f"dapsim size: {error}", file=sys.stderr)
        return 1
    for key, value in sizes.items():
        print(f"{key:10s} W {value['w']:g} um  L {value['l']:g} um")
    for name, point in points.items():
        print(f"{name}: gain {point['gain']:.2f}  e {point['e']:+.2%}  sigma {point['sigma']:.2%}  "
              f"threshold sigma {point['threshold_sigma']:.2%}")
    for figure, (name, value) in worst_corners(points).items():
        print(f"worst {figure}: {value:+.2%} at {name}")
    for miss in misses:
        print(f"miss: {miss}")
    return 1 if misses else 0

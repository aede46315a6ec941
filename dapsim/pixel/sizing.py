import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from .. import kit, lookup, pelgrom, records, tables
from .cells import CASCODE_STACK, HELPERS, IREF, LOAD_STACK, PAIR_STACK, RATIO, SOURCES, TAIL_UNITS

OUTPUT = kit.ROOT / "build" / "sizing"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
BOLTZMANN_OVER_Q = 8.617333e-5

# CURRENTS (A)
INPUT = 10e-9
STAGE = (INPUT, 4 * INPUT, 16 * INPUT, 64 * INPUT)
RANGE = (1e-9, 100e-9)   # ends of the input range, where headroom and the amplifier's devices are held too
PAIR = 100e-9            # each side of the comparator's first stage

# TARGETS
# The rows allow 8% of systematic gain error, a 5% gain sigma and a 6.67% threshold sigma. The sizing keeps
# margin for extraction and for the crossings outside the locked corners.
SYSTEMATIC_MAX = 0.03
GAIN_SIGMA_MAX = 0.04
# A 40-sample sigma scatters by about 11%, so the threshold is sized for the row's 6.67% over 1.3.
THRESHOLD_SIGMA_MAX = 0.051
OUTPUT_HEADROOM = 0.2         # V across every mirror output
# Gain error allowed at the ends of the input range and at the amplifier's checks, within the rows' 8%
RANGE_ERROR_MAX = 0.05
# The PD pole, where the loop through the follower and mirror 1's input unit crosses: the input unit's gm at
# 10 nA, times the follower's gain, against C_det. It is one of the chain's three poles, so it is held at 1.5
# times the bandwidth row's 30 kHz. The gate bus pole, the follower's gm and the helpers' against the gates
# on G, is the loop's second pole and is held at twice the PD pole, for the loop's phase margin.
PD_POLE_MIN = 45e3            # Hz
BUS_POLE_RATIO = 2.0
DETECTOR_CAP = 0.31e-12       # F, the detector step's C_det at ss, where PD sits lowest

# CHECKS of mirror 2's amplifier: 1 nA and 100 nA at ff, 0.95 V and 85 C (the ff_hot tables), where its output
# sits lowest and where its range is least, and 100 nA at ff and -40 C, where it sits highest
HOT = kit.Corner("ff_hot_0.95", "ff", 0.95, 85.0)
HOT_TABLES = "ff_hot"
COLD = "ff"

# FIRST SIZES OF THE SEARCH (W, L in um), the units of the landed pixel
START = {
    "p1": {"w": 1.0, "l": 10.0},
    "n2": {"w": 3.0, "l": 10.0},
    "n2c": {"w": 1.0, "l": 10.0},
    "p3": {"w": 8.0, "l": 3.0},
    "load": {"w": 2.0, "l": 6.0},
    "comp_in": {"w": 4.0, "l": 10.0},
    "comp_load": {"w": 2.0, "l": 10.0},
    "bias": {"w": 2.0, "l": 10.0},
    "m2_pair": {"w": 0.5, "l": 10.0},
    "m2_load": {"w": 0.5, "l": 10.0},
    "m1_follower": {"w": 4.0, "l": 0.5},
}

# CANDIDATES (W, L in um)
CHOICES = {
    "p1": [(w, l) for w in (1.0, 2.0, 3.0, 4.0) for l in (4.0, 6.0, 8.0, 10.0)],
    "n2": [(w, l) for w in (2.0, 3.0, 4.0, 6.0) for l in (6.0, 8.0, 10.0)],
    "p3": [(w, l) for w in (1.0, 2.0, 3.0, 4.0, 6.0, 8.0) for l in (2.0, 3.0, 4.0, 6.0, 8.0)],
    "n2c": [(w, 10.0) for w in (0.5, 1.0, 2.0)],
    "m2_pair": [(w, 10.0) for w in (0.5, 1.0, 2.0)],
    "m2_load": [(w, 10.0) for w in (0.5, 1.0)],
    "load": [(w, l) for w in (2.0, 4.0, 6.0, 8.0) for l in (4.0, 6.0, 8.0, 10.0)],
    "comp_in": [(w, 10.0) for w in (2.0, 4.0, 6.0, 8.0)],
    "comp_load": [(w, 10.0) for w in (2.0, 4.0, 8.0)],
    "m1_follower": [(w, l) for w in (2.0, 4.0, 8.0) for l in (0.5, 1.0)],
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


def buffered_mirror(table, unit, follower, current_in, output_drain, vdd, bias_current):
    """Mirror 1 with its gates on G, driven from IN by the PMOS follower, whose well is on its source.

    The follower carries its sources' bias_current and the helpers' current, so IN sits one follower VSG under G,
    and the input unit works at VDS = VDD - IN against the outputs at output_drain. The follower's gain is its
    gm against its own and the helpers' gm on G."""
    w, l = unit
    gate = lookup.diode_vgs(table, current_in, w, l)

    def error(vsg):
        return math.log(current(table, w, l, vsg, vsg + follower_vsg) / current_in)

    # The input unit's VDS depends on the follower's VSG, which depends on the helpers' current at G.
    follower_vsg = 0.0
    for _ in range(4):
        helper = current(table, w, l, gate, gate)
        follower_current = bias_current + HELPERS * helper
        follower_vsg = lookup.diode_vgs(table, follower_current, *follower)
        gate = brentq(error, 0.05, min(vdd, float(table.vgs[-1]), float(table.vds[-1]) - follower_vsg), xtol=1e-7)
    input_vds = gate + follower_vsg
    ratio = 4 * current(table, w, l, gate, output_drain) / current(table, w, l, gate, input_vds)
    unit_gm_id = gm_id(table, w, l, gate, input_vds)
    follower_gm = gm_id(table, *follower, follower_vsg, follower_vsg) * follower_current
    helper_gm = HELPERS * gm_id(table, w, l, gate, gate) * helper
    return {"gate": gate, "ratio": ratio, "gm_id": unit_gm_id, "drain": output_drain, "input_vds": input_vds,
            "follower_vsg": follower_vsg, "follower_current": follower_current, "follower_gm": follower_gm,
            "follower_gm_id": follower_gm / follower_current, "helper_gm": helper_gm,
            "follower_gain": follower_gm / (follower_gm + helper_gm), "pd": vdd - input_vds}


def follower_bias(nmos, pmos, unit, vdd):
    """The current of one load unit with its gate on VREF (IREF into dap_vref's four load units), which the
    bias diode on VBF copies into each follower source, and that diode's VSG."""
    vref = lookup.diode_vgs(nmos, IREF / 4, *unit["load"])
    vsg = lookup.diode_vgs(pmos, IREF / 40, *unit["bias"])
    for _ in range(3):
        sink = current(nmos, *unit["m2_load"], vref, vdd - vsg)
        vsg = lookup.diode_vgs(pmos, sink, *unit["bias"])
    return sink, vsg


def stack_vgs(table, current, unit, count, vsb=0.0):
    """VGS of count units in series with one gate, read as one unit at count times the current."""
    return lookup.diode_vgs(table, count * current, *unit, VSB=vsb)


def low_diode_vgs(table, current, w, l, ut):
    """VGS of a diode that carries current below the table's lowest VDS, as at ff and 85 C near 1 nA.

    Below it the current is read at the lowest VDS and scaled by the weak-inversion drain law,
    1 - exp(-VDS / UT).
    """
    try:
        return lookup.diode_vgs(table, current, w, l)
    except lookup.QueryError:
        floor = float(table.vds[0])
        if current >= current_at(table, w, l, floor, floor, ut):
            raise

    def error(gate):
        return math.log(current_at(table, w, l, gate, gate, ut) / current)

    low = 1e-3
    if error(low) > 0:
        raise SizingError(f"a diode of {table.device} (W = {w:g} um, L = {l:g} um) carries more than {current:g} A "
                          f"at VGS = {low:g} V")
    return brentq(error, low, floor, xtol=1e-7)


def current_at(table, w, l, vgs, vds, ut):
    """Drain current with VDS allowed below the table's lowest VDS, by the weak-inversion drain law."""
    floor = float(table.vds[0])
    if vds >= floor:
        return current(table, w, l, vgs, vds)
    return current(table, w, l, vgs, floor) * -math.expm1(-vds / ut) / -math.expm1(-floor / ut)


def regulated_mirror(nmos, pmos, unit, corner, current_in, output_node, mirror1_gate):
    """Stage ratio of mirror 2 with its regulated cascode, the node voltages of its amplifier, and the
    saturation margin of each of its devices, the VDS beyond 2 / (gm/ID).

    The amplifier's operating point is solved from the tables. The tail current splits into the drive side
    (gate on D4, drain on VCAS) and the sense side (gate on the diode, drain on the load's diode Y), and the
    load's output side must sink the drive side's current at VCAS, while D4 sits a cascode VGS under VCAS.
    Where VCAS sits low, the load's output side carries less than its diode, so D4 rises above the diode.
    Where VCAS must rise near the tail, the drive side leaves saturation and D4 falls below it.
    """
    w, l = unit["n2"]
    ut = thermal_voltage(corner)
    gate = low_diode_vgs(nmos, current_in, w, l, ut)
    tail_current = TAIL_UNITS * current_in / 4   # mirror 1's diode carries a quarter of mirror 2's input

    # M4 carries four times the diode's current over four stacks. VSB beyond the tables' axis is read at its end.
    cascode_vsb = min(gate, float(nmos.vsb[-1]))
    cascode_vgs = stack_vgs(nmos, current_in, unit["n2c"], CASCODE_STACK, cascode_vsb)
    load_unit, pair_unit = unit["m2_load"], unit["m2_pair"]

    def sides(drive):
        """Tail, Y, VCAS and D4 when the drive side carries drive (A)."""
        sense = tail_current - drive
        tail = gate + stack_vgs(pmos, sense, pair_unit, PAIR_STACK)
        y = low_diode_vgs(nmos, LOAD_STACK * sense, *load_unit, ut)

        def sink(vcas):
            return math.log(current_at(nmos, *load_unit, y, vcas, ut) / LOAD_STACK / drive)

        top = tail - 1e-4
        vcas = top if sink(top) < 0 else brentq(sink, 1e-4, top, xtol=1e-6)
        return tail, y, vcas, max(vcas - cascode_vgs, 0.0)

    def balance(share):
        drive = share * tail_current
        tail, _, vcas, drain = sides(drive)
        return math.log(current_at(pmos, *pair_unit, tail - drain, tail - vcas, ut) / PAIR_STACK / drive)

    share = brentq(balance, 0.02, 0.98, xtol=1e-5)
    tail, y, vcas, drain = sides(share * tail_current)
    ratio = 4 * current_at(nmos, w, l, gate, drain, ut) / current_at(nmos, w, l, gate, gate, ut)

    pair_vsg = stack_vgs(pmos, tail_current / 2, pair_unit, PAIR_STACK)
    pair_gm_id = gm_id(pmos, *pair_unit, pair_vsg, pair_vsg)
    floor = float(nmos.vds[0])
    load_gm_id = gm_id(nmos, *load_unit, max(y, floor), max(y, floor))
    cascode_gm_id = gm_id(nmos, *unit["n2c"], cascode_vgs, cascode_vgs, cascode_vsb)
    tail_vsg = corner.vdd - mirror1_gate
    tail_gm_id = gm_id(pmos, *unit["p1"], tail_vsg, tail_vsg)
    margins = {"tail": corner.vdd - tail - 2.0 / tail_gm_id, "drive": tail - vcas - 2.0 / pair_gm_id,
               "sense": tail - y - 2.0 / pair_gm_id, "load": vcas - 2.0 / load_gm_id,
               "cascode": output_node - drain - 2.0 / cascode_gm_id}
    gds_id = lookup.lookup(nmos, "GDS/ID", W=w, L=l, VGS=max(gate, floor), VDS=max(drain, floor))
    return {"gate": gate, "ratio": ratio, "gm_id": gm_id(nmos, w, l, max(gate, floor), max(gate, floor)),
            "drain": drain, "vcas": vcas, "tail": tail, "gds_id": gds_id, "pair_gm_id": pair_gm_id,
            "offset": drain - gate, "drive_share": share, "load_gm_id": load_gm_id, "margins": margins}


def amplifier_offset(models, unit, second):
    """Offset sigma (V) of mirror 2's amplifier at its input. A side of PAIR_STACK or LOAD_STACK units in
    series matches like one unit of that many times the area."""
    pair_vt = models[PMOS].unit(*unit["m2_pair"], second["pair_gm_id"])[1] / math.sqrt(PAIR_STACK)
    load_vt = models[NMOS].unit(*unit["m2_load"], second["load_gm_id"])[1] / math.sqrt(LOAD_STACK)
    side = math.hypot(pair_vt, second["load_gm_id"] / second["pair_gm_id"] * load_vt)
    return math.sqrt(2) * side


CHAIN_UNITS = ("p1", "n2", "n2c", "p3", "load", "m2_pair", "m2_load", "m1_follower", "bias")   # bias: the sources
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
    mirror1_gate = vdd - lookup.diode_vgs(pmos, stage[0], *unit["p1"])
    second = regulated_mirror(nmos, pmos, unit, corner, stage[1], node_n2, mirror1_gate)
    node_n1 = second["gate"]
    sink, source_vsg = follower_bias(nmos, pmos, unit, vdd)
    first = buffered_mirror(pmos, unit["p1"], unit["m1_follower"], stage[0], vdd - node_n1, vdd, SOURCES * sink)
    third = simple_mirror(pmos, unit["p3"], stage[2], vdd - node_a)
    least = min(second["margins"], key=second["margins"].get)
    return {
        "current": current, "first": first, "second": second, "third": third,
        "gain": first["ratio"] * second["ratio"] * third["ratio"],
        "nodes": {"IN": first["pd"], "g1": mirror1_gate, "n1": node_n1, "d4": second["drain"], "vcas": second["vcas"],
                  "tail": second["tail"], "n2": node_n2, "A": node_a},
        "margins": second["margins"], "margin": second["margins"][least], "least": least,
        "headroom": {"p1": vdd - node_n1, "n2": node_n2 - second["drain"], "p3": vdd - node_a},
        # The follower's sources work across mirror 1's VSG, which is least at 1 nA hot.
        "source_margin": (vdd - mirror1_gate) - 2.0 / gm_id(pmos, *unit["bias"], source_vsg, source_vsg),
        "follower_bias": SOURCES * sink,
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
    gate_cap = lookup.lookup(pmos, "CGG", W=unit["p1"][0], L=unit["p1"][1], VGS=first["gate"], VDS=first["gate"])
    follower_vsg, follower_vds = first["follower_vsg"], chain["nodes"]["IN"]
    follower_caps = {name: lookup.lookup(pmos, name, W=unit["m1_follower"][0], L=unit["m1_follower"][1],
                                         VGS=follower_vsg, VDS=max(follower_vds, float(pmos.vds[0])))
                     for name in ("CGS", "CGD")}
    pd_pole = (first["gm_id"] * INPUT * first["follower_gain"]
               / (2 * math.pi * (DETECTOR_CAP + follower_caps["CGD"])))
    bus_cap = (RATIO + 1 + TAIL_UNITS + HELPERS) * gate_cap + follower_caps["CGS"]
    bus_pole = (first["follower_gm"] + first["helper_gm"]) / (2 * math.pi * bus_cap)

    # The amplifier's offset moves D4 against the diode, and M4's current with it.
    stages["m2_amp"] = second["gds_id"] * amplifier_offset(models, unit, second)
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
        ends[f"{current * 1e9:g}n"] = {"gain": point["gain"], "margin": point["margin"], "least": point["least"],
                                       "headroom": point["headroom"], "source_margin": point["source_margin"]}

    return {
        "corner": corner.name, "gain": chain["gain"], "e": systematic, "sigma": gain_sigma, "pd_pole": pd_pole,
        "bus_pole": bus_pole, "follower_gain": first["follower_gain"], "source_margin": chain["source_margin"],
        "follower_bias": chain["follower_bias"],
        "rms": math.hypot(systematic, gain_sigma), "stage_sigma": stages,
        "ratios": {"p1": first["ratio"], "n2": second["ratio"], "p3": third["ratio"]},
        "nodes": chain["nodes"], "margins": chain["margins"], "margin": chain["margin"], "least": chain["least"],
        "headroom": {**chain["headroom"], "tail": comparator["tail_headroom"]},
        "inversion": shares, "slope_mv": 1e3 / load_gm_id, "offset_mv": comparator["offset"] * 1e3,
        "threshold_sigma": threshold_sigma, "threshold_shares": threshold_shares, "ends": ends,
        "gm_id": {"p1": first["gm_id"], "n2": second["gm_id"], "p3": third["gm_id"], "load": load_gm_id,
                  "comp_in": comparator["pair_gm_id"], "comp_load": comparator["mirror_gm_id"]},
    }


# SEARCH
def load_tables(corners):
    """Tables of every corner, and the ff_hot tables of the amplifier's hot check."""
    names = [corner.name for corner in corners] + [HOT_TABLES]
    return {name: {device: tables.load(device, name) for device in kit.DEVICES} for name in dict.fromkeys(names)}


# Devices of mirror 2's amplifier held in saturation at 10 nA and at each check. The drive side sets the
# amplifier's output range, which ends below 100 nA by design, so it is held at 1 nA hot only.
HELD = ("tail", "sense", "load", "cascode")
HELD_HOT = HELD + ("drive",)


def amplifier_checks(tabs, sizes):
    """Mirror 2's regulated point at 1 nA hot and at 100 nA cold, where the checks of its amplifier are made."""
    unit = {key: (value["w"], value["l"]) for key, value in sizes.items()}
    cold = next(corner for corner in kit.read_corners(kit.LIMITS) if corner.name == COLD)
    found = {}
    for label, corner, table, current, held in (("1 nA hot", HOT, HOT_TABLES, RANGE[0], HELD_HOT),
                                                ("100 nA hot", HOT, HOT_TABLES, RANGE[-1], ()),
                                                ("100 nA cold", cold, COLD, RANGE[-1], HELD)):
        point = chain_point(corner, tabs[table], unit, current)
        # At 1 nA hot mirror 1's VSG leaves the follower's sources short of saturation, where they still
        # carry most of their current and the helpers bias the follower as well, so it is reported there.
        found[label] = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "gain": point["gain"],
                        "margins": point["margins"], "nodes": point["nodes"], "held": held,
                        "source_margin": point["source_margin"], "source_held": label != "1 nA hot"}
    return found


def feasible(points, checks):
    """Reasons that a sizing misses its targets at some corner or check, empty when it meets them all."""
    reasons = []
    for point in points.values():
        name = point["corner"]
        if abs(point["e"]) > SYSTEMATIC_MAX:
            reasons.append(f"{name}: systematic gain error {point['e']:+.2%}")
        if point["sigma"] > GAIN_SIGMA_MAX:
            reasons.append(f"{name}: gain sigma {point['sigma']:.2%}")
        if point["threshold_sigma"] > THRESHOLD_SIGMA_MAX:
            reasons.append(f"{name}: threshold sigma {point['threshold_sigma']:.2%}")
        if point["pd_pole"] < PD_POLE_MIN:
            reasons.append(f"{name}: PD pole {point['pd_pole'] / 1e3:.1f} kHz")
        if point["source_margin"] < 0:
            reasons.append(f"{name}: the follower's source is {-point['source_margin'] * 1e3:.0f} mV out of saturation")
        if point["bus_pole"] < BUS_POLE_RATIO * point["pd_pole"]:
            reasons.append(f"{name}: gate bus pole {point['bus_pole'] / 1e3:.1f} kHz, under {BUS_POLE_RATIO:g} times "
                           f"the PD pole")
        for key in HELD:
            if point["margins"][key] < 0:
                reasons.append(f"{name}: mirror 2's {key} is {-point['margins'][key] * 1e3:.0f} mV out of saturation")
        for key, value in point["headroom"].items():
            if value < OUTPUT_HEADROOM:
                reasons.append(f"{name}: {key} output headroom {value:.3f} V")
        for label, end in point.get("ends", {}).items():
            if "failure" in end:
                reasons.append(f"{name} at {label}A: {end['failure']}")
                continue
            for key, value in end["headroom"].items():
                if value < OUTPUT_HEADROOM:
                    reasons.append(f"{name} at {label}A: {key} output headroom {value:.3f} V")
            if abs(end["gain"] / 64 - 1) > RANGE_ERROR_MAX:
                reasons.append(f"{name} at {label}A: gain {end['gain']:.2f}")
            if end["source_margin"] < 0:
                reasons.append(f"{name} at {label}A: the follower's source is {-end['source_margin'] * 1e3:.0f} mV out of "
                               "saturation")
    for label, check in checks.items():
        if abs(check["gain"] / 64 - 1) > RANGE_ERROR_MAX:
            reasons.append(f"{label}: gain {check['gain']:.2f}")
        if check["source_held"] and check["source_margin"] < 0:
            reasons.append(f"{label}: the follower's source is {-check['source_margin'] * 1e3:.0f} mV out of saturation")
        for key in check["held"]:
            if check["margins"][key] < 0:
                reasons.append(f"{label}: mirror 2's {key} is {-check['margins'][key] * 1e3:.0f} mV out of saturation")
    return reasons


def gate_area(sizes):
    counts = {"p1": 5 + TAIL_UNITS + HELPERS, "m1_follower": 1, "n2": 5, "n2c": 4 * CASCODE_STACK, "p3": 5, "load": 1, "comp_in": 2,
              "comp_load": 2, "m2_pair": 2 * PAIR_STACK, "m2_load": 2 * LOAD_STACK}
    return sum(count * sizes[key]["w"] * sizes[key]["l"] for key, count in counts.items())


def evaluate(corners, tabs, sizes, models):
    return {corner.name: corner_point(corner, tabs[corner.name], sizes, models) for corner in corners}


def misses_of(corners, tabs, sizes, models):
    return feasible(evaluate(corners, tabs, sizes, models), amplifier_checks(tabs, sizes))


PASSES = 3


def choose(corners, tabs, models, start):
    """Smallest gate area that meets every target, one unit at a time, in up to PASSES passes.

    Every unit takes the smallest area that keeps the whole design within its targets, largest units first.
    While no candidate of a unit meets every target, the unit takes the one with the fewest misses, and a
    later pass revisits it.
    """
    sizes = {key: dict(value) for key, value in start.items()}
    log = []
    for number in range(1, PASSES + 1):
        before = {key: dict(value) for key, value in sizes.items()}
        for key in ("n2c", "m2_pair", "m2_load", "n2", "p1", "m1_follower", "p3", "load", "comp_load", "comp_in"):
            best = None
            for w, l in CHOICES[key]:
                trial = dict(sizes)
                trial[key] = {"w": w, "l": l}
                try:
                    misses = len(misses_of(corners, tabs, trial, models))
                except (lookup.QueryError, SizingError):
                    continue
                rank = (misses, w * l, l, w)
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
ROLES = {"p1": f"mirror 1, its {HELPERS} helpers and the {TAIL_UNITS} tail units of mirror 2's amplifier, PMOS",
         "m1_follower": "follower from PD to mirror 1's gates, PMOS in its own well", "n2": "mirror 2, NMOS",
         "n2c": f"mirror 2 output cascode, {CASCODE_STACK} in series, NMOS",
         "m2_pair": f"mirror 2 amplifier pair, {PAIR_STACK} in series a side, PMOS",
         "m2_load": f"mirror 2 amplifier load, {LOAD_STACK} in series a side, NMOS", "p3": "mirror 3, PMOS",
         "load": "load M7, NMOS", "comp_in": "comparator input pair, PMOS", "comp_load": "comparator mirror load, NMOS"}
MARGINS = ("tail", "drive", "sense", "load", "cascode")


def grid_text():
    widths = ", ".join(f"{value:g}" for value in tables.WIDTHS)
    return (f"The gm/ID tables hold single fingers of W = {widths} um and {len(tables.LENGTHS)} lengths from "
            f"{tables.LENGTHS[0]:g} um to {tables.LENGTHS[-1]:g} um, swept over VGS in "
            f"{(tables.VGS[1] - tables.VGS[0]) * 1e3:.0f} mV steps to {tables.VGS[-1]:g} V and over "
            f"{len(tables.VDS)} VDS points to {tables.VDS[-1]:g} V, at VSB of "
            + ", ".join(f"{value:g}" for value in tables.VSB) + " V. The lookup interpolates on log W and log L.")


def report_text(sizes, points, checks, models):
    lines = [grid_text(), "", "## Sizes", "", "| Unit | Role | W (um) | L (um) |", "|---|---|---|---|"]
    lines += [f"| {key} | {role} | {sizes[key]['w']:g} | {sizes[key]['l']:g} |" for key, role in ROLES.items()]
    lines += ["", "## Gain chain", "",
              "The systematic error e is the predicted gain over 64, less one, with every device read at its own "
              "drain voltage. Sigma is the predicted relative mismatch sigma of the gain, and RMS is "
              "sqrt(e^2 + sigma^2).", "",
              "| Corner | Gain | e | Sigma | RMS | Stage ratios | Amplifier share of sigma | PD pole (kHz) |",
              "|---|---|---|---|---|---|---|---|"]
    for name, point in points.items():
        ratios = ", ".join(f"{value:.3f}" for value in point["ratios"].values())
        lines.append(f"| {name} | {point['gain']:.2f} | {point['e']:+.2%} | {point['sigma']:.2%} | "
                     f"{point['rms']:.2%} | {ratios} | {point['stage_sigma']['m2_amp']:.2%} | "
                     f"{point['pd_pole'] / 1e3:.1f} |")
    lines += ["", "## Mirror 1's follower", "",
              "The follower's gain is its gm against its own and the helpers' gm on the gate bus. The PD pole is the "
              "input unit's gm times that gain against C_det, and the gate bus pole is both gm against every gate "
              f"on the bus, held at {BUS_POLE_RATIO:g} times the PD pole. The follower's bias is {SOURCES} copies of "
              "the VREF sink's current, and the sources' margin is mirror 1's VSG beyond 2 / (gm/ID), in mV, held "
              "everywhere but at 1 nA hot.", "",
              "| Point | PD (V) | Follower bias (nA) | Follower gain | PD pole (kHz) | Gate bus pole (kHz) | "
              "Source margin (mV) |", "|---|---|---|---|---|---|---|"]
    for name, point in points.items():
        lines.append(f"| {name}, 10 nA | {point['nodes']['IN']:.3f} | {point['follower_bias'] * 1e9:.0f} | "
                     f"{point['follower_gain']:.3f} | "
                     f"{point['pd_pole'] / 1e3:.1f} | {point['bus_pole'] / 1e3:.1f} | "
                     f"{point['source_margin'] * 1e3:.0f} |")
    for label, check in checks.items():
        lines.append(f"| {label} | {check['nodes']['IN']:.3f} | | | | | {check['source_margin'] * 1e3:.0f} |")
    lines += ["", "## Mirror 2's amplifier", "",
              "Each margin is a device's VDS beyond 2 / (gm/ID), in mV, with its amplifier holding D4 at the "
              "diode's voltage. A stack of units in series is read as one unit at that many times the current. "
              "The tail, sense, load and cascode margins are held at 10 nA at every corner, at 1 nA hot and at "
              "100 nA cold, and the drive side's at 1 nA hot. The drive side sets the amplifier's output range, "
              "which ends below 100 nA. There M4 is saturated on its own, and the gain at 100 nA hot and cold is "
              f"held within {RANGE_ERROR_MAX:.0%} of 64 like the gain at the ends of the range.", "",
              "| Point | Gain | n1 (V) | VCAS (V) | Tail (V) | " + " | ".join(MARGINS) + " |",
              "|---|---|---|---|---|" + "---|" * len(MARGINS)]
    rows = [(f"{name}, 10 nA", point["gain"], point["nodes"], point["margins"]) for name, point in points.items()]
    rows += [(f"{label} (ff, {check['vdd']:g} V, {check['temp']:g} C)", check["gain"], check["nodes"],
              check["margins"]) for label, check in checks.items()]
    for label, gain, nodes, margins in rows:
        lines.append(f"| {label} | {gain:.2f} | {nodes['n1']:.3f} | {nodes['vcas']:.3f} | {nodes['tail']:.3f} | "
                     + " | ".join(f"{margins[key] * 1e3:.0f}" for key in MARGINS) + " |")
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
              "across every mirror output).", "",
              "| Corner | Input | Gain | Least amplifier margin (mV) | Least headroom (V) |", "|---|---|---|---|---|"]
    for name, point in points.items():
        for label, end in point["ends"].items():
            if "failure" in end:
                lines.append(f"| {name} | {label}A | no operating point: {end['failure']} | | |")
                continue
            least = min(end["headroom"], key=end["headroom"].get)
            lines.append(f"| {name} | {label}A | {end['gain']:.2f} | {end['margin'] * 1e3:.0f} ({end['least']}) | "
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
    checks = amplifier_checks(tabs, sizes)
    misses = feasible(points, checks)
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    records.write_json({"generated_by": "dapsim.pixel.sizing", "units": sizes}, output / "sizes.json")
    prediction = {name: {"e": point["e"], "sigma": point["sigma"], "rms": point["rms"],
                         "threshold_sigma": point["threshold_sigma"]} for name, point in points.items()}
    records.write_json({"generated_by": "dapsim.pixel.sizing", "sizes": sizes, "corners": prediction},
                       output / "prediction.json")
    records.write_json({"generated_by": "dapsim.pixel.sizing", "points": points, "checks": checks, "search": log,
                        "misses": misses}, output / "points.json")
    (output / "sizing.md").write_text(report_text(sizes, points, checks, models))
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

import json
import math
from pathlib import Path

from .. import kit
from ..netlist import Cell, Device, Instance

SIZES_FILE = kit.ROOT / "build" / "sizing" / "sizes.json"

UNITS = ("p1", "n2", "n2c", "p3", "load", "comp_in", "comp_load", "bias", "m2_pair", "m2_load", "m1_follower")
RATIO = 4
TAIL_UNITS = 4        # mirror 1 units that feed the tail of mirror 2's amplifier
CASCODE_STACK = 4     # units in series in each of mirror 2's four output cascodes
PAIR_STACK = 2        # units in series on each side of the amplifier's PMOS pair
LOAD_STACK = 8        # units in series on each side of the amplifier's NMOS load
HELPERS = 2           # mirror 1 units as diodes on its gate bus
SOURCES = 2           # bias units that feed the follower, each a copy of the VREF sink's current


class SizesError(Exception):
    pass


def load_sizes(path=None):
    """The unit sizes (W, L in um) that the sizing step wrote."""
    path = Path(SIZES_FILE if path is None else path)
    where = path.relative_to(kit.ROOT) if path.is_relative_to(kit.ROOT) else path
    if not path.is_file():
        raise SizesError(f"{where} does not exist; run 'python3 -m dapsim size' (make size) first")
    again = "run 'python3 -m dapsim size' again"
    try:
        data = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise SizesError(f"{where} is not valid JSON ({error}); {again}") from None
    units = data.get("units") if isinstance(data, dict) else None
    if not isinstance(units, dict):
        raise SizesError(f"{where} holds no table of units; {again}")
    missing = [name for name in UNITS if name not in units]
    unknown = sorted(set(units) - set(UNITS))
    if missing or unknown:
        raise SizesError(f"{where}: missing units {missing}, unknown units {unknown}; {again}")

    sizes = {}
    for name in UNITS:
        size = units[name]
        if not isinstance(size, dict) or set(size) != {"w", "l"} or not all(
                isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                and value > 0 for value in size.values()):
            raise SizesError(f"{where}: size of {name} is not a positive W and L in um: {size!r}; {again}")
        sizes[name] = {"w": float(size["w"]), "l": float(size["l"])}
    return sizes


def _mirror_row(prefix, kind, diode_nets, output_nets, rail, size, row="main", outputs=RATIO):
    """D B B A B B D: the diode in the middle, outputs split evenly around it, a dummy at each end."""
    dummy = dict(kind=kind, d=rail, g=rail, s=rail, b=rail, w=size["w"], l=size["l"], role="D", row=row)
    diode = Device(f"{prefix}a", kind, *diode_nets, w=size["w"], l=size["l"], role="A", row=row)
    units = [Device(f"{prefix}b{index}", kind, *output_nets, w=size["w"], l=size["l"], role="B", row=row)
             for index in range(1, outputs + 1)]
    left, right = units[:outputs // 2], units[outputs // 2:]
    return [Device(f"{prefix}d1", **dummy), *left, diode, *right, Device(f"{prefix}d2", **dummy)]


def mirror_p1(sizes):
    """Mirror 1 with its gates on G, which the follower in dap_m1_follower drives from IN.

    Row main, D B C B C H A H C B C B D: the input unit (A) has its drain on IN and its gate on G, its four
    outputs (B) and the four tail units of mirror 2's amplifier (C) take turns around it, and the two helpers
    (H, drawn with role A) are diodes on G on either side of it, so that G keeps a conductance of its own at
    every input current. Row source, D B A B D: a bias unit as a diode on VBF, which mirror 2's VREF sink pulls
    down, and the two follower sources on either side of it, from VDD into G."""
    size = sizes["p1"]
    unit = dict(kind="pmos", s="VDD", b="VDD", w=size["w"], l=size["l"])
    out = [Device(f"m1b{index}", d="OUT", g="G", role="B", **unit) for index in range(1, RATIO + 1)]
    tail = [Device(f"m1t{index}", d="TAIL", g="G", role="C", **unit) for index in range(1, TAIL_UNITS + 1)]
    helpers = [Device(f"m1h{index}", d="G", g="G", role="A", **unit) for index in range(1, HELPERS + 1)]
    bias = dict(kind="pmos", s="VDD", b="VDD", w=sizes["bias"]["w"], l=sizes["bias"]["l"], row="source")
    sources = [Device(f"m1s{index}", d="G", g="VBF", role="B", **bias) for index in range(1, SOURCES + 1)]
    devices = [_dummy("m1d1", "pmos", "VDD", size), out[0], tail[0], out[1], tail[1], helpers[0],
               Device("m1a", d="IN", g="G", role="A", **unit), helpers[1], tail[2], out[2], tail[3], out[3],
               _dummy("m1d2", "pmos", "VDD", size),
               _dummy("m1sd1", "pmos", "VDD", sizes["bias"], "source"), sources[0],
               Device("m1sa", d="VBF", g="VBF", role="A", **bias), sources[1],
               _dummy("m1sd2", "pmos", "VDD", sizes["bias"], "source")]
    return Cell("dap_mirror_p1", ("VDD", "IN", "OUT", "TAIL", "G", "VBF"), devices, kind="pmos")


def follower(sizes):
    """The PMOS source follower from IN to G, in a well of its own tied to its source so that its gain stays
    near 1, between dummies on G. Its drain is on VSS."""
    size = sizes["m1_follower"]
    devices = [_dummy("mfd1", "pmos", "G", size), Device("mf", "pmos", "VSS", "IN", "G", "G", size["w"], size["l"], "A"),
               _dummy("mfd2", "pmos", "G", size)]
    return Cell("dap_m1_follower", ("G", "IN", "VSS"), devices, kind="pmos", rail="G")


def _stack(prefix, kind, top, gate, bottom, body, size, role, row, count):
    """count units in series from bottom (the first unit's source) to top (the last unit's drain), with
    the inner nodes named prefix1, prefix2 and so on from the bottom."""
    units = []
    for level in range(1, count + 1):
        drain = top if level == count else f"{prefix}{level}"
        source = bottom if level == 1 else f"{prefix}{level - 1}"
        units.append(Device(f"m{prefix}{level}", kind, drain, gate, source, body, size["w"], size["l"], role, row))
    return units


def mirror_n2(sizes):
    """Mirror 2 with a regulated output cascode, the NMOS load of its amplifier, and the sink that biases mirror
    1's follower.

    Row main, D B B A B B D: M3 is a plain diode on IN, and the four M4 units have their gates on IN and their
    drains on D4. Row cascode: four cascodes of CASCODE_STACK units in series carry D4 to OUT with their gates
    on VCAS, each stack in adjacent places, the second and fourth drawn top end first. Row load: the
    amplifier's mirror load, a stack of LOAD_STACK units a side, the diode side (A) on Y and the output side
    (B) on VCAS, in the pattern A B B A repeated, so that each side's centroid is the row's centre. Row sink:
    one load unit with its gate on VREF pulls VBF down, so the follower's bias follows IREF and not VBP, whose
    comparator units kick it when OUT moves."""
    main = _mirror_row("m3", "nmos", ("IN", "IN", "VSS", "VSS"), ("D4", "IN", "VSS", "VSS"), "VSS", sizes["n2"])
    size = sizes["n2c"]
    cascodes = []
    for index in range(1, RATIO + 1):
        stack = _stack(f"c{index}x", "nmos", "OUT", "VCAS", "D4", "VSS", size, "B", "cascode", CASCODE_STACK)
        cascodes += stack if index % 2 else stack[::-1]
    cascodes = [_dummy("mcd1", "nmos", "VSS", size, "cascode"), *cascodes, _dummy("mcd2", "nmos", "VSS", size, "cascode")]
    size = sizes["m2_load"]
    diode = iter(_stack("ly", "nmos", "Y", "Y", "VSS", "VSS", size, "A", "load", LOAD_STACK))
    output = iter(_stack("lv", "nmos", "VCAS", "Y", "VSS", "VSS", size, "B", "load", LOAD_STACK))
    load = [next(diode if role == "A" else output) for role in "ABBA" * (LOAD_STACK // 2)]
    load = [_dummy("mld1", "nmos", "VSS", size, "load"), *load, _dummy("mld2", "nmos", "VSS", size, "load")]
    sink = [_dummy("mbd1", "nmos", "VSS", size, "sink"),
            Device("mbn", "nmos", "VBF", "VREF", "VSS", "VSS", size["w"], size["l"], "A", "sink"),
            _dummy("mbd2", "nmos", "VSS", size, "sink")]
    return Cell("dap_mirror_n2", ("VSS", "IN", "OUT", "D4", "VCAS", "Y", "VREF", "VBF"), main + cascodes + load + sink,
                kind="nmos")


def mirror2_pair(sizes):
    """The PMOS pair of mirror 2's amplifier, PAIR_STACK units in series a side, in a well of its own tied to
    its tail. The side whose gate is on D4 (A) drives VCAS, so a rise of D4 above IN pulls VCAS down; the side
    on IN (B) feeds the load's diode at Y. The units sit as A B B A between dummies, each side's bottom unit
    on the left."""
    size = sizes["m2_pair"]
    drive = _stack("pv", "pmos", "VCAS", "D4", "TAIL", "TAIL", size, "A", "main", PAIR_STACK)
    sense = _stack("py", "pmos", "Y", "IN", "TAIL", "TAIL", size, "B", "main", PAIR_STACK)
    devices = [_dummy("mpd1", "pmos", "TAIL", size), drive[0], *sense, drive[1], _dummy("mpd2", "pmos", "TAIL", size)]
    return Cell("dap_m2_pair", ("TAIL", "IN", "D4", "VCAS", "Y"), devices, kind="pmos", rail="TAIL")


def mirror_p3(sizes):
    size = sizes["p3"]
    devices = _mirror_row("m5", "pmos", ("IN", "IN", "VDD", "VDD"), ("OUT", "IN", "VDD", "VDD"), "VDD", size)
    return Cell("dap_mirror_p3", ("VDD", "IN", "OUT"), devices, kind="pmos")


def load(sizes):
    size = sizes["load"]
    dummy = dict(kind="nmos", d="VSS", g="VSS", s="VSS", b="VSS", w=size["w"], l=size["l"], role="D")
    devices = [Device("m7d1", **dummy), Device("m7a", "nmos", "A", "A", "VSS", "VSS", size["w"], size["l"], "A"),
               Device("m7d2", **dummy)]
    return Cell("dap_load", ("A", "VSS"), devices, kind="nmos")


def _units(prefix, kind, nets, size, role, row, count):
    return [Device(f"{prefix}{index}", kind, *nets, w=size["w"], l=size["l"], role=role, row=row)
            for index in range(1, count + 1)]


def _dummy(name, kind, rail, size, row="main"):
    return Device(name, kind, rail, rail, rail, rail, size["w"], size["l"], "D", row)


def comparator_bias(sizes):
    """The comparator's PMOS current sources on VBP: two tail units around the second stage's source."""
    size = sizes["bias"]
    tail1, tail2 = _units("mtail", "pmos", ("TAIL", "VBP", "VDD", "VDD"), size, "A", "main", 2)
    source = Device("msource", "pmos", "OUT", "VBP", "VDD", "VDD", size["w"], size["l"], "B")
    devices = [_dummy("mbd1", "pmos", "VDD", size), tail1, source, tail2, _dummy("mbd2", "pmos", "VDD", size)]
    return Cell("dap_comp_bias", ("VDD", "VBP", "TAIL", "OUT"), devices, kind="pmos")


def comparator_pair(sizes):
    """The PMOS input pair as A B B A in a well of its own, tied to the tail so that VSB stays zero."""
    size = sizes["comp_in"]
    inn = _units("minn", "pmos", ("X", "INN", "TAIL", "TAIL"), size, "A", "main", 2)
    inp = _units("minp", "pmos", ("Y", "INP", "TAIL", "TAIL"), size, "B", "main", 2)
    devices = [_dummy("mpd1", "pmos", "TAIL", size), inn[0], *inp, inn[1], _dummy("mpd2", "pmos", "TAIL", size)]
    return Cell("dap_comp_pair", ("TAIL", "INP", "INN", "X", "Y"), devices, kind="pmos", rail="TAIL")


def comparator_load(sizes):
    """The NMOS mirror load as A B B A, and the second stage's two units in a row above it."""
    size = sizes["comp_load"]
    diode = _units("mloadx", "nmos", ("X", "X", "VSS", "VSS"), size, "A", "load", 2)
    output = _units("mloady", "nmos", ("Y", "X", "VSS", "VSS"), size, "B", "load", 2)
    stage = _units("mout", "nmos", ("OUT", "Y", "VSS", "VSS"), size, "A", "output", 2)
    devices = [_dummy("mld1", "nmos", "VSS", size, "load"), diode[0], *output, diode[1],
               _dummy("mld2", "nmos", "VSS", size, "load"),
               _dummy("mod1", "nmos", "VSS", size, "output"), *stage, _dummy("mod2", "nmos", "VSS", size, "output")]
    return Cell("dap_comp_load", ("VSS", "X", "Y", "OUT"), devices, kind="nmos")


def comparator(sizes):
    """Two-stage comparator: PMOS pair into an NMOS mirror, then a common-source stage on a VBP source.
    OUT is high when INP is above INN."""
    instances = [Instance("xbias", "dap_comp_bias", ("VDD", "VBP", "tail", "OUT")),
                 Instance("xpair", "dap_comp_pair", ("tail", "INP", "INN", "x", "y")),
                 Instance("xload", "dap_comp_load", ("VSS", "x", "y", "OUT"))]
    return Cell("dap_comp", ("VDD", "VSS", "INP", "INN", "VBP", "OUT"), instances=instances)


def reference(sizes):
    """Four load units in parallel, diode-connected. IREF into VREF puts VREF at node A of a perfect pixel
    at the threshold."""
    size = sizes["load"]
    units = _units("m9a", "nmos", ("VREF", "VREF", "VSS", "VSS"), size, "A", "main", 4)
    devices = [_dummy("m9d1", "nmos", "VSS", size), *units, _dummy("m9d2", "nmos", "VSS", size)]
    return Cell("dap_vref", ("VSS", "VREF"), devices, kind="nmos")


def bias(sizes):
    """One PMOS diode of the comparator's tail unit. IBIAS drawn out of VBP sets each tail unit's current."""
    size = sizes["bias"]
    diode = Device("m10a", "pmos", "VBP", "VBP", "VDD", "VDD", size["w"], size["l"], "A")
    devices = [_dummy("m10d1", "pmos", "VDD", size), diode, _dummy("m10d2", "pmos", "VDD", size)]
    return Cell("dap_bias", ("VDD", "VBP"), devices, kind="pmos")


def pixel(sizes):
    instances = [Instance("xamp", "dap_amp", ("VDD", "VSS", "PD", "A", "VREF")),
                 Instance("xload", "dap_load", ("A", "VSS")),
                 Instance("xcomp", "dap_comp", ("VDD", "VSS", "A", "VREF", "VBP", "OUT"))]
    return Cell("dap_pixel", ("VDD", "VSS", "PD", "VREF", "VBP", "OUT"), instances=instances)


def amp(sizes):
    instances = [Instance("x1", "dap_mirror_p1", ("VDD", "IN", "n1", "tail", "g1", "vbf")),
                 Instance("xf", "dap_m1_follower", ("g1", "IN", "VSS")),
                 Instance("x2", "dap_mirror_n2", ("VSS", "n1", "n2", "d4", "vcas", "y", "VREF", "vbf")),
                 Instance("xpair", "dap_m2_pair", ("tail", "n1", "d4", "vcas", "y")),
                 Instance("x3", "dap_mirror_p3", ("VDD", "n2", "OUT"))]
    return Cell("dap_amp", ("VDD", "VSS", "IN", "OUT", "VREF"), instances=instances)


BUILDERS = (mirror_p1, follower, mirror_n2, mirror2_pair, mirror_p3, load, amp, comparator_bias, comparator_pair, comparator_load,
            comparator, reference, bias, pixel)

# CURRENTS (A) of the comparator and its bias cell at the threshold
IBIAS = 100e-9        # drawn out of VBP, so each tail and source unit carries about 100 nA
IREF = 2.56e-6        # into VREF, so each of the four reference units carries 640 nA


def all_cells(sizes):
    return {cell.name: cell for cell in (build(sizes) for build in BUILDERS)}


import json
import math
from pathlib import Path

from .. import kit
from ..netlist import Cell, Device, Instance

SIZES_FILE = kit.ROOT / "build" / "sizing" / "sizes.json"

UNITS = ("p1", "n2", "n2c", "p3", "load", "comp_in", "comp_load", "bias")
RATIO = 4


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
    size = sizes["p1"]
    devices = _mirror_row("m1", "pmos", ("IN", "IN", "VDD", "VDD"), ("OUT", "IN", "VDD", "VDD"), "VDD", size)
    return Cell("dap_mirror_p1", ("VDD", "IN", "OUT"), devices, kind="pmos")


def mirror_n2(sizes):
    main = _mirror_row("m3", "nmos", ("g3", "g3", "VSS", "VSS"), ("d4", "g3", "VSS", "VSS"), "VSS", sizes["n2"])
    cascode = _mirror_row("m3c", "nmos", ("IN", "IN", "g3", "VSS"), ("OUT", "IN", "d4", "VSS"), "VSS",
                          sizes["n2c"], row="cascode")
    return Cell("dap_mirror_n2", ("VSS", "IN", "OUT"), main + cascode, kind="nmos")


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
    instances = [Instance("xamp", "dap_amp", ("VDD", "VSS", "PD", "A")),
                 Instance("xload", "dap_load", ("A", "VSS")),
                 Instance("xcomp", "dap_comp", ("VDD", "VSS", "A", "VREF", "VBP", "OUT"))]
    return Cell("dap_pixel", ("VDD", "VSS", "PD", "VREF", "VBP", "OUT"), instances=instances)


def amp(sizes):
    instances = [Instance("x1", "dap_mirror_p1", ("VDD", "IN", "n1")),
                 Instance("x2", "dap_mirror_n2", ("VSS", "n1", "n2")),
                 Instance("x3", "dap_mirror_p3", ("VDD", "n2", "OUT"))]
    return Cell("dap_amp", ("VDD", "VSS", "IN", "OUT"), instances=instances)


BUILDERS = (mirror_p1, mirror_n2, mirror_p3, load, amp, comparator_bias, comparator_pair, comparator_load,
            comparator, reference, bias, pixel)

# CURRENTS (A) of the comparator and its bias cell at the threshold
IBIAS = 100e-9        # drawn out of VBP, so each tail and source unit carries about 100 nA
IREF = 2.56e-6        # into VREF, so each of the four reference units carries 640 nA


def all_cells(sizes):
    return {cell.name: cell for cell in (build(sizes) for build in BUILDERS)}


import math
import re
from pathlib import Path

from .. import kit, netlist
from ..netlist import Cell, Device, Instance

CELL = "dap_ldo"
PORTS = ("VIN", "VOUT", "VREF", "IBIAS", "VSS")
CORE = "dap_ldo_core"
CORE_PORTS = ("VIN", "VOUT", "VREF", "FB", "IBIAS", "VSS")
DIVIDER = "dap_ldo_divider"
DIVIDER_PORTS = ("VOUT", "FB", "VSS")

# OPERATING POINT
VREF = 0.5             # V, from outside the block
VOUT = 1.0             # V, twice VREF through the 2:1 divider
IBIAS = 250e-9         # A, drawn out of IBIAS by the bench, through the bias diode from VIN
DIVIDER_CURRENT = 1e-6

# KIT PASSIVES
# The rppd body is rsh l / (w + 12 nm), from weff = w + 6 nm in the subcircuit and xw = 6 nm in res_rppd, and
# each end adds rzspec / w (resistors_mod.lib). The cmim adds CJSW on its perimeter (capacitors_mod.lib).
RPPD_WIDTH_GROWTH = 0.012    # um
RPPD_END = 35e-6             # ohm m
CMIM_PERIMETER = 40e-18      # F/um
# Each end of an rppd carries cax on half its area and cpx on its perimeter, with 0.86 um of head added to its
# length (resistors_mod.lib).
RPPD_AREA_CAP = 90e-18       # F/um2
RPPD_PERIMETER_CAP = 25e-18  # F/um
RPPD_HEAD = 0.86             # um
SEGMENT_MAX = 250.0          # um, longest rppd segment
GRID = 0.01                  # um


class LdoError(Exception):
    pass


# KIT FILES
def section_value(path, section, name):
    """A .param value inside one .LIB section of a kit corner file."""
    path = Path(path)
    if not path.is_file():
        raise LdoError(f"kit file {path} does not exist")
    body = re.search(rf"^\.LIB\s+{section}\s*$(.*?)^\.ENDL", path.read_text(), re.S | re.M | re.I)
    if body is None:
        raise LdoError(f"{path} has no section {section}")
    found = re.findall(rf"^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", body[1], re.M | re.I)
    if len(found) != 1:
        raise LdoError(f"{path}, section {section}: {len(found)} values of {name}, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise LdoError(f"{path}, section {section}: {name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise LdoError(f"{path}, section {section}: {name} = {value!r} is not a positive number")
    return value


def sheet_resistance():
    """rsh of rppd at the typical resistor corner, in ohm per square."""
    return section_value(kit.models_dir() / "cornerRES.lib", "res_typ", "rsh_rppd")


def mim_density():
    """cap_carea of cap_cmim at the typical capacitor corner, in F per um2."""
    return section_value(kit.models_dir() / "cornerCAP.lib", "cap_typ", "cap_carea")


def rppd_resistance(w, l, rsh):
    """One rppd of width w and length l (um), ends included."""
    return rsh * l / (w + RPPD_WIDTH_GROWTH) + 2 * RPPD_END / (w * 1e-6)


def rppd_end_capacitance(w, l):
    """Capacitance to the body at each end of one rppd of width w and length l (um)."""
    return RPPD_AREA_CAP * 0.5 * (l + RPPD_HEAD) * w + RPPD_PERIMETER_CAP * (l + RPPD_HEAD + w)


def rppd_length(resistance, w, rsh):
    """Length (um) of one rppd of width w with the given resistance, on the drawing grid."""
    body = resistance - 2 * RPPD_END / (w * 1e-6)
    if body <= 0:
        raise LdoError(f"{resistance:g} ohm is below the ends of an rppd {w:g} um wide")
    return round(body * (w + RPPD_WIDTH_GROWTH) / rsh / GRID) * GRID


def segments(resistance, w, rsh):
    """Equal series segments, each at most SEGMENT_MAX long, for the given resistance: (count, length)."""
    count = 1
    while rppd_length(resistance / count, w, rsh) > SEGMENT_MAX:
        count += 1
    return count, rppd_length(resistance / count, w, rsh)


def mim_capacitance(side, density):
    """A square cmim of the given side (um)."""
    return density * side ** 2 + CMIM_PERIMETER * 4 * side


def mim_side(capacitance, density):
    """Side (um) of the smallest square cmim on the drawing grid with at least the given capacitance."""
    side = (-4 * CMIM_PERIMETER + math.sqrt((4 * CMIM_PERIMETER) ** 2 + 4 * density * capacitance)) / (2 * density)
    return math.ceil(side / GRID - 1e-6) * GRID


# SIZES
UNITS = ("pass", "pair", "load", "output", "pmirror", "source", "bias", "tail", "clampbias", "clampdiode", "clamp")
CAPACITORS = ("cc", "cff")
RESISTORS = ("rz", "divider", "lcmfb", "degeneration", "minload")


def check_sizes(sizes):
    """Unit sizes (W and L in um, a count), the capacitors, the resistor strings and IBIAS, refused when out of
    shape."""
    if not isinstance(sizes, dict):
        raise LdoError(f"LDO sizes are not a table: {sizes!r}")
    missing = [name for name in (*UNITS, *CAPACITORS, *RESISTORS, "ibias") if name not in sizes]
    if missing:
        raise LdoError(f"LDO sizes lack {', '.join(missing)}")

    def positive(value):
        return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0

    for name in UNITS:
        unit = sizes[name]
        if not isinstance(unit, dict) or set(unit) != {"w", "l", "count"} or not all(map(positive, unit.values())) \
                or unit["count"] != int(unit["count"]):
            raise LdoError(f"LDO unit {name} is not a positive W, L and whole count: {unit!r}")
    parts = [(name, {"w", "l"}) for name in CAPACITORS] + [(name, {"w", "l", "segments"}) for name in RESISTORS]
    for name, keys in parts:
        part = sizes[name]
        if not isinstance(part, dict) or set(part) != keys or not all(map(positive, part.values())):
            raise LdoError(f"LDO part {name} is not positive {', '.join(sorted(keys))}: {part!r}")
    if not positive(sizes["ibias"]):
        raise LdoError(f"LDO bias current {sizes['ibias']!r} is not a positive number")
    return sizes


# CELLS
def _units(prefix, kind, nets, unit, count=None):
    count = unit["count"] if count is None else count
    return [Device(f"{prefix}{index}", kind, *nets, unit["w"], unit["l"]) for index in range(1, int(count) + 1)]


def _chain(prefix, start, end, body, part):
    """rppd segments in series from start to end."""
    count = int(part["segments"])
    nets = [start] + [f"{prefix}_{index}" for index in range(1, count)] + [end]
    return [netlist.rppd(f"{prefix}{index + 1}", nets[index], nets[index + 1], body, part["w"], part["l"])
            for index in range(count)]


def core(sizes):
    """Bias diode and tail, PMOS pair into NMOS loads with local common-mode feedback, the class-AB output on
    GATE, the pull-down limit, the pass device with its standing load, and the Miller branch from GATE to VOUT.

    The loads' gates sit at cm, the middle of two equal rppd strings from da and db, so a difference current
    of the pair swings da and db apart by R times it while their common mode stays at the loads' VGS. The sink
    on GATE is driven from da and the turn device from db, each in weak inversion, so both grow exponentially
    with the error. The turn device feeds a PMOS diode whose source sits on an rppd string from VIN, which
    expands the pull-up a second time. FB drives the da side, so a rising VOUT lifts db and pulls GATE up.
    """
    check_sizes(sizes)
    devices = _units("mbias", "pmos", ("IBIAS", "IBIAS", "VIN", "VIN"), sizes["bias"])
    devices += _units("mtail", "pmos", ("tail", "IBIAS", "VIN", "VIN"), sizes["tail"])
    devices += _units("mfb", "pmos", ("da", "FB", "tail", "tail"), sizes["pair"])
    devices += _units("mref", "pmos", ("db", "VREF", "tail", "tail"), sizes["pair"])

    # LOADS AND LOCAL COMMON-MODE FEEDBACK
    devices += _units("mla", "nmos", ("da", "cm", "VSS", "VSS"), sizes["load"])
    devices += _units("mlb", "nmos", ("db", "cm", "VSS", "VSS"), sizes["load"])
    devices += _chain("rca", "da", "cm", "VSS", sizes["lcmfb"])
    devices += _chain("rcb", "db", "cm", "VSS", sizes["lcmfb"])

    # CLASS-AB OUTPUT
    devices += _units("msink", "nmos", ("GATE", "da", "VSS", "VSS"), sizes["output"])
    devices += _units("mturn", "nmos", ("dc", "db", "VSS", "VSS"), sizes["output"])
    devices += _units("mdc", "pmos", ("dc", "dc", "sd", "VIN"), sizes["pmirror"])
    devices += _chain("rdg", "VIN", "sd", "VSS", sizes["degeneration"])
    devices += _units("msource", "pmos", ("GATE", "dc", "VIN", "VIN"), sizes["source"])

    # PULL-DOWN LIMIT
    devices += _units("mcb", "nmos", ("cg", "cm", "VSS", "VSS"), sizes["clampbias"])
    devices += _units("mcd", "pmos", ("cg", "cg", "VIN", "VIN"), sizes["clampdiode"])
    devices += _units("mclamp", "nmos", ("VIN", "cg", "GATE", "VSS"), sizes["clamp"])

    devices += _units("mpass", "pmos", ("VOUT", "GATE", "VIN", "VIN"), sizes["pass"])
    devices += _chain("rmin", "VOUT", "VSS", "VSS", sizes["minload"])
    devices += _chain("rz", "GATE", "cx", "VSS", sizes["rz"])
    devices.append(netlist.cmim("cc", "cx", "VOUT", sizes["cc"]["w"], sizes["cc"]["l"]))
    return Cell(CORE, CORE_PORTS, devices)


def divider(sizes):
    """Two equal rppd strings, VOUT to FB and FB to VSS, and the feed-forward cmim across the upper one.

    The cmim hands FB the whole of a fast move of VOUT rather than half of it, which doubles the error that
    wakes the output stage, and puts a zero below the unity-gain frequency. It sits in the divider so that the
    loop bench's break at FB cuts both paths.
    """
    check_sizes(sizes)
    devices = _chain("rt", "VOUT", "FB", "VSS", sizes["divider"]) + _chain("rb", "FB", "VSS", "VSS", sizes["divider"])
    devices.append(netlist.cmim("cff", "VOUT", "FB", sizes["cff"]["w"], sizes["cff"]["l"]))
    return Cell(DIVIDER, DIVIDER_PORTS, devices)


def top(sizes):
    instances = [Instance("core", CORE, ("VIN", "VOUT", "VREF", "FB", "IBIAS", "VSS")),
                 Instance("divider", DIVIDER, ("VOUT", "FB", "VSS"))]
    return Cell(CELL, PORTS, instances=instances)


def cell_files(sizes):
    """The text of each cell's file by cell name: the two parts, which the loop bench places apart to break FB
    between them, and dap_ldo, which joins them."""
    return {cell.name: netlist.cell_file(cell, "dapsim.ldo.cells")
            for cell in (core(sizes), divider(sizes), top(sizes))}


def write(sizes, directory):
    return netlist.write({f"{name}.spice": text for name, text in cell_files(sizes).items()}, directory)


def model_lines(corner, res="typ", cap="typ"):
    """MOS, resistor and capacitor models of a corner, as signoff loads them."""
    folder = kit.models_dir()
    return kit.model_lines(corner) + [f".lib {folder / 'cornerRES.lib'} res_{res}",
                                      f".lib {folder / 'cornerCAP.lib'} cap_{cap}"]

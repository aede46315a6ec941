import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

SIZES_FILE = kit.ROOT / "build" / "sizing" / "sizes.json"

UNITS = ("p1", "n2", "n2c", "p3", "load", "comp_in", "comp_load", "bias")
RATIO = 4


@dataclass(frozen=True)
class Device:
    name: str
    kind: str          # nmos or pmos
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    role: str          # A diode, B output, D dummy
    row: str = "main"

    @property
    def model(self):
        return f"sg13_lv_{self.kind}"

    def line(self):
        """The device's SPICE instance line."""
        return (f"X{self.name} {self.d} {self.g} {self.s} {self.b} {self.model} "
                f"w={self.w:g}u l={self.l:g}u ng=1")


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nets: tuple


@dataclass
class Cell:
    name: str
    ports: tuple
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    kind: str = ""     # nmos or pmos for a single-well cell

    def rows(self):
        """Device rows in drawing order, each a list of devices left to right."""
        order = {}
        for device in self.devices:
            order.setdefault(device.row, []).append(device)
        return order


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


def comparator(sizes):
    """Two-stage comparator: PMOS pair into an NMOS mirror, then a common-source stage. OUT is high when
    INP is above INN. The pair's well is tied to its own tail to hold VSB at zero."""
    pair, mirror, bias = sizes["comp_in"], sizes["comp_load"], sizes["bias"]
    devices = [
        Device("mtail1", "pmos", "tail", "VBP", "VDD", "VDD", bias["w"], bias["l"], "C", row="tail"),
        Device("mtail2", "pmos", "tail", "VBP", "VDD", "VDD", bias["w"], bias["l"], "C", row="tail"),
        Device("minn", "pmos", "x", "INN", "tail", "tail", pair["w"], pair["l"], "A", row="pair"),
        Device("minp", "pmos", "y", "INP", "tail", "tail", pair["w"], pair["l"], "B", row="pair"),
        Device("mloadx", "nmos", "x", "x", "VSS", "VSS", mirror["w"], mirror["l"], "A", row="load"),
        Device("mloady", "nmos", "y", "x", "VSS", "VSS", mirror["w"], mirror["l"], "B", row="load"),
        Device("mout", "nmos", "OUT", "y", "VSS", "VSS", mirror["w"], mirror["l"], "C", row="output"),
        Device("msource", "pmos", "OUT", "VBP", "VDD", "VDD", bias["w"], bias["l"], "C", row="output"),
    ]
    return Cell("dap_comp", ("VDD", "VSS", "INP", "INN", "VBP", "OUT"), devices)


def amp(sizes):
    instances = [Instance("x1", "dap_mirror_p1", ("VDD", "IN", "n1")),
                 Instance("x2", "dap_mirror_n2", ("VSS", "n1", "n2")),
                 Instance("x3", "dap_mirror_p3", ("VDD", "n2", "OUT"))]
    return Cell("dap_amp", ("VDD", "VSS", "IN", "OUT"), instances=instances)


BUILDERS = (mirror_p1, mirror_n2, mirror_p3, load, amp, comparator)


def all_cells(sizes):
    return {cell.name: cell for cell in (build(sizes) for build in BUILDERS)}


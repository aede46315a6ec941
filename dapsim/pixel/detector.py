import argparse
import ast
import json
import math
import operator
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from .. import kit, records, spice
from . import cells

DETECTOR_FILE = kit.ROOT / "build" / "detector" / "detector.json"
GENERATOR = "dapsim.pixel.detector"
DIODE = "ddnwpsub"
WINDOW = 60.0              # um, side of the n-well window
INPUT_CURRENT = 10e-9      # A, detector current at the specified point

# ngspice constants (const.h)
BOLTZMANN = 1.38064852e-23
CHARGE = 1.6021766208e-19
KELVIN = 273.15
REFERENCE = 27.0 + KELVIN


class DetectorError(Exception):
    pass


@dataclass(frozen=True)
class Junction:
    name: str
    model: str
    area: float
    perimeter: float
    parameters: dict


# EXPRESSIONS
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?(?![\w(])", re.I)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos, ast.Lt: operator.lt,
             ast.Gt: operator.gt, ast.LtE: operator.le, ast.GtE: operator.ge, ast.Eq: operator.eq,
             ast.NotEq: operator.ne}
FUNCTIONS = {"sqrt": math.sqrt, "ln": math.log, "log": math.log, "exp": math.exp, "abs": abs, "min": min,
             "max": max, "floor": math.floor}


def evaluate(text, names, where):
    """A SPICE parameter expression, with unit suffixes and the names defined so far."""
    source = NUMBER.sub(lambda match: repr(float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1)),
                        text.strip().strip("'\"{}"))
    try:
        tree = ast.parse(source, mode="eval")
    except SyntaxError:
        raise DetectorError(f"{where}: cannot parse expression {text!r}") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise DetectorError(f"{where}: unknown name {node.id!r} in {text!r}")
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        if isinstance(node, ast.Compare) and len(node.ops) == 1 and type(node.ops[0]) in OPERATORS:
            return float(OPERATORS[type(node.ops[0])](walk(node.left), walk(node.comparators[0])))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id.lower() in FUNCTIONS:
            return float(FUNCTIONS[node.func.id.lower()](*(walk(argument) for argument in node.args)))
        raise DetectorError(f"{where}: unsupported expression {text!r}")

    try:
        return walk(tree)
    except (ArithmeticError, ValueError, TypeError) as error:
        raise DetectorError(f"{where}: cannot evaluate {text!r}: {error}") from None


def assignments(text):
    """name=value pairs of a card, where a value may be a quoted expression with spaces."""
    return re.findall(r"(\w+)\s*=\s*('[^']*'|\"[^\"]*\"|\{[^}]*\}|[^\s=]+)", text)


# KIT MODEL FILES
def logical_lines(path):
    """Lines of a SPICE file with comments dropped and '+' continuations joined, and their line numbers."""
    if not path.is_file():
        raise DetectorError(f"kit model file {path} does not exist")
    lines = []
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise DetectorError(f"{path}: line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def diode_library(corner, models=None):
    """The file that the corner's section of cornerDIO.lib includes for the detector diode."""
    models = Path(models or kit.models_dir())
    corners = models / "cornerDIO.lib"
    section = f"dio_{corner.process}"
    inside = False
    included = []
    for number, line in logical_lines(corners):
        words = line.split()
        if words[0].lower() == ".lib" and len(words) == 2 and words[1].lower() == section:
            inside = True
        elif words[0].lower() == ".endl":
            inside = False
        elif inside and words[0].lower() == ".include":
            included.append(models / words[1].strip("'\""))
    if not included:
        raise DetectorError(f"{corners} has no section {section} with included files")
    for path in included:
        if any(line.lower().split()[:2] == [".subckt", DIODE] for _, line in logical_lines(path)):
            return path
    raise DetectorError(f"no file included by section {section} of {corners} defines {DIODE}")


def junctions(path, length=WINDOW * 1e-6, width=WINDOW * 1e-6):
    """The diodes of the detector subcircuit with their areas, perimeters and evaluated model parameters."""
    path = Path(path)
    body = None
    for number, line in logical_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == DIODE:
            body = []
        elif body is not None and words[0].lower() == ".ends":
            break
        elif body is not None:
            body.append((number, line))
    else:
        raise DetectorError(f"{path}: subcircuit {DIODE} is missing or has no .ends")

    names = {"l": length, "w": width}
    instances = []
    cards = {}
    active = [True]
    for number, line in body:
        where = f"{path}: line {number}"
        keyword = line.split()[0].lower()
        if keyword == ".if":
            active.append(active[-1] and bool(evaluate(line[3:], names, where)))
        elif keyword == ".else":
            if len(active) < 2:
                raise DetectorError(f"{where}: .else without .if")
            active[-1] = active[-2] and not active[-1]
        elif keyword == ".endif":
            if len(active) < 2:
                raise DetectorError(f"{where}: .endif without .if")
            active.pop()
        elif not active[-1]:
            continue
        elif keyword in (".param", ".params"):
            for name, value in assignments(line.split(None, 1)[1] if " " in line else ""):
                if name.lower() not in ("l", "w"):
                    names[name.lower()] = evaluate(value, names, where)
        elif keyword == ".model":
            words = line.split()
            if len(words) < 3 or words[2].lower() != "d":
                raise DetectorError(f"{where}: expected a diode model card")
            cards[words[1].lower()] = (where, assignments(" ".join(words[3:])))
        elif keyword.startswith("d"):
            words = line.split()
            if len(words) < 4:
                raise DetectorError(f"{where}: diode line has no model")
            instances.append((where, words[0], words[3].lower(), assignments(" ".join(words[4:]))))
        else:
            raise DetectorError(f"{where}: unexpected line in {DIODE}: {line!r}")
    if len(active) != 1:
        raise DetectorError(f"{path}: .if without .endif in {DIODE}")
    if not instances:
        raise DetectorError(f"{path}: {DIODE} holds no diode")

    result = []
    for where, name, model, settings in instances:
        if model not in cards:
            raise DetectorError(f"{where}: model {model} of {name} is not defined in {DIODE}")
        values = {key.lower(): evaluate(value, names, where) for key, value in settings}
        model_where, model_settings = cards[model]
        parameters = {key.lower(): evaluate(value, names, model_where) for key, value in model_settings}
        result.append(Junction(name, model, values.get("area", 1.0), values.get("pj", 0.0), parameters))
    return result


# JUNCTION CAPACITANCE
def pick(parameters, *names, default):
    for name in names:
        if name in parameters:
            return parameters[name]
    return default


def potential_factors(nominal, temperature):
    """The ngspice tlevc=0 terms that move a built-in potential from tnom to the device temperature."""
    def terms(kelvin):
        thermal = BOLTZMANN * kelvin / CHARGE
        gap = 1.16 - 7.02e-4 * kelvin * kelvin / (kelvin + 1108)
        argument = -gap / (2 * BOLTZMANN * kelvin) + 1.1150877 / (BOLTZMANN * 2 * REFERENCE)
        return kelvin / REFERENCE, -2 * thermal * (1.5 * math.log(kelvin / REFERENCE) + CHARGE * argument)
    return terms(nominal), terms(temperature)


def adjusted(capacitance, potential, grading, nominal, temperature):
    (ratio_nominal, shift_nominal), (ratio, shift) = potential_factors(nominal, temperature)
    base = (potential - shift_nominal) / ratio_nominal
    capacitance /= 1 + grading * (400e-6 * (nominal - REFERENCE) - (potential - base) / base)
    new_potential = shift + ratio * base
    capacitance *= 1 + grading * (400e-6 * (temperature - REFERENCE) - (new_potential - base) / base)
    return capacitance, new_potential


def junction_capacitance(junction, reverse, temp):
    """Depletion capacitance in farads of one diode at a reverse voltage and a temperature in C."""
    parameters = junction.parameters
    level = pick(parameters, "tlevc", default=0.0)
    nominal = pick(parameters, "tnom", default=27.0) + KELVIN
    temperature = temp + KELVIN
    terms = []
    for cap, potential, grading, size, defaults in (
            (("cj", "cjo", "cj0"), ("vj", "pb"), ("mj", "m"), junction.area, (1.0, 0.5)),
            (("cjsw", "cjp"), ("php",), ("mjsw",), junction.perimeter, (1.0, 0.33))):
        c0 = pick(parameters, *cap, default=0.0) * size
        vj = pick(parameters, *potential, default=defaults[0])
        mj = pick(parameters, *grading, default=defaults[1])
        if c0 == 0:
            continue
        if level == 0:
            c0, vj = adjusted(c0, vj, mj, nominal, temperature)
        else:
            raise DetectorError(f"{junction.model}: tlevc={level:g} is not handled")
        terms.append(c0 / (1 + reverse / vj) ** mj)
    return sum(terms)


def capacitance(parts, reverse, temp):
    if reverse < 0:
        raise DetectorError(f"reverse voltage {reverse:g} V is negative; the window must not be forward biased")
    return sum(junction_capacitance(junction, reverse, temp) for junction in parts)


# PD OPERATING POINT
def diode_unit(sizes):
    """Mirror 1's input unit at the given sizes, whose drain is PD."""
    cell = cells.mirror_p1(sizes)
    units = [device for device in cell.devices if device.d == "IN"]
    if len(units) != 1:
        raise DetectorError(f"{cell.name} has {len(units)} units on IN, expected one")
    return units[0]


def input_devices(sizes):
    """The devices that set PD: mirror 1's input unit, its helpers and the follower's sources on G, the follower
    from PD to G, the bias diode on VBF, mirror 2's VREF sink that pulls it, and dap_vref's units."""
    mirror = cells.mirror_p1(sizes)
    helpers = [device for device in mirror.devices if device.d == "G" and device.g == "G"]
    sources = [device for device in mirror.devices if device.d == "G" and device.g == "VBF"]
    diodes = [device for device in mirror.devices if device.d == "VBF" and device.g == "VBF"]
    followers = [device for device in cells.follower(sizes).devices if device.role != "D"]
    sinks = [device for device in cells.mirror_n2(sizes).devices if device.g == "VREF"]
    references = [device for device in cells.reference(sizes).devices if device.role != "D"]
    if not helpers or not sources or len(diodes) != 1 or len(followers) != 1 or len(sinks) != 1 or not references:
        raise DetectorError("dap_mirror_p1, dap_m1_follower, dap_mirror_n2 or dap_vref do not hold the input's devices")
    nets = {"IN": "pd", "G": "g", "VDD": "vdd", "VSS": "0", "VBF": "vbf", "VREF": "vref"}
    return [replace(device, d=nets[device.d], g=nets[device.g], s=nets[device.s], b=nets[device.b])
            for device in [diode_unit(sizes), *helpers, *sources, *diodes, *followers, *sinks, *references]]


def pd_deck(corner, devices, current=INPUT_CURRENT):
    lines = "\n".join(device.line() for device in devices)
    return (f"PD voltage at {corner.name}, generated by {GENERATOR}\n{kit.header(corner)}\n"
            f"{lines}\n\nVdd vdd 0 {{vdd}}\nIref vdd vref {cells.IREF:g}\nIdet pd 0 {current:g}\n\n"
            ".control\nop\nlet vsg = v(vdd) - v(pd)\nlet pd = v(pd)\nprint vsg pd\n.endc\n.end\n")


def pd_voltages(corners, devices, runs=spice.RUNS):
    jobs = [spice.Job(f"detector_pd_{corner.name}", pd_deck(corner, devices), ("vsg", "pd")) for corner in corners]
    results = spice.run(jobs, root=runs)
    return {corner.name: results[f"detector_pd_{corner.name}"] for corner in corners}


# RESULTS
def inputs(corners, sizes):
    models = kit.models_dir()
    stamps = [f"{name}:{(models / name).stat().st_size}:{int((models / name).stat().st_mtime)}"
              for name in ("cornerDIO.lib", "diodes.lib") if (models / name).is_file()]
    unit = diode_unit(sizes)
    # The follower and its bias set how far PD sits under the gate bus, so their sizes are inputs too.
    return {"kit_version": kit.kit_version(), "diode_files": stamps, "window_um": WINDOW,
            "input_current": INPUT_CURRENT, "unit": {"device": unit.model, "w_um": unit.w, "l_um": unit.l},
            "follower": {"w_um": sizes["m1_follower"]["w"], "l_um": sizes["m1_follower"]["l"]},
            "bias": {"w_um": sizes["bias"]["w"], "l_um": sizes["bias"]["l"]},
            "sink": {"w_um": sizes["m2_load"]["w"], "l_um": sizes["m2_load"]["l"]},
            "reference": {"w_um": sizes["load"]["w"], "l_um": sizes["load"]["l"]},
            "corners": [{"name": c.name, "process": c.process, "vdd": c.vdd, "temp": c.temp} for c in corners]}


def largest(rows):
    """The corner whose capacitance at its PD voltage is the largest."""
    if not rows:
        raise DetectorError("no corners to choose the bench capacitance from")
    return max(rows, key=lambda name: rows[name]["cdet"])


def compute(sizes, limits=kit.LIMITS, runs=spice.RUNS):
    corners = kit.read_corners(limits)
    operating = pd_voltages(corners, input_devices(sizes), runs)
    rows = {}
    for corner in corners:
        parts = junctions(diode_library(corner))
        pd = operating[corner.name]["pd"]
        rows[corner.name] = {"vdd": corner.vdd, "temp": corner.temp, "vsg": operating[corner.name]["vsg"],
                             "pd": pd, "cdet_0v": capacitance(parts, 0.0, corner.temp),
                             "cdet": capacitance(parts, pd, corner.temp)}
    worst = largest(rows)
    return {"generated_by": f"{GENERATOR}; do not edit", "inputs": inputs(corners, sizes), "corners": rows,
            "bench_corner": worst, "bench_capacitance": rows[worst]["cdet"]}


def write(result, path=DETECTOR_FILE):
    return records.write_json(result, path)


def read(path=None, sizes=None, limits=kit.LIMITS):
    """The detector step's results. Given sizes, a file made from other sizes, kit files or corners is refused,
    so that no bench is written with a stale capacitance."""
    path = Path(DETECTOR_FILE if path is None else path)
    where = path.relative_to(kit.ROOT) if path.is_relative_to(kit.ROOT) else path
    if not path.is_file():
        raise DetectorError(f"{where} does not exist; run 'python3 -m dapsim detector' (make detector) first")
    try:
        result = json.loads(path.read_text())
        value = float(result["bench_capacitance"])
        if not isinstance(result["inputs"], dict) or not isinstance(result["corners"], dict):
            raise TypeError("inputs or corners is not a table")
    except (ValueError, KeyError, TypeError, UnicodeDecodeError) as error:
        raise DetectorError(f"{where} is garbled ({error}); run 'python3 -m dapsim detector' again") from None
    if not 1e-15 < value < 1e-9:
        raise DetectorError(f"{where} holds a bench capacitance of {value:g} F, which is not plausible")
    if sizes is not None:
        expected = json.loads(json.dumps(inputs(kit.read_corners(limits), sizes)))
        if result["inputs"] != expected:
            changed = sorted(key for key in expected.keys() | result["inputs"].keys()
                             if expected.get(key) != result["inputs"].get(key))
            raise DetectorError(f"{where} was made from other inputs ({', '.join(changed)}); "
                                "run 'python3 -m dapsim detector' again")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dapsim detector", description="Detector window capacitance.")
    parser.add_argument("--output", type=Path, default=DETECTOR_FILE)
    args = parser.parse_args(argv)
    try:
        result = compute(cells.load_sizes())
    except (cells.SizesError, kit.KitError, DetectorError, spice.SpiceError) as error:
        print(f"dapsim detector: {error}", file=sys.stderr)
        return 1
    write(result, args.output)
    print(f"{'corner':8}{'vdd':>6}{'temp':>6}{'vsg':>8}{'pd':>8}{'C(0 V)':>10}{'C(pd)':>10}")
    for name, row in result["corners"].items():
        print(f"{name:8}{row['vdd']:6.2f}{row['temp']:6.0f}{row['vsg']:8.4f}{row['pd']:8.4f}"
              f"{row['cdet_0v'] * 1e15:7.1f} fF{row['cdet'] * 1e15:7.1f} fF")
    print(f"bench C_det {result['bench_capacitance'] * 1e15:.1f} fF (largest, at {result['bench_corner']})")
    print(args.output)
    return 0

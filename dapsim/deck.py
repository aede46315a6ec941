import argparse
import re
import sys
import tomllib
from pathlib import Path

from . import kit, netlist, spice
from .netlist import subcircuit_names

NETLIST_DIR = netlist.BUILT_DIR
DECKS_DIR = kit.ROOT / "build" / "decks"
GENERATOR = "dapsim.deck"
# signoff configuration of each family of benches, by name prefix; the longest prefix that fits is taken
CONFIGS = {"": kit.ROOT / "signoff" / "pixel.toml", "ldo_": kit.ROOT / "signoff" / "ldo.toml"}
PARAMETER = re.compile(r"\{(\w+)\}")


class DeckError(Exception):
    pass


def shown(path):
    path = Path(path)
    return path.relative_to(kit.ROOT) if path.is_relative_to(kit.ROOT) else path


def read_inputs(bench, netlist_dir):
    """The built bench and the built cells' subcircuits, refused when missing or incomplete."""
    benches_dir, cells_dir = Path(netlist_dir) / "benches", Path(netlist_dir) / "cells"
    known = sorted(path.stem for path in benches_dir.glob("*.sp"))
    if not known:
        raise DeckError(f"{shown(benches_dir)} holds no bench; run 'python3 -m dapsim netlist' (make netlist) first")
    if bench not in known:
        raise DeckError(f"unknown bench {bench!r}; the built benches are {', '.join(known)}")
    cell_files = sorted(cells_dir.glob("*.spice"))
    if not cell_files:
        raise DeckError(f"{shown(cells_dir)} holds no cell; run 'python3 -m dapsim netlist' (make netlist) first")

    path = benches_dir / f"{bench}.sp"
    text = path.read_text()
    lines = [line.strip().lower() for line in text.splitlines() if line.strip()]
    if len(lines) < 2 or lines[-1] != ".end":
        raise DeckError(f"{shown(path)} does not end in .end; run 'python3 -m dapsim netlist' again")
    # Only the cells that the bench reaches go in, because other blocks' cells may use kit passives whose models
    # the deck does not load.
    texts = {}
    for cell in cell_files:
        defined, _ = subcircuit_names(cell.read_text())
        texts.update({name: cell.read_text() for name in defined})
    own, wanted = subcircuit_names(text)
    chosen, missing = {}, set()
    while wanted:
        name = wanted.pop()
        if name in chosen or name in own or name in kit.DEVICES or name in netlist.PASSIVES:
            continue
        if name not in texts:
            missing.add(name)
            continue
        chosen[name] = texts[name]
        wanted |= subcircuit_names(texts[name])[1]
    if missing:
        raise DeckError(f"bench {bench} uses {', '.join(sorted(missing))}, which no cell in {shown(cells_dir)} "
                        "defines; run 'python3 -m dapsim netlist' again")
    # in the order of the cell files, not of the search, so that the deck is the same on every run
    subckts = "".join(dict.fromkeys(text for text in texts.values() if text in chosen.values()))
    return text, subckts


# CONFIGURATION
def config_of(bench):
    prefix = max((prefix for prefix in CONFIGS if bench.startswith(prefix)), key=len)
    return CONFIGS[prefix]


def read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{what} {shown(path)} does not exist")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DeckError(f"{what} {shown(path)} is not valid TOML: {error}") from None


def read_config(bench):
    """The limits file, the configuration and the compiled Verilog-A models of a bench's signoff configuration."""
    path = config_of(bench)
    config = read_toml(path, "signoff configuration")
    include = config.get("include")
    if not isinstance(include, str):
        raise DeckError(f"signoff configuration {shown(path)} includes no limits file")
    osdi = config.get("spice", {}).get("osdi", [])
    if not isinstance(osdi, list) or not all(isinstance(entry, str) for entry in osdi):
        raise DeckError(f"signoff configuration {shown(path)}: [spice] osdi is not a list of paths")
    return kit.ROOT / include, path, [kit.ROOT / entry for entry in osdi]


def default_parameters(*sources):
    """The first value that the rows' at tables give each bench parameter, the limits file's rows before the
    configuration's own; vdd and temp set the corner instead."""
    found = {}
    for source in sources:
        what = "limits file" if source.name.endswith(".limits.toml") else "signoff configuration"
        for row in read_toml(source, what).get("spec", []):
            at = row.get("at", {})
            if not isinstance(at, dict):
                raise DeckError(f"{what} {shown(source)}: row {row.get('name')!r} has an at that is not a table")
            for name, value in at.items():
                if name in ("vdd", "temp") or name in found:
                    continue
                first = value[0] if isinstance(value, list) and value else value
                if not isinstance(first, (str, int, float)) or isinstance(first, bool):
                    raise DeckError(f"{what} {shown(source)}: row {row.get('name')!r} gives {name} as {value!r}")
                found[name] = first if isinstance(first, str) else f"{first:g}"
    return found


def top_level(text):
    """The bench's lines outside any subcircuit that it defines, whose parameters are its own business."""
    lines, depth = [], 0
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth == 0:
            lines.append(line)
    return "\n".join(lines)


def bench_parameters(bench, text, sources, given):
    """Values of the bench's parameters other than vdd: those given, else the first that the rows give."""
    wanted = [name for name in dict.fromkeys(PARAMETER.findall(top_level(text))) if name != "vdd"]
    for name in given:
        if name == "vdd":
            raise DeckError("vdd is the corner's supply; pick the corner instead")
        if name not in wanted:
            takes = f"it takes {', '.join(wanted)}" if wanted else "it takes none"
            raise DeckError(f"bench {bench} has no parameter {name}; {takes}")
    defaults = default_parameters(*sources) if any(name not in given for name in wanted) else {}
    values = {}
    for name in wanted:
        if name in given:
            values[name] = given[name]
        elif name in defaults:
            values[name] = defaults[name]
        else:
            names = " or ".join(str(shown(source)) for source in sources)
            raise DeckError(f"bench {bench} needs {name}, which no row of {names} sets; give it as "
                            f"--param {name}=VALUE")
    return values


# DECK
def circuit_lines(text):
    """The lines of a bench between its title and its end, outside its control blocks."""
    inside = False
    for line in text.splitlines()[1:]:
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif not inside and word:
            yield line.strip()


def osdi_lines(bench, text, osdi):
    """A control block that loads the configuration's compiled models ahead of the circuit, where the bench has
    OSDI instances (N lines)."""
    if not any(line[:1] in "Nn" for line in circuit_lines(text)):
        return []
    if not osdi:
        raise DeckError(f"bench {bench} has OSDI instances, but {shown(config_of(bench))} names no [spice] osdi")
    missing = [path for path in osdi if not path.is_file()]
    if missing:
        raise DeckError(f"{shown(missing[0])} does not exist; run 'make model' to compile it with openvaf")
    return [".control", *(f"pre_osdi {path}" for path in osdi), ".endc"]


def write(bench, corner_name, mismatch=False, seed=spice.SEED, netlist_dir=None, decks_dir=None,
          parameters=None):
    """deck.sp and the kit's .spiceinit in a folder of their own, ready for 'ngspice -b deck.sp' there."""
    text, subckts = read_inputs(bench, NETLIST_DIR if netlist_dir is None else netlist_dir)
    limits, config, osdi = read_config(bench)
    corners = {corner.name: corner for corner in kit.read_corners(limits)}
    if corner_name not in corners:
        raise DeckError(f"unknown corner {corner_name!r}; the corners are {', '.join(corners)} ({shown(limits)})")
    corner = corners[corner_name]
    values = bench_parameters(bench, text, (limits, config), parameters or {})
    loads = osdi_lines(bench, text, osdi)
    if not kit.spiceinit().is_file():
        raise DeckError(f"the kit has no {kit.spiceinit()}")

    label = f", mismatch seed {seed}" if mismatch else ""
    label += "".join(f", {name}={value}" for name, value in values.items())
    _, _, body = text.partition("\n")
    lines = [f"{bench} bench at {corner.name}{label}, generated by {GENERATOR} from build/netlist; edit the "
             "generators, not this file",
             *netlist.model_lines(corner, subckts + body, mismatch), f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}",
             *(f".param {name}={value}" for name, value in values.items()),
             *([f".options seed={seed}"] if mismatch else []), *loads]
    deck = "\n".join(lines) + "\n" + subckts + body

    folder = Path(DECKS_DIR if decks_dir is None else decks_dir) / (
        f"{bench}_{corner.name}" + ("_mismatch" if mismatch else ""))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.spiceinit_text())
    (folder / "deck.sp").write_text(deck)
    return folder / "deck.sp"


def parameter(text):
    name, equals, value = text.partition("=")
    if not equals or not re.fullmatch(r"\w+", name) or not value.strip() or any(c.isspace() for c in value):
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=VALUE")
    return name, value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dapsim deck",
                                     description="A standalone ngspice deck of a built bench at one corner.")
    parser.add_argument("bench", help="a bench under build/netlist/benches, such as gain or ldo_loop")
    parser.add_argument("--corner", required=True, help="a corner of the bench's limits file, such as tt")
    parser.add_argument("--mismatch", action="store_true", help="use the mismatch models")
    parser.add_argument("--seed", type=int, default=None,
                        help=f"seed of the mismatch draw (default {spice.SEED}), with --mismatch only")
    parser.add_argument("--param", type=parameter, action="append", default=[], metavar="NAME=VALUE",
                        help="a bench parameter such as iload=100u (default: the first value the limits give)")
    args = parser.parse_args(argv)
    if args.seed is not None and not args.mismatch:
        parser.error("--seed needs --mismatch")

    try:
        path = write(args.bench, args.corner, args.mismatch,
                     spice.SEED if args.seed is None else args.seed, parameters=dict(args.param))
    except (DeckError, kit.KitError) as error:
        print(f"dapsim deck: {error}", file=sys.stderr)
        return 1
    print(shown(path))
    print(f"cd {shown(path.parent)} && ngspice -b deck.sp")
    return 0

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import gds, kit

GDS_DIR = kit.ROOT / "build" / "gds"
REPORT = kit.ROOT / "build" / "rules" / "report.txt"

LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")

# SG13G2 Layout Rules, Rev. 0.4, Section 7.2.2
LATCHUP_RULE = "LU.b"
LATCHUP_DISTANCE = 20.0  # um
CIRCLE_POINTS = 512


@dataclass(frozen=True)
class WideRule:
    name: str
    metal: str
    width: float            # um, at least one line wider than this
    run: float              # um, parallel run longer than this
    space: float            # um
    exempt: str | None = None


# SG13G2 Layout Rules, Rev. 0.4: M1.e and M1.f in Section 5.16, Mn.e and Mn.f in Section 5.17,
# TM2.bR in Section 5.25, whose Note 1 leaves IND regions unchecked
WIDE_RULES = (
    WideRule("M1.e", "Metal1", 0.30, 1.0, 0.22),
    WideRule("M1.f", "Metal1", 10.0, 10.0, 0.60),
    *(rule for level in range(2, 6) for rule in (
        WideRule(f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24),
        WideRule(f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.60))),
    WideRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, exempt="IND"),
)
RULE_NAMES = (LATCHUP_RULE, *(rule.name for rule in WIDE_RULES))


class RulesError(Exception):
    pass


@dataclass(frozen=True)
class Violation:
    rule: str
    box: tuple              # left, bottom, right, top in um
    value: float            # um

    def __str__(self):
        box = ", ".join(f"{edge:.3f}" for edge in self.box)
        value = "no substrate tie" if math.isinf(self.value) else f"{self.value:.3f} um"
        return f"{self.rule} at ({box}) um: {value}"


# GEOMETRY

def to_dbu(layout, length_um, what):
    count = length_um / layout.dbu
    if abs(count - round(count)) > 1e-6:
        raise RulesError(f"{what} of {length_um} um is not a whole number of database units ({layout.dbu} um)")
    return round(count)


def box_um(layout, box):
    return tuple(round(edge * layout.dbu, 6) for edge in (box.left, box.bottom, box.right, box.top))


def top_cell(layout, top):
    cell = layout.cell(top)
    if cell is None:
        raise RulesError(f"no cell {top!r} in the layout")
    return cell


def region(layout, top, name):
    cell = top_cell(layout, top)
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def disk(radius):
    # Vertices are truncated toward the centre, so the polygon lies inside the true circle and a
    # growth by it never reaches further than the radius.
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def covered(piece, ties, radius):
    near = ties & db.Region(piece.bbox().enlarged(radius + 1, radius + 1))
    return (db.Region(piece) - near.minkowski_sum(disk(radius))).is_empty()


def farthest(piece, ties, start):
    """The distance in database units from the ties to the furthest point of piece."""
    if ties.is_empty():
        return math.inf
    low, high = start, 2 * start
    while not covered(piece, ties, high):
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if covered(piece, ties, middle):
            high = middle
        else:
            low = middle
    return high


# RULES

def latchup_ties(layout, top):
    """LU.b: every part of an N+ Activ outside NWell within 20 um of a pSD substrate tie."""
    activ = region(layout, top, "Activ")
    psd = region(layout, top, "pSD")
    nwell = region(layout, top, "NWell")
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return []

    limit = to_dbu(layout, LATCHUP_DISTANCE, LATCHUP_RULE)
    reach = ties.minkowski_sum(disk(limit))
    beyond = (nplus - reach).merged()

    violations = []
    for piece in beyond.each():
        distance = farthest(piece, ties, limit)
        value = distance if math.isinf(distance) else distance * layout.dbu
        violations.append(Violation(LATCHUP_RULE, box_um(layout, piece.bbox()), round(value, 6)))
    return violations


def wide_metal(layout, top, rule):
    """The space beside the wide part of a metal over a parallel run longer than the rule's."""
    metal = region(layout, top, rule.metal)
    if metal.is_empty():
        return []
    half = to_dbu(layout, rule.width / 2, f"{rule.name} half width")
    run = to_dbu(layout, rule.run, f"{rule.name} run")
    space = to_dbu(layout, rule.space, f"{rule.name} space")

    # Opening by half the width keeps exactly the parts wider than the width, because a line of
    # exactly that width shrinks to nothing.
    wide = metal.sized(-half).sized(half) & metal
    if rule.exempt:
        wide -= region(layout, top, rule.exempt)
    if wide.is_empty():
        return []

    # Shielding is off because the wide part's own edges lie on the metal's edges and would hide
    # the space between two wide lines. Each such pair is then found twice and kept once.
    pairs = metal.separation_check(wide, space, metrics=db.Metrics.Projection, min_projection=run + 1,
                                   shielded=False)
    found = {}
    for pair in pairs.each():
        box = box_um(layout, pair.bbox())
        value = round(pair.distance() * layout.dbu, 6)
        found[box] = min(value, found.get(box, value))
    return [Violation(rule.name, box, value) for box, value in sorted(found.items())]


def check_cell(layout, top):
    """Every rule on one top cell, as {rule name: [Violation]}."""
    top_cell(layout, top)
    if all(region(layout, top, name).is_empty() for name in ("Activ", *METALS)):
        raise RulesError(f"cell {top!r} has no shapes on Activ or any metal")
    found = {LATCHUP_RULE: latchup_ties(layout, top)}
    for rule in WIDE_RULES:
        found[rule.name] = wide_metal(layout, top, rule)
    return found


# COMMAND

def shown(path):
    path = Path(path).resolve()
    return path.relative_to(kit.ROOT) if path.is_relative_to(kit.ROOT) else path


def read_gds(path):
    """A GDS file's layout and the name of its one top cell."""
    layout = gds.read(path)
    return layout, gds.single_top(layout, path).name


def parse(argv):
    paths, report = [], REPORT
    arguments = iter(argv)
    for argument in arguments:
        if argument == "--report":
            report = next(arguments, None)
            if report is None:
                raise SystemExit("rules: --report needs a file name")
            report = Path(report)
        elif argument.startswith("-"):
            raise SystemExit(f"rules: unknown argument {argument!r}")
        else:
            paths.append(Path(argument))
    return paths, report


def main(argv=None):
    paths, report = parse(list(argv or []))
    if not paths:
        paths = sorted(GDS_DIR.glob("*.gds"))
        if not paths:
            print(f"dapsim rules: no GDS in {shown(GDS_DIR)}; run 'python3 -m dapsim layout' (make layout) first",
                  file=sys.stderr)
            return 1

    lines, failed = [], False
    for path in paths:
        try:
            layout, top = read_gds(path)
            found = check_cell(layout, top)
        except (RulesError, gds.GdsError) as error:
            print(f"dapsim rules: {error}", file=sys.stderr)
            lines.append(f"error: {error}")
            failed = True
            continue
        lines.append(f"{top}: " + ", ".join(f"{name} {len(found[name])}" for name in RULE_NAMES))
        for name in RULE_NAMES:
            lines.extend(f"  {violation}" for violation in found[name])
            failed = failed or bool(found[name])
    lines.append("RULES FAIL" if failed else "RULES PASS")

    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    print("\n".join(line for line in lines if not line.startswith("error: ")))
    print(shown(report))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

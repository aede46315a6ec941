import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import gds, kit

GDS_DIR = kit.ROOT / "build" / "gds"
TOLERANCE = 0.05         # um, centroid offset allowed in each axis
WINDOW = 60.0            # um, least side of a detector window
# Metal1 may cover the window's own tie strip and cross the well's edge to it (NW.e is 0.24 um).
TIE_REACH = 0.3          # um

# The check keeps its own table of the kit's layers (sg13g2.lyp), so that a wrong number in the drawing
# code is not shared with the code that checks it.
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
# Fill exclusion that must cover a whole window, named as in sg13g2.lyp
NOFILL = {
    "Activ.nofill": (1, 23),
    "GatPoly.nofill": (5, 23),
    "Metal1.nofill": (8, 23),
    "Metal2.nofill": (10, 23),
    "Metal3.nofill": (30, 23),
    "Metal4.nofill": (50, 23),
    "Metal5.nofill": (67, 23),
    "TopMetal1.nofill": (126, 23),
    "TopMetal2.nofill": (134, 23),
}
TEXTS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25),
         "TopMetal1": (126, 25), "TopMetal2": (134, 25)}
STACK = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1",
         "TopMetal1", "TopVia2", "TopMetal2")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
RAILS = {"nmos": "VSS", "pmos": "VDD"}
OUTPUT_ROLES = "BCEFGHJK"   # of a mirror's output sets; A is its diode, D a dummy
SHOWN = 0.0005           # least share of a gate under a metal that the cover note prints


@dataclass(frozen=True)
class Expected:
    """What a cell must hold: its mirrors as diode:output counts, its pairs, diode rows and windows."""
    mirrors: tuple = ()
    pairs: int = 0
    rows: int = 0
    windows: int = 0


EXPECTED = {
    "dap_mirror_p1": Expected(mirrors=("2:4", "2:4", "2:1", "1:2")),
    "dap_m1_follower": Expected(),
    "dap_mirror_n2": Expected(mirrors=("1:4", "1:1")),
    "dap_m2_pair": Expected(pairs=1),
    "dap_mirror_p3": Expected(mirrors=("1:4",)),
    "dap_load": Expected(rows=1),
    "dap_amp": Expected(mirrors=("2:4", "2:4", "2:1", "1:2", "1:4", "1:4", "1:1"), pairs=1),
    "dap_comp_bias": Expected(),
    "dap_comp_pair": Expected(pairs=1),
    "dap_comp_load": Expected(mirrors=("2:2",)),
    "dap_comp": Expected(mirrors=("2:2",), pairs=1),
    "dap_vref": Expected(rows=1),
    "dap_bias": Expected(rows=1),
    "dap_pixel": Expected(mirrors=("2:4", "2:4", "2:1", "1:2", "1:4", "1:4", "1:1", "2:2"), pairs=2, rows=1,
                          windows=1),
}


class CheckError(Exception):
    pass


@dataclass
class Mos:
    kind: str
    s: object                # db.Net
    g: object
    d: object
    b: object
    w: float                 # um
    l: float
    x: float                 # gate centre, um
    y: float

    def is_dummy(self):
        # The body is left out, so that a dummy on a wrong body is reported once, by its ring.
        return len({net.cluster_id for net in (self.s, self.g, self.d)}) == 1

    def is_diode(self):
        return self.g.cluster_id in (self.s.cluster_id, self.d.cluster_id)

    def channel(self):
        return frozenset((self.s.cluster_id, self.d.cluster_id))

    def matches(self, other):
        mine, theirs = ((item.kind, item.w, item.l, item.g.cluster_id, item.b.cluster_id) for item in (self, other))
        return mine == theirs


@dataclass
class Stack(Mos):
    """Units in series, matched as one device. A unit that is in no series chain is a stack of one."""
    units: list = field(default_factory=list)     # Mos, from the end on s to the end on d


@dataclass
class Result:
    cell: str
    problems: list
    notes: list
    details: list = field(default_factory=list)    # indented lines under the cell's line

    @property
    def passed(self):
        return not self.problems

    def line(self):
        if self.problems:
            return f"{self.cell} FAIL {'; '.join(self.problems)}"
        return f"{self.cell} PASS {', '.join(self.notes)}"


def um(value):
    return f"{value:.3f}"


def counted(count, word):
    return f"{count} {word}" + ("" if count == 1 else "s")


def centroid(devices):
    return (sum(item.x for item in devices) / len(devices), sum(item.y for item in devices) / len(devices))


def offset(first, second):
    (x1, y1), (x2, y2) = centroid(first), centroid(second)
    return x1 - x2, y1 - y2


# READING

def read(path):
    """The layout and its single top cell, flattened, with only the top cell's own labels kept."""
    layout = gds.read(path)
    top = gds.single_top(layout, path)

    # Labels of the children would name the top cell's nets after the children's ports, so they are
    # dropped when the cell is flattened.
    texts = {}
    for name, (number, datatype) in TEXTS.items():
        index = layout.find_layer(number, datatype)
        if index is not None:
            texts[index] = [shape.text for shape in top.shapes(index).each() if shape.is_text()]
    top.flatten(True)
    for index, kept in texts.items():
        top.shapes(index).clear()
        for text in kept:
            top.shapes(index).insert(text)
    return layout, top


# EXTRACTION

class Extraction:
    """Devices, nets and drawn regions of a flat cell."""

    def __init__(self, layout, top):
        self.layout, self.top, self.dbu = layout, top, layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.regions = {name: self._layer(name) for name in LAYERS}
        self.nofill = {name: db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged()
                       for name, pair in NOFILL.items()}
        texts = {name: self.l2n.make_text_layer(layout.layer(*TEXTS[name]), f"{name}.text") for name in TEXTS}
        bulk = self.l2n.make_layer("bulk")

        activ, poly = self.regions["Activ"], self.regions["GatPoly"]
        well, implant = self.regions["NWell"], self.regions["pSD"]
        gate = activ & poly
        diffusion = activ - poly
        self.gates = {"nmos": gate - well - implant, "pmos": gate & well & implant}
        self.stray_gates = gate - self.gates["nmos"] - self.gates["pmos"]
        self.diffusions = {
            "nsd": diffusion - well - implant,
            "ptap": (diffusion - well) & implant,
            "ntap": (diffusion & well) - implant,
            "psd": diffusion & well & implant,
        }
        for name, region in {**self.diffusions, **{f"{kind}.gate": gate for kind, gate in self.gates.items()}}.items():
            self.l2n.register(region, name)

        # devices
        nmos, pmos = db.DeviceExtractorMOS4Transistor("nmos"), db.DeviceExtractorMOS4Transistor("pmos")
        self.l2n.extract_devices(nmos, {"SD": self.diffusions["nsd"], "G": self.gates["nmos"], "P": poly, "W": bulk})
        self.l2n.extract_devices(pmos, {"SD": self.diffusions["psd"], "G": self.gates["pmos"], "P": poly, "W": well})

        # connectivity
        stack = [self.regions[name] for name in STACK]
        for region in [*self.diffusions.values(), poly, well, *stack]:
            self.l2n.connect(region)
        for region in [*self.diffusions.values(), poly]:
            self.l2n.connect(region, self.regions["Cont"])
        for lower, upper in zip(stack, stack[1:]):
            self.l2n.connect(lower, upper)
        for name, text in texts.items():
            self.l2n.connect(self.regions[name], text)
        self.l2n.connect(self.diffusions["ntap"], well)
        self.l2n.connect_global(self.diffusions["ptap"], "SUBSTRATE")
        self.l2n.connect_global(bulk, "SUBSTRATE")
        self.l2n.extract_netlist()

        circuit = self.l2n.netlist().circuit_by_name(top.name)
        if circuit is None:
            raise CheckError(f"extraction of {top.name} gives no circuit")
        self.devices = [self._device(device) for device in circuit.each_device()]
        self.labels = self._labels()

    def _layer(self, name):
        return self.l2n.make_polygon_layer(self.layout.layer(*LAYERS[name]), name)

    def _device(self, device):
        kind, where = device.device_class().name, device.trans.disp
        terminals = {}
        for terminal in device.device_class().terminal_definitions():
            net = device.net_for_terminal(terminal.id())
            if net is None:
                raise CheckError(f"{kind} at {um(where.x)}, {um(where.y)} um has no net on {terminal.name}")
            terminals[terminal.name] = net
        return Mos(kind, terminals["S"], terminals["G"], terminals["D"], terminals["B"],
                   round(device.parameter("W"), 4), round(device.parameter("L"), 4), where.x, where.y)

    def _labels(self):
        """{net cluster id: {label}} for the top cell's labels that land on a net."""
        found = {}
        for name in TEXTS:
            for text in self.top.shapes(self.layout.layer(*TEXTS[name])).each():
                if not text.is_text():
                    continue
                point = text.text.trans.disp.to_dtype(self.dbu)
                net = self.l2n.probe_net(self.regions[name], point)
                if net is not None:
                    found.setdefault(net.cluster_id, set()).add(text.text.string)
        return found

    def gate(self, item):
        """The gate polygon of a device, as a region in dbu."""
        point = db.DPoint(item.x, item.y).to_itype(self.dbu)
        found = self.gates[item.kind].interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
        if found.count() != 1 or found.area() <= 0:
            raise CheckError(f"{item.kind} at {um(item.x)}, {um(item.y)} um has {found.count()} gate polygons, not one")
        return found

    def name(self, net):
        if net is None:
            return "no net"
        labels = sorted(self.labels.get(net.cluster_id, ()))
        return "/".join(labels) if labels else net.expanded_name()

    def labelled(self, label):
        return {cluster for cluster, labels in self.labels.items() if label in labels}

    def net_at(self, polygon):
        """The net of a diffusion polygon, probed inside its first convex piece."""
        pieces = polygon.decompose_convex()
        if not pieces:
            return None
        point = pieces[0].bbox().center().to_dtype(self.dbu)
        for region in self.diffusions.values():
            net = self.l2n.probe_net(region, point)
            if net is not None:
                return net
        return None


# SERIES STACKS

def stack(units, source, drain):
    first = units[0]
    return Stack(first.kind, source, first.g, drain, first.b, first.w, first.l,
                 sum(item.x for item in units) / len(units), sum(item.y for item in units) / len(units), units)


def far_end(item, cluster):
    return item.d if item.s.cluster_id == cluster else item.s


def series(extraction, problems):
    """The devices joined into stacks. Two units of the same kind, size, gate and body are in series when
    a net joins their channels and touches no other terminal and no label."""
    devices = extraction.devices
    touches = Counter(net.cluster_id for item in devices for net in (item.s, item.g, item.d, item.b))
    channels = {}
    for item in devices:
        for net in (item.s, item.d):
            channels.setdefault(net.cluster_id, []).append(item)
    links = {id(item): [] for item in devices}
    for cluster, members in channels.items():
        if touches[cluster] == 2 and len(members) == 2 and cluster not in extraction.labels:
            first, second = members
            if first is not second and first.matches(second):
                links[id(first)].append((cluster, second))
                links[id(second)].append((cluster, first))

    # chains, walked from an end
    found, seen = [], set()
    for item in devices:
        if id(item) in seen or len(links[id(item)]) > 1:
            continue
        chain, cluster, onward = [item], None, links[id(item)]
        source = far_end(item, onward[0][0]) if onward else item.s
        while onward:
            cluster, current = onward[0]
            chain.append(current)
            onward = [link for link in links[id(current)] if link[0] != cluster]
        drain = item.d if cluster is None else far_end(chain[-1], cluster)
        seen.update(id(unit) for unit in chain)
        found.append(stack(chain, source, drain))

    # Units in a closed loop have no ends, so they are reported and kept as single units.
    looped = [item for item in devices if id(item) not in seen]
    if looped:
        first = looped[0]
        problems.append(f"{counted(len(looped), 'unit')} form a closed series loop (first at {um(first.x)}, "
                        f"{um(first.y)} um)")
        found += [stack([item], item.s, item.d) for item in looped]
    return found


def single(stacks):
    return all(len(item.units) == 1 for item in stacks)


def named(stacks):
    """The stacks as a report line names them: units, or stacks of so many units."""
    noun = ("unit" if single(stacks) else "stack") + ("" if len(stacks) == 1 else "s")
    if single(stacks):
        return noun
    return f"{noun} of " + " and ".join(str(length) for length in sorted({len(item.units) for item in stacks}))


def titled(kind, thing, stacks, rest):
    """A matched group's title, with the length of its stacks if it has any."""
    return f"{kind} {thing} {rest}" if single(stacks) else f"{kind} {thing} of {named(stacks)} {rest}"


def even(what, stacks, problems):
    if len({len(item.units) for item in stacks}) > 1:
        problems.append(f"{what}: its stacks differ in length")


def unstacked(stacks):
    return [unit for item in stacks for unit in item.units]


# MIRRORS, PAIRS AND ROWS

def groups(devices):
    """Stacks that share kind, gate net, W and L, dummies left out."""
    found = {}
    for item in devices:
        if not item.is_dummy():
            found.setdefault((item.kind, item.g.cluster_id, item.w, item.l), []).append(item)
    return found


def compare(what, first, second, problems):
    dx, dy = offset(first, second)
    limit = TOLERANCE + 1e-9     # rounding of the um coordinates
    if abs(dx) > limit or abs(dy) > limit:
        problems.append(f"{what}: centroids {um(dx)}, {um(dy)} um apart, more than {TOLERANCE} um")
    return max(abs(dx), abs(dy))


def rows_of(units):
    """The units split into rows: those whose gate centres lie within half a gate length of each other in y."""
    rows = []
    for item in sorted(units, key=lambda unit: (unit.y, unit.x)):
        if rows and abs(item.y - rows[-1][0].y) <= item.l / 2:
            rows[-1].append(item)
        else:
            rows.append([item])
    return [sorted(row, key=lambda unit: unit.x) for row in rows]


def ends(what, stacks, rings, devices, problems):
    """Each row of matched units must end, on both sides, in a dummy of their kind, W and L: the nearest
    device beyond the last unit, in the same row and the same ring."""
    units = unstacked(stacks)
    kind, w, l = units[0].kind, units[0].w, units[0].l
    for row in rows_of(units):
        ring = rings.around(row[0])
        members = {id(item) for item in row}
        y = sum(item.y for item in row) / len(row)
        line = [item for item in (ring.devices if ring else devices)
                if id(item) not in members and abs(item.y - y) <= l / 2]
        for side, end, beyond in (("left", row[0], lambda item, x=row[0].x: item.x < x),
                                  ("right", row[-1], lambda item, x=row[-1].x: item.x > x)):
            outer = [item for item in line if beyond(item)]
            nearest = min(outer, key=lambda item: abs(item.x - end.x)) if outer else None
            if nearest is None:
                problems.append(f"{what}: nothing ends its row at y {um(y)} um on the {side}, where a "
                                f"{w:g}/{l:g} um dummy must")
            elif not (nearest.is_dummy() and nearest.kind == kind and (nearest.w, nearest.l) == (w, l)):
                role = "dummy" if nearest.is_dummy() else "unit"
                problems.append(f"{what}: its row at y {um(y)} um ends on the {side} in a {nearest.kind} "
                                f"{nearest.w:g}/{nearest.l:g} um {role}, not in a {kind} {w:g}/{l:g} um dummy")


def matching(extraction, rings, problems):
    """Offsets of every mirror, pair and diode row, what was found ({'mirrors': [...], 'pairs': n, 'rows': n})
    and the matched groups as (description, [(role, stacks)])."""
    name = extraction.name
    found, offsets, matched = {"mirrors": [], "pairs": 0, "rows": 0}, [], []
    plain = {}
    for (kind, _, w, l), units in groups(series(extraction, problems)).items():
        gate = name(units[0].g)
        diodes = [item for item in units if item.is_diode()]
        outputs = {}
        for item in units:
            if not item.is_diode():
                outputs.setdefault(item.channel(), []).append(item)

        # mirror: diode units against each set of output units
        if diodes and outputs:
            for channel, members in outputs.items():
                found["mirrors"].append(f"{len(diodes)}:{len(members)}")
                nets = "/".join(sorted(name(item) for item in (members[0].s, members[0].d)))
                if single(diodes + members):
                    sides = f"{len(diodes)} diode and {len(members)} output units"
                else:
                    sides = f"{len(diodes)} diode {named(diodes)} and {len(members)} output {named(members)}"
                offsets.append(compare(f"{kind} mirror on gate {gate}, {sides} on {nets}", diodes, members,
                                       problems))
            what = titled(kind, "mirror", units, f"on gate {gate}")
            even(what, units, problems)
            ends(what, units, rings, extraction.devices, problems)
            sets = sorted(outputs.values(), key=lambda members: min(item.x for item in members))
            matched.append((what, [("A", diodes)] + [(OUTPUT_ROLES[index % len(OUTPUT_ROLES)], members)
                                                     for index, members in enumerate(sets)]))

        # diode row: the diode units against the dummies of their row in their ring
        elif diodes:
            found["rows"] += 1
            what = titled(kind, "diode row", diodes, f"on {gate}")
            ring = rings.around(diodes[0].units[0])
            frame = [item for item in (ring.devices if ring else []) if item.is_dummy() and item.kind == kind
                     and (item.w, item.l) == (w, l) and abs(item.y - centroid(diodes)[1]) <= l / 2]
            if not frame:
                problems.append(f"{what}: no dummies frame it")
            else:
                offsets.append(compare(f"{kind} diode row on {gate}, {len(diodes)} {named(diodes)}", diodes, frame,
                                       problems))
            even(what, diodes, problems)
            ends(what, diodes, rings, extraction.devices, problems)
            matched.append((what, [("A", diodes)]))

        # candidates for a pair: stacks whose source is their body
        else:
            for item in units:
                if item.b.cluster_id in item.channel():
                    plain.setdefault((kind, w, l, item.b.cluster_id), {}).setdefault(item.g.cluster_id, []).append(item)

    for (kind, w, l, body), halves in plain.items():
        if len(halves) == 2:
            first, second = sorted(halves.values(), key=lambda units: name(units[0].g))
            found["pairs"] += 1
            rings.tails.add(body)
            what = titled(kind, "pair", first + second, f"on gates {name(first[0].g)} and {name(second[0].g)}")
            offsets.append(compare(f"{what}, tail {name(first[0].b)}", first, second, problems))
            even(what, first + second, problems)
            ends(what, first + second, rings, extraction.devices, problems)
            matched.append((what, [("A", first), ("B", second)]))
        elif len(halves) > 2:
            gates = ", ".join(sorted(name(units[0].g) for units in halves.values()))
            source = name(next(iter(halves.values()))[0].b)
            problems.append(f"{kind} units on gates {gates} share the source {source}, so no pair can be told")
    return found, offsets, matched


# METAL OVER MATCHED GATES

def cover(extraction, matched):
    """For each matched group: its line of shares of each unit's gate area under each metal, and its
    greatest spread as (spread, metal). The units go left to right, row by row from the bottom."""
    lines, spreads = [], []
    for what, sets in matched:
        units = sorted(((role, unit) for role, members in sets for unit in unstacked(members)),
                       key=lambda pair: (round(pair[1].y, 3), pair[1].x))
        gates = [extraction.gate(item) for _, item in units]
        shares = {metal: [(extraction.regions[metal] & gate).area() / gate.area() for gate in gates]
                  for metal in METALS}
        spread, worst = max((max(values) - min(values), metal) for metal, values in shares.items())
        spreads.append((spread, worst, what))
        roles = " ".join(role for role, _ in units)
        covered = [f"{metal} " + " ".join(f"{100 * value:.1f}" for value in values)
                   for metal, values in shares.items() if max(values) >= SHOWN]
        text = ", ".join(covered) + " %" if covered else "no metal"
        lines.append(f"  {what}, units {roles}: {text}; spread {100 * spread:.1f} % on {worst}"
                     if spread >= SHOWN else f"  {what}, units {roles}: {text}; no spread")
    return lines, spreads


# GUARD RINGS

@dataclass
class Ring:
    polygon: db.Polygon      # dbu
    holes: list              # db.Polygon, dbu
    devices: list


class Rings:
    def __init__(self, extraction):
        self.extraction = extraction
        self.tails = set()
        ties = extraction.regions["Activ"].merged().not_interacting(extraction.regions["GatPoly"])
        self.rings, self.loose = [], []
        for polygon in ties.each():
            if polygon.holes() == 0:
                continue
            holes = [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]
            self.rings.append(Ring(polygon, holes, []))
        for item in extraction.devices:
            ring = self._enclosing(item)
            if ring is None:
                self.loose.append(item)
            else:
                ring.devices.append(item)

    def _enclosing(self, item):
        point = db.DPoint(item.x, item.y).to_itype(self.extraction.dbu)
        return next((ring for ring in self.rings if any(hole.inside(point) for hole in ring.holes)), None)

    def around(self, item):
        return next((ring for ring in self.rings if item in ring.devices), None)

    def follows(self, item):
        """True for a PMOS source follower: one end of its channel on its body, the other on the VSS rail.
        The extractor names either end the source, so both are tried."""
        if item.kind != "pmos" or item.is_dummy():
            return False
        ends = [item.s.cluster_id, item.d.cluster_id]
        if item.b.cluster_id not in ends:
            return False
        ends.remove(item.b.cluster_id)
        return ends[0] in self.extraction.labelled(RAILS["nmos"])

    def check(self, problems):
        extraction = self.extraction
        name = extraction.name
        if self.loose:
            first = self.loose[0]
            problems.append(f"{len(self.loose)} MOS devices lie in no closed guard ring "
                            f"(first at {um(first.x)}, {um(first.y)} um)")
        guarding = [ring for ring in self.rings if ring.devices]
        for ring in guarding:
            box = ring.polygon.bbox().to_dtype(extraction.dbu)
            where = f"ring at {um(box.left)}, {um(box.bottom)} um"
            kinds = {item.kind for item in ring.devices}
            if ring.polygon.holes() != 1:
                problems.append(f"{where} has {ring.polygon.holes()} holes, not one")
            if len(kinds) != 1:
                problems.append(f"{where} holds both NMOS and PMOS devices")
                continue
            kind = kinds.pop()
            area = db.Region(ring.polygon)
            regions = extraction.regions
            if kind == "nmos":
                if not (area - regions["pSD"]).is_empty():
                    problems.append(f"{where} around NMOS devices is not covered by pSD")
                if not (area & regions["nSD"]).is_empty():
                    problems.append(f"{where} around NMOS devices carries nSD")
                if not (area & regions["NWell"]).is_empty():
                    problems.append(f"{where} around NMOS devices lies in NWell")
            else:
                if not (area - regions["NWell"]).is_empty():
                    problems.append(f"{where} around PMOS devices is not inside NWell")
                if not (area & regions["pSD"]).is_empty():
                    problems.append(f"{where} around PMOS devices carries pSD")

            # net: the pair's tail, the follower's source, or the rail of the ring's kind
            net = extraction.net_at(ring.polygon)
            tails = [item.b for item in ring.devices if item.b.cluster_id in self.tails]
            sources = [item.b for item in ring.devices if self.follows(item)]
            if tails:
                wanted, wanted_name = {body.cluster_id for body in tails}, f"the pair's tail {name(tails[0])}"
            elif sources:
                wanted, wanted_name = {body.cluster_id for body in sources}, f"the follower's source {name(sources[0])}"
            else:
                wanted, wanted_name = extraction.labelled(RAILS[kind]), RAILS[kind]
            if net is None:
                problems.append(f"{where} is on no net")
            elif net.cluster_id not in wanted:
                problems.append(f"{where} is on {name(net)}, not on {wanted_name}")
            if net is not None:
                strays = [item for item in ring.devices if item.b.cluster_id != net.cluster_id]
                if strays:
                    problems.append(f"{len(strays)} devices in the {where} have their body on "
                                    f"{name(strays[0].b)}, not on the ring's {name(net)}")
        return len(guarding)


# WINDOW

def windows(extraction, problems):
    """NWell areas of at least WINDOW square that hold no device, each free of every metal but the Metal1 of
    its own tie."""
    found = 0
    side, reach = round(WINDOW / extraction.dbu), round(TIE_REACH / extraction.dbu)
    regions = extraction.regions
    points = db.Region()
    for item in extraction.devices:
        point = db.DPoint(item.x, item.y).to_itype(extraction.dbu)
        points.insert(db.Box(point, point).enlarged(1, 1))
    for polygon in regions["NWell"].merged().each():
        box = polygon.bbox()
        if box.width() < side or box.height() < side:
            continue
        window = db.Region(polygon)
        if not window.interacting(points).is_empty():
            continue
        found += 1
        where = box.to_dtype(extraction.dbu)
        tie = (extraction.diffusions["ntap"] & window).sized(reach)
        described = f"the {um(where.width())} x {um(where.height())} um window at {um(where.left)}, {um(where.bottom)} um"
        for metal in METALS:
            over = regions[metal] & window
            if metal == "Metal1":
                over -= tie
            if not over.is_empty():
                corner = over.bbox().to_dtype(extraction.dbu)
                problems.append(f"{metal} at {um(corner.left)}, {um(corner.bottom)} um lies over {described}")
        for layer, region in extraction.nofill.items():
            bare = window - region
            if not bare.is_empty():
                box = bare.bbox().to_dtype(extraction.dbu)
                problems.append(f"{layer} leaves {um(bare.area() * extraction.dbu ** 2)} um2 of {described} "
                                f"uncovered, within {um(box.left)}, {um(box.bottom)} to {um(box.right)}, "
                                f"{um(box.top)} um")
    return found


# CELL

def check(path, expected=None):
    """The result of every part of the check on one GDS."""
    path = Path(path)
    try:
        layout, top = read(path)
    except gds.GdsError as error:
        return Result(path.stem, [str(error)], [])
    problems = []
    if expected is None:
        expected = EXPECTED.get(top.name)
        if expected is None:
            problems.append(f"no expected mirrors, pairs, rows or windows are known for {top.name}")
            expected = Expected()

    try:
        extraction = Extraction(layout, top)
    except (CheckError, RuntimeError) as error:
        return Result(top.name, [f"extraction failed: {error}"], [])
    if not extraction.devices:
        problems.append("no MOS device is found")
    if not extraction.stray_gates.is_empty():
        corner = extraction.stray_gates.bbox().to_dtype(extraction.dbu)
        problems.append(f"GatPoly over Activ at {um(corner.left)}, {um(corner.bottom)} um is neither an NMOS "
                        "nor a PMOS gate")

    rings = Rings(extraction)
    found, offsets, matched = matching(extraction, rings, problems)
    try:
        details, spreads = cover(extraction, matched)
    except CheckError as error:
        problems.append(f"metal over matched gates: {error}")
        details, spreads = [], []
    ring_count = rings.check(problems)
    window_count = windows(extraction, problems)

    if sorted(found["mirrors"]) != sorted(expected.mirrors):
        problems.append(f"mirrors {' '.join(sorted(found['mirrors'])) or 'none'}, expected "
                        f"{' '.join(sorted(expected.mirrors)) or 'none'}")
    for what, count, wanted in (("pair", found["pairs"], expected.pairs), ("diode row", found["rows"], expected.rows),
                                ("window", window_count, expected.windows)):
        if count != wanted:
            problems.append(f"{counted(count, what)}, expected {wanted}")

    notes = [counted(len(found["mirrors"]), "mirror"), counted(found["pairs"], "pair"),
             counted(found["rows"], "diode row"), counted(ring_count, "ring"), counted(window_count, "window")]
    if offsets:
        notes.append(f"worst centroid offset {um(max(offsets))} um (limit {TOLERANCE} um)")
    if spreads:
        spread, metal, what = max(spreads, key=lambda item: item[0])
        notes.append(f"greatest spread of metal over matched gates {100 * spread:.1f} % ({metal}, {what})"
                     if spread >= SHOWN else "equal metal over the gates of every matched group")
    return Result(top.name, problems, notes, details)


def main(argv=None):
    argv, report, paths = list(argv or []), None, []
    while argv:
        item = argv.pop(0)
        if item == "--report":
            if not argv:
                print("dapsim check: --report needs a file", file=sys.stderr)
                return 2
            report = Path(argv.pop(0))
        elif item.startswith("-"):
            print(f"dapsim check: unknown option {item!r}", file=sys.stderr)
            return 2
        else:
            paths.append(Path(item))
    paths = paths or sorted(GDS_DIR.glob("*.gds"))
    if not paths:
        print(f"dapsim check: no GDS in {GDS_DIR}; run 'python3 -m dapsim layout' (make layout) first",
              file=sys.stderr)
        return 1

    results = [check(path) for path in paths]
    lines = [line for result in results for line in (result.line(), *result.details)]
    print("\n".join(lines))
    if report is not None:
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text("\n".join(lines) + "\n")
    return 0 if all(result.passed for result in results) else 1

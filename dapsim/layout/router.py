import heapq
import math
from dataclasses import dataclass

import klayout.db as db
import numpy as np

# LAYERS AND RULES

METALS = ("Metal1", "Metal2", "Metal3")
CUTS = ("Via1", "Via2")  # CUTS[k] joins METALS[k] and METALS[k + 1]
GDS_LAYERS = {"Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0)}


@dataclass(frozen=True)
class MetalRule:
    width: float        # M1.a, Mn.a
    space: float        # M1.b, Mn.b
    wide: tuple         # (line wider than, space) for M1.e and M1.f, Mn.e and Mn.f
    area: float         # M1.d, Mn.d
    enclosure: float    # least side enclosure of a cut (V1.c, Mn.c, Vn.c)


RULES = {
    "Metal1": MetalRule(0.16, 0.18, ((0.30, 0.22), (10.0, 0.60)), 0.09, 0.01),
    "Metal2": MetalRule(0.20, 0.21, ((0.39, 0.24), (10.0, 0.60)), 0.144, 0.005),
    "Metal3": MetalRule(0.20, 0.21, ((0.39, 0.24), (10.0, 0.60)), 0.144, 0.005),
}
CUT = 0.19              # V1.a, Vn.a
CUT_SPACE = 0.22        # V1.b, Vn.b
CUT_ARRAY_SPACE = 0.29  # V1.b1, Vn.b1
ENDCAP = 0.05           # V1.c1, Mn.c1, Vn.c1
MANUFACTURING_GRID = 0.005

WIRE = 0.20
PAD = CUT + 2 * ENDCAP
GRID_UM = 0.50

# Square pads need no endcap direction, and a pitch of one pad plus the widest spacing
# keeps any mix of wires and pads on neighbouring nodes legal.
MIN_GRID_UM = PAD + max(rule.space for rule in RULES.values())

# SEARCH COSTS

STEP_COST = {"Metal1": (2.0, 2.0), "Metal2": (1.0, 3.0), "Metal3": (3.0, 1.0)}  # (horizontal, vertical) per pitch
VIA_COST = 2.0
REORDERS = 4
FILL_ROUNDS = 3


class RouteError(Exception):
    def __init__(self, net, message):
        super().__init__(f"net {net}: {message}")
        self.net = net


@dataclass(frozen=True)
class Pin:
    index: int
    metal: str
    box: db.Box

    def describe(self, dbu):
        return f"pin {self.index} ({self.metal} {self.box.to_dtype(dbu)})"


@dataclass(frozen=True)
class Access:
    terminal: int
    layer: int          # routing layer of the node
    node: int
    cost: float
    planar: bool        # the route must leave or reach the node along its layer
    shapes: tuple       # (layer name, db.Box)
    length: int


# ARGUMENTS

def _routing_layers(layers):
    layers = tuple(layers)
    if not layers or any(name not in METALS for name in layers):
        raise ValueError(f"layers {layers!r} must be names among {', '.join(METALS)}")
    first = METALS.index(layers[0])
    if layers != METALS[first:first + len(layers)]:
        raise ValueError(f"layers {layers!r} must be consecutive metals, lowest first")
    return layers


def _pitch(grid_um, dbu):
    step = round(MANUFACTURING_GRID / dbu)
    pitch = round(grid_um / dbu)
    if abs(pitch * dbu - grid_um) > 1e-9 or pitch % step:
        raise ValueError(f"grid_um {grid_um!r} is not on the {MANUFACTURING_GRID} um manufacturing grid")
    if grid_um < MIN_GRID_UM - 1e-9:
        raise ValueError(f"grid_um {grid_um!r} is below the least legal pitch {MIN_GRID_UM:.2f} um")
    return pitch


def _pins(nets, dbu):
    found = {}
    for net, pins in nets.items():
        found[net] = []
        for index, pin in enumerate(pins):
            try:
                metal, box = pin
            except (TypeError, ValueError):
                raise ValueError(f"net {net}: pin {index} {pin!r} is not a (layer, DBox) pair") from None
            if metal not in METALS or not isinstance(box, db.DBox) or box.empty() or box.area() <= 0:
                raise ValueError(f"net {net}: pin {index} {pin!r} needs a layer among {', '.join(METALS)} "
                                 "and a non-empty DBox")
            found[net].append(Pin(index, metal, box.to_itype(dbu)))
        if not found[net]:
            raise ValueError(f"net {net} has no pins")
    return found


# GRID

class Grid:
    def __init__(self, extent, pitch, layers):
        self.pitch = pitch
        left = math.floor(extent.left / pitch) - 2
        bottom = math.floor(extent.bottom / pitch) - 2
        right = math.ceil(extent.right / pitch) + 2
        top = math.ceil(extent.top / pitch) + 2
        self.xs = np.arange(left, right + 1, dtype=np.int64) * pitch
        self.ys = np.arange(bottom, top + 1, dtype=np.int64) * pitch
        self.nx, self.ny = len(self.xs), len(self.ys)
        self.size = self.nx * self.ny
        self.layers = layers

    def point(self, node):
        row, column = divmod(node, self.nx)
        return int(self.xs[column]), int(self.ys[row])

    def node(self, x, y):
        return int((y - self.ys[0]) // self.pitch) * self.nx + int((x - self.xs[0]) // self.pitch)

    def contains(self, x, y):
        return self.xs[0] <= x <= self.xs[-1] and self.ys[0] <= y <= self.ys[-1]

    def columns_near(self, x):
        below = int(self.xs[0]) + (x - int(self.xs[0])) // self.pitch * self.pitch
        return [below] if below == x else [below, below + self.pitch]

    def rows_near(self, y):
        below = int(self.ys[0]) + (y - int(self.ys[0])) // self.pitch * self.pitch
        return [below] if below == y else [below, below + self.pitch]

    def _paint(self, rows, columns, shape):
        row0, row1 = rows
        column0, column1 = columns
        keep = (row0 < row1) & (column0 < column1)
        row0, row1, column0, column1 = row0[keep], row1[keep], column0[keep], column1[keep]
        counts = np.zeros((shape[0] + 1, shape[1] + 1), dtype=np.int32)
        np.add.at(counts, (row0, column0), 1)
        np.add.at(counts, (row0, column1), -1)
        np.add.at(counts, (row1, column0), -1)
        np.add.at(counts, (row1, column1), 1)
        return counts.cumsum(0).cumsum(1)[:-1, :-1] > 0

    def _spans(self, boxes):
        rows = np.searchsorted(self.ys, boxes[:, 1], "left"), np.searchsorted(self.ys, boxes[:, 3], "right")
        columns = np.searchsorted(self.xs, boxes[:, 0], "left"), np.searchsorted(self.xs, boxes[:, 2], "right")
        return rows, columns

    def nodes_in(self, boxes):
        """Nodes on or inside any of the boxes, as a (ny, nx) mask."""
        rows, columns = self._spans(boxes)
        return self._paint(rows, columns, (self.ny, self.nx))

    def edges_in(self, boxes):
        """Grid edges whose open centre line meets a box: (east edges, north edges), indexed by their first node."""
        rows, columns = self._spans(boxes)
        east_columns = (np.maximum(np.searchsorted(self.xs, boxes[:, 0], "right") - 1, 0),
                        np.minimum(np.searchsorted(self.xs, boxes[:, 2], "left"), self.nx - 1))
        north_rows = (np.maximum(np.searchsorted(self.ys, boxes[:, 1], "right") - 1, 0),
                      np.minimum(np.searchsorted(self.ys, boxes[:, 3], "left"), self.ny - 1))
        return self._paint(rows, east_columns, (self.ny, self.nx)), self._paint(north_rows, columns, (self.ny, self.nx))


def _boxes(region, inner=False):
    """Rectangles of a region as rows (left, bottom, right, top). Sloped pieces give their bounding box,
    which is safe for a blockage, or nothing at all when the rows must lie inside the region."""
    pieces = region.decompose_trapezoids_to_region().each()
    kept = (piece.bbox() for piece in pieces if not inner or piece.is_box())
    boxes = [(box.left, box.bottom, box.right, box.top) for box in kept]
    return np.array(boxes, dtype=np.int64).reshape(-1, 4)


# GEOMETRY

class Rules:
    def __init__(self, dbu):
        self.dbu = dbu
        units = lambda value: round(value / dbu)
        self.step = units(MANUFACTURING_GRID)
        self.space = {metal: units(rule.space) for metal, rule in RULES.items()}
        self.width = {metal: units(rule.width) for metal, rule in RULES.items()}
        self.area = {metal: rule.area / dbu ** 2 for metal, rule in RULES.items()}
        self.wide = {metal: [(units(width), units(space)) for width, space in rule.wide] for metal, rule in RULES.items()}
        self.across = {metal: units(CUT + 2 * rule.enclosure) for metal, rule in RULES.items()}
        self.wire_half = units(WIRE) // 2
        self.pad_half = units(PAD) // 2
        self.cut_half = units(CUT) // 2
        self.endcap = units(ENDCAP)
        self.cut_space = units(CUT_SPACE)
        self.cut_array_space = units(CUT_ARRAY_SPACE)

    def tiers(self, metal, region):
        """(region, space) pairs: the region at the normal space, and its wide parts at theirs."""
        found = [(region, self.space[metal])]
        for width, space in self.wide[metal]:
            wide = region.sized(-(width // 2)).sized(width // 2)
            if not wide.is_empty():
                found.append((wide, space))
        return found

    def blocked(self, grid, tiers, half, edges=False):
        """Nodes (and edges) where a shape of the given half width would come closer to a tier than its space."""
        boxes = np.concatenate([_boxes(region.sized(half + space - 1)) for region, space in tiers])
        nodes = grid.nodes_in(boxes)
        return (nodes, *grid.edges_in(boxes)) if edges else nodes


def _near(tiers, shapes):
    return any(not region.interacting(shapes.sized(space - 1)).is_empty() for region, space in tiers)


def _wire(a, b, half):
    return db.Box(min(a[0], b[0]) - half, min(a[1], b[1]) - half, max(a[0], b[0]) + half, max(a[1], b[1]) + half)


def _square(point, half):
    return db.Box(point[0] - half, point[1] - half, point[0] + half, point[1] + half)


def _legs(start, end, half, pin, step):
    """An L-shaped stub from a point inside a pin to a node, horizontal first: (boxes, centre-line length).

    Behind its start the stub reaches back across the pin by at most half a wire, never past the
    pin, so a narrow pin is covered across its whole width and no narrow neck is left.
    """
    inner = db.Box(-(-pin.left // step) * step, -(-pin.bottom // step) * step,
                   pin.right // step * step, pin.top // step * step)
    corner = (end[0], start[1])
    shapes = []
    if corner != start:
        box = _wire(start, corner, half)
        if corner[0] > start[0]:
            box.left = max(box.left, min(inner.left, start[0]))
        else:
            box.right = min(box.right, max(inner.right, start[0]))
        shapes.append(box)
    if end != corner:
        box = _wire(corner, end, half)
        if corner == start and end[1] > start[1]:
            box.bottom = max(box.bottom, min(inner.bottom, start[1]))
        elif corner == start:
            box.top = min(box.top, max(inner.top, start[1]))
        shapes.append(box)
    return shapes, abs(corner[0] - start[0]) + abs(end[1] - corner[1])


def _drawn(cell):
    layout = cell.layout()
    found = {}
    for name, (number, datatype) in GDS_LAYERS.items():
        index = layout.find_layer(number, datatype)
        found[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    return found


# ONE NET

class NetRouter:
    def __init__(self, grid, rules, net, pins, metal, cuts, foreign, keepout=None):
        self.grid, self.rules, self.net, self.pins, self.cuts = grid, rules, net, pins, cuts
        self.layers = grid.layers

        own_pins = {name: db.Region() for name in METALS}
        for pin in pins:
            own_pins[pin.metal].insert(pin.box)
        self.own, self.other_tiers, self.own_tiers = {}, {}, {}
        for name in METALS:
            merged = (metal[name] + own_pins[name]).merged()
            self.own[name] = merged.interacting(own_pins[name])
            others = merged.not_interacting(own_pins[name]) + foreign[name].not_interacting(own_pins[name])
            # A keepout blocks every net, even one whose own pins lie in it.
            if keepout is not None:
                others += keepout[name]
            others = others.merged()
            self.other_tiers[name] = rules.tiers(name, others)
            self.own_tiers[name] = rules.tiers(name, self.own[name])

        self.terminals = self._terminals()
        self._rasters()
        self.options = [self._access(terminal) for terminal in range(len(self.terminals))]
        self._allow()

    # TERMINALS AND RASTERS

    def _terminals(self):
        """(metal, drawn region, pins): pins that drawn metal of their own layer joins already are one terminal."""
        found = []
        for name in METALS:
            for polygon in self.own[name].each():
                members = [pin for pin in self.pins if pin.metal == name and polygon.touches(pin.box)]
                if members:
                    found.append((name, db.Region(polygon), members))
        return found

    def _rasters(self):
        grid, rules = self.grid, self.rules
        self.node_free, self.east_free, self.north_free, self.pad_free = {}, {}, {}, {}
        self.own_near, self.own_pad_near, self.inside = {}, {}, {}
        for name in self.layers:
            nodes, east, north = rules.blocked(grid, self.other_tiers[name], rules.wire_half, edges=True)
            self.node_free[name], self.east_free[name], self.north_free[name] = ~nodes, ~east, ~north
            self.pad_free[name] = ~rules.blocked(grid, self.other_tiers[name], rules.pad_half)
            self.own_near[name] = rules.blocked(grid, self.own_tiers[name], rules.wire_half)
            self.own_pad_near[name] = rules.blocked(grid, self.own_tiers[name], rules.pad_half)
            self.inside[name] = grid.nodes_in(_boxes(self.own[name].sized(-rules.wire_half), inner=True))
        self.cut_free = {}
        for lower in self.layers[:-1]:
            cut = CUTS[METALS.index(lower)]
            self.cut_free[cut] = ~grid.nodes_in(_boxes(self.cuts[cut].sized(rules.cut_half + rules.cut_array_space - 1)))

        # A node whose wire lies wholly on the drawn metal of a terminal joins it without a stub.
        self.joins = {}
        for terminal, (name, region, _) in enumerate(self.terminals):
            if name in self.layers:
                layer = self.layers.index(name)
                covered = grid.nodes_in(_boxes(region.sized(-rules.wire_half), inner=True)) & self.node_free[name]
                for node in np.flatnonzero(covered):
                    self.joins.setdefault((layer, int(node)), terminal)

    def _access(self, terminal):
        """Ways into a terminal from the grid: nodes on it, stubs on its layer, and a via with a stub one layer up."""
        name, region, members = self.terminals[terminal]
        grid, rules = self.grid, self.rules
        options = [Access(terminal, layer, node, 0.0, False, (), 0)
                   for (layer, node), owner in self.joins.items() if owner == terminal]
        index = METALS.index(name)
        above = METALS[index + 1] if index + 1 < len(METALS) else None
        same, up = name in self.layers, above in self.layers

        # Stubs keep the space from other nets and from the other terminals of their own net.
        for pin in members:
            window = db.Region(pin.box.enlarged(4 * grid.pitch, 4 * grid.pitch))
            rest = self.own[name].not_interacting(region) & window
            near_below = [(shapes & window, space) for shapes, space in self.other_tiers[name]] + rules.tiers(name, rest)
            near_above = []
            if up:
                near_above = [(shapes & window, space) for shapes, space in self.other_tiers[above] + self.own_tiers[above]]
            near_cuts = self.cuts[CUTS[index]] & window if up else None
            for start in self._starts(pin.box):
                ends = [(x, y) for x in grid.columns_near(start[0]) for y in grid.rows_near(start[1])]
                for x, y in ends:
                    if grid.contains(x, y) and up:
                        node = grid.node(x, y)
                        options.append(self._via_stub(terminal, pin, start, (x, y), node, near_below, near_above, near_cuts))

                # From a start on a node, one pitch out of the pin on its own layer.
                if ends == [start]:
                    pitch = grid.pitch
                    ends += [(start[0] + dx, start[1] + dy) for dx, dy in ((pitch, 0), (-pitch, 0), (0, pitch), (0, -pitch))]
                for x, y in ends:
                    if grid.contains(x, y) and same:
                        options.append(self._stub(terminal, pin, start, (x, y), grid.node(x, y), near_below))
        cheapest = {}
        for option in options:
            if option is None:
                continue
            key = (option.layer, option.node, option.planar)
            if key not in cheapest or option.cost < cheapest[key].cost:
                cheapest[key] = option
        return sorted(cheapest.values(), key=lambda option: (option.cost, option.layer, option.node))

    def _starts(self, box):
        """Points inside a pin where a stub can begin: its centre line where grid lines cross it
        at least half a wire from its ends."""
        grid, step, half = self.grid, self.rules.step, self.rules.wire_half
        columns = [int(x) for x in grid.xs if box.left + half <= x <= box.right - half] or [box.center().x // step * step]
        rows = [int(y) for y in grid.ys if box.bottom + half <= y <= box.top - half] or [box.center().y // step * step]
        return [(x, y) for x in columns for y in rows]

    def _stub(self, terminal, pin, start, end, node, near):
        name = pin.metal
        if not self.node_free[name].flat[node]:
            return None
        shapes, length = _legs(start, end, self.rules.wire_half, pin.box, self.rules.step)
        if _near(near, db.Region(shapes)):
            return None
        cost = length / self.grid.pitch * min(STEP_COST[name])
        return Access(terminal, self.layers.index(name), node, cost, False, tuple((name, shape) for shape in shapes), length)

    def _via_stub(self, terminal, pin, start, end, node, near_below, near_above, near_cuts):
        rules = self.rules
        below = pin.metal
        above = METALS[METALS.index(below) + 1]
        if not self.node_free[above].flat[node]:
            return None

        # The pad below runs along the pin. On a pin narrower than the pad, a pad flush with
        # one side is tried when the centred one comes too close to a neighbour.
        across = rules.across[below] // 2
        along = rules.cut_half + rules.endcap
        upright = pin.box.height() >= pin.box.width()
        low, high = (pin.box.left, pin.box.right) if upright else (pin.box.bottom, pin.box.top)
        middle = start[0] if upright else start[1]
        step = rules.step
        shifts = [0]
        if high - low < 2 * across:
            shifts += [-((middle - low - across) // step) * step, (high - across - middle) // step * step]
        for shift in shifts:
            point = (start[0] + shift, start[1]) if upright else (start[0], start[1] + shift)
            if upright:
                lower_pad = db.Box(point[0] - across, point[1] - along, point[0] + across, point[1] + along)
            else:
                lower_pad = db.Box(point[0] - along, point[1] - across, point[0] + along, point[1] + across)
            if not _near(near_below, db.Region(lower_pad)):
                break
        else:
            return None

        cut = _square(point, rules.cut_half)
        upper_pad = _square(point, rules.pad_half)
        legs, length = _legs(point, end, rules.wire_half, pin.box, rules.step)
        if _near(near_above, db.Region([upper_pad, *legs])):
            return None
        if not near_cuts.interacting(db.Region(cut).sized(rules.cut_array_space - 1)).is_empty():
            return None
        shapes = ((below, lower_pad), (CUTS[METALS.index(below)], cut), (above, upper_pad), *((above, leg) for leg in legs))
        cost = VIA_COST + length / self.grid.pitch * min(STEP_COST[above])
        return Access(terminal, self.layers.index(above), node, cost, True, shapes, length)

    def _allow(self):
        grid, rules = self.grid, self.rules
        stubbed = {name: np.zeros((grid.ny, grid.nx), dtype=bool) for name in self.layers}
        own_cuts = {cut: db.Region() for cut in self.cut_free}
        self.stubs = {}
        for option in (option for options in self.options for option in options):
            for layer, shape in option.shapes:
                if layer in own_cuts:
                    own_cuts[layer].insert(shape)
            if option.planar:
                continue
            stubbed[self.layers[option.layer]].flat[option.node] = True
            if option.shapes:
                self.stubs.setdefault((option.layer, option.node), option)
            else:
                self.joins.setdefault((option.layer, option.node), option.terminal)

        # A route via beside a stub via of the same net would break the cut space.
        for cut, region in own_cuts.items():
            self.cut_free[cut] &= ~grid.nodes_in(_boxes(region.sized(rules.cut_half + rules.cut_space - 1)))

        self.allowed, self.pad_ok = {}, {}
        for name in self.layers:
            joined = self.inside[name] | stubbed[name]
            self.allowed[name] = self.node_free[name] & (~self.own_near[name] | joined)
            self.pad_ok[name] = self.pad_free[name] & (~self.own_pad_near[name] | joined)

    # SEARCH

    def _tables(self):
        """Flat lists for the search: east and north steps per layer, vias per layer pair."""
        east, north, vias = [], [], []
        for name in self.layers:
            here = self.allowed[name]
            step_east = self.east_free[name] & here & np.roll(here, -1, axis=1)
            step_east[:, -1] = False
            step_north = self.north_free[name] & here & np.roll(here, -1, axis=0)
            step_north[-1, :] = False
            east.append(step_east.ravel().tolist())
            north.append(step_north.ravel().tolist())
        for lower, upper in zip(self.layers, self.layers[1:]):
            cut = CUTS[METALS.index(lower)]
            usable = self.pad_ok[lower] & self.pad_ok[upper] & self.cut_free[cut] & self.allowed[lower] & self.allowed[upper]
            vias.append(usable.ravel().tolist())
        return east, north, vias

    def search(self, sources, targets, tables):
        """A* over states (layer, node, arrived by via) from the source options to any target.

        A state reached by a via may only leave along its layer, so vias never stack on one node
        and every landing on a middle layer carries a wire of at least one pitch.
        """
        east, north, vias = tables
        size, width = self.grid.size, self.grid.nx
        count = len(self.layers)
        costs = [STEP_COST[name] for name in self.layers]
        cheapest = min(min(cost) for cost in costs)

        columns = [node % width for _, node in targets]
        rows = [node // width for _, node in targets]
        left, right, bottom, top = min(columns), max(columns), min(rows), max(rows)

        def estimate(node):
            row, column = divmod(node, width)
            return (max(left - column, column - right, 0) + max(bottom - row, row - top, 0)) * cheapest

        best, parent, first, finish = {}, {}, {}, {}
        queue = []

        def push(state, value, node, previous):
            if value < best.get(state, math.inf):
                best[state] = value
                parent[state] = previous
                heapq.heappush(queue, (value + estimate(node), value, state))

        for option in sources:
            state = ((option.layer * size + option.node) << 1) | option.planar
            if option.cost < best.get(state, math.inf):
                first[state] = option
                push(state, option.cost, option.node, None)

        while queue:
            _, cost, state = heapq.heappop(queue)
            if state < 0:
                return self._unwind(parent, first, finish, -state - 1)
            if cost > best[state]:
                continue
            via = state & 1
            layer, node = divmod(state >> 1, size)

            for option in targets.get((layer, node), ()):
                if option is not None and option.planar and via:
                    continue
                value = cost + (option.cost if option else 0.0)
                if value < finish.get(state, (math.inf,))[0]:
                    finish[state] = (value, option)
                    heapq.heappush(queue, (value, value, -state - 1))

            horizontal, vertical = costs[layer]
            base = layer * size
            if east[layer][node]:
                push((base + node + 1) << 1, cost + horizontal, node + 1, state)
            if node % width and east[layer][node - 1]:
                push((base + node - 1) << 1, cost + horizontal, node - 1, state)
            if north[layer][node]:
                push((base + node + width) << 1, cost + vertical, node + width, state)
            if node >= width and north[layer][node - width]:
                push((base + node - width) << 1, cost + vertical, node - width, state)
            if via:
                continue
            if layer + 1 < count and vias[layer][node]:
                push((((layer + 1) * size + node) << 1) | 1, cost + VIA_COST, node, state)
            if layer > 0 and vias[layer - 1][node]:
                push((((layer - 1) * size + node) << 1) | 1, cost + VIA_COST, node, state)
        return len(best)

    def _unwind(self, parent, first, finish, last):
        states = [last]
        while parent[states[-1]] is not None:
            states.append(parent[states[-1]])
        states.reverse()
        path = [divmod(state >> 1, self.grid.size) for state in states]
        return path, first[states[0]], finish[last][1]

    # SHAPES OF A PATH

    def path_shapes(self, path):
        shapes, length = [], 0
        run = [path[0]]
        for previous, current in zip(path, path[1:]):
            if previous[0] == current[0]:
                run.append(current)
                continue
            shapes.extend(self._segments(run))
            shapes.extend(self._via(min(previous[0], current[0]), current[1]))
            length += self._length(run)
            run = [current]
        shapes.extend(self._segments(run))
        return shapes, length + self._length(run)

    def _corners(self, run):
        nodes = [node for _, node in run]
        corners = nodes[:1]
        for before, node, after in zip(nodes, nodes[1:], nodes[2:]):
            if node - before != after - node:
                corners.append(node)
        return corners + nodes[-1:] if len(nodes) > 1 else corners

    def _segments(self, run):
        name = self.layers[run[0][0]]
        corners = self._corners(run)
        shapes = []
        for start, end in zip(corners, corners[1:]):
            shapes.append((name, _wire(self.grid.point(start), self.grid.point(end), self.rules.wire_half)))
        return shapes

    def _length(self, run):
        corners = [self.grid.point(node) for node in self._corners(run)]
        return sum(abs(a[0] - b[0]) + abs(a[1] - b[1]) for a, b in zip(corners, corners[1:]))

    def _via(self, lower, node):
        point = self.grid.point(node)
        below, above = self.layers[lower], self.layers[lower + 1]
        return [(below, _square(point, self.rules.pad_half)),
                (CUTS[METALS.index(below)], _square(point, self.rules.cut_half)),
                (above, _square(point, self.rules.pad_half))]

    # THE WHOLE NET

    def route(self):
        """Join the terminals one at a time, nearest to the joined part first: (shapes, length in dbu)."""
        if len(self.terminals) < 2:
            return [], 0
        for terminal, options in enumerate(self.options):
            if not options:
                raise RouteError(self.net, f"{self._describe(terminal)} has no legal access from the routing grid")

        tables = self._tables()
        joined, tree = {0}, set()
        shapes, length = [], 0
        while len(joined) < len(self.terminals):
            terminal = self._nearest(joined, tree)
            targets = {}
            for place in sorted(tree):
                targets.setdefault(place, []).append(None)
            for other in sorted(joined):
                for option in self.options[other]:
                    targets.setdefault((option.layer, option.node), []).append(option)

            found = self.search(self.options[terminal], targets, tables)
            if isinstance(found, int):
                self._fail(terminal, joined, tree, found, tables)
            path, start, end = found
            joined.add(terminal)
            for option in (start, end):
                if option is not None:
                    shapes.extend(option.shapes)
                    length += option.length
            drawn, run = self.path_shapes(path)
            shapes.extend(drawn)
            length += run

            # A path over a stub node or on another terminal joins that terminal too.
            for place in path:
                stub = self.stubs.get(place)
                if stub is not None and stub not in (start, end):
                    shapes.extend(stub.shapes)
                    length += stub.length
                    joined.add(stub.terminal)
                if place in self.joins:
                    joined.add(self.joins[place])
            tree.update(path)
        return shapes, length

    def _fail(self, terminal, joined, tree, reached, tables):
        """Name the side that the search reaches less of first, which is the walled-in one."""
        sources = [option for other in sorted(joined) for option in self.options[other]]
        sources += [Access(-1, layer, node, 0.0, False, (), 0) for layer, node in sorted(tree)]
        targets = {}
        for option in self.options[terminal]:
            targets.setdefault((option.layer, option.node), []).append(option)
        rest = " and ".join(self._describe(other) for other in sorted(joined))
        backward = self.search(sources, targets, tables)
        if isinstance(backward, int) and backward < reached:
            raise RouteError(self.net, f"{rest} cannot be joined to {self._describe(terminal)}")
        raise RouteError(self.net, f"{self._describe(terminal)} cannot be joined to {rest}")

    def _nearest(self, joined, tree):
        reached = db.Box()
        for terminal in joined:
            reached += self.terminals[terminal][1].bbox()
        for _, node in tree:
            reached += db.Point(*self.grid.point(node))

        def distance(terminal):
            box = self.terminals[terminal][1].bbox()
            dx = max(reached.left - box.right, box.left - reached.right, 0)
            dy = max(reached.bottom - box.top, box.bottom - reached.top, 0)
            return dx + dy, terminal

        return min((terminal for terminal in range(len(self.terminals)) if terminal not in joined), key=distance)

    def _describe(self, terminal):
        return " and ".join(pin.describe(self.rules.dbu) for pin in self.terminals[terminal][2])

    # OWN CHECKS OF THE DRAWN NET

    def check(self, shapes):
        """Fill notches between the net's own shapes, then confirm spacing, width, area and cut space. Returns the fills."""
        rules, fills = self.rules, []
        for name in METALS:
            drawn = db.Region([shape for layer, shape in shapes if layer == name])
            if drawn.is_empty():
                continue
            window = db.Region(drawn.bbox().enlarged(4 * self.grid.pitch, 4 * self.grid.pitch))
            own = self.own[name] & window
            before = (own.space_check(rules.space[name]).polygons() + own.width_check(rules.width[name]).polygons()).merged()

            def new(found):
                return [pair.bbox() for pair in found.each() if db.Region(pair.bbox()).interacting(before).is_empty()]

            # Gaps below the space between shapes of one net are filled, since they would be notches.
            # Projected pairs give the gap itself, where Euclidean ones reach past the facing edges.
            added = db.Region()
            for _ in range(FILL_ROUNDS):
                union = (own + drawn + added).merged()
                gaps = new(union.space_check(rules.space[name], False, db.Metrics.Projection))
                if not gaps:
                    break
                added.insert(gaps)
            mine = (drawn + added).merged()
            union = (own + mine).merged()

            problems = []
            others = [(region & window, space) for region, space in self.other_tiers[name]]
            if not (mine & others[0][0]).is_empty():
                problems.append("touches another net")
            for region, space in others:
                if not mine.separation_check(region, space).is_empty():
                    problems.append(f"is closer than {space * rules.dbu:.2f} um to another net")
            for label, found in (("space", union.space_check(rules.space[name])),
                                 ("width", union.width_check(rules.width[name]))):
                problems.extend(f"breaks the {label} rule at {box.to_dtype(rules.dbu)}" for box in new(found))
            for polygon in union.interacting(mine).each():
                if polygon.area() < rules.area[name] - 1e-6:
                    area = polygon.area() * rules.dbu ** 2
                    problems.append(f"leaves {area:.3f} um2 at {polygon.bbox().to_dtype(rules.dbu)}")
            if problems:
                raise RouteError(self.net, f"its route on {name} " + "; ".join(problems))
            fills.extend((name, piece.bbox()) for piece in added.merged().each())

        for cut in CUTS:
            drawn = db.Region([shape for layer, shape in shapes if layer == cut]).merged()
            if drawn.is_empty():
                continue
            near = self.cuts[cut] & db.Region(drawn.bbox().enlarged(rules.cut_array_space, rules.cut_array_space))
            if not (drawn.space_check(rules.cut_space).is_empty() and (drawn & near).is_empty()
                    and drawn.separation_check(near, rules.cut_space).is_empty()):
                raise RouteError(self.net, f"a {cut} cut of its route breaks the cut space")
        return fills


# ALL NETS

def _shorts(pins, drawn, dbu):
    """Pins of two nets on one drawn conductor would be joined by any route, so they are refused."""
    for name in METALS:
        boxes = {net: db.Region([pin.box for pin in found if pin.metal == name]) for net, found in pins.items()}
        merged = drawn[name].dup()
        for region in boxes.values():
            merged += region
        merged.merge()
        owner = {}
        for net, region in boxes.items():
            for polygon in merged.interacting(region).each():
                other = owner.setdefault(polygon, net)
                if other != net:
                    pin = next(pin for pin in pins[other] if pin.metal == name and polygon.touches(pin.box))
                    raise RouteError(net, f"its pins share drawn {name} with {pin.describe(dbu)} of net {other}")


def _keepout(keepout, dbu):
    found = {name: db.Region() for name in METALS}
    for metal, boxes in (keepout or {}).items():
        if metal not in METALS:
            raise ValueError(f"keepout on {metal!r}: expected a layer among {', '.join(METALS)}")
        for box in boxes:
            if not isinstance(box, db.DBox) or box.empty() or box.area() <= 0:
                raise ValueError(f"keepout on {metal}: {box!r} is not a non-empty DBox")
            found[metal].insert(box.to_itype(dbu))
    return found


def _route_all(pins, order, grid, rules, drawn, keepout=None):
    metal = {name: drawn[name].dup() for name in METALS}
    cuts = {name: drawn[name].dup() for name in CUTS}
    routed = {}
    for net in order:
        foreign = {name: db.Region() for name in METALS}
        for other in order:
            if other != net:
                for pin in pins[other]:
                    foreign[pin.metal].insert(pin.box)
        router = NetRouter(grid, rules, net, pins[net], metal, cuts, foreign, keepout)
        shapes, length = router.route()
        shapes += router.check(shapes)
        routed[net] = (shapes, length)
        for name, shape in shapes:
            (metal if name in metal else cuts)[name].insert(shape)
    return routed


def route(cell, nets, grid_um=GRID_UM, layers=METALS, keepout=None):
    """Join the pins of every net with wires and vias drawn into cell: {net: wire length in um}.

    Nets are routed in the order given. When a net fails, it is moved to the front and all nets are
    routed again, at most REORDERS times. Nothing is drawn unless every net is joined. keepout
    ({metal: [DBox]}) holds areas that no route may enter or come nearer to than the metal's space.
    """
    layers = _routing_layers(layers)
    layout = cell.layout()
    dbu = layout.dbu
    rules = Rules(dbu)
    pitch = _pitch(grid_um, dbu)
    pins = _pins(nets, dbu)
    blocked = _keepout(keepout, dbu)
    for net, found in pins.items():
        for pin in found:
            index = METALS.index(pin.metal)
            if pin.metal not in layers and METALS[min(index + 1, len(METALS) - 1)] not in layers:
                raise RouteError(net, f"{pin.describe(dbu)} is on a layer that routing on {', '.join(layers)} cannot reach")

    drawn = _drawn(cell)
    _shorts(pins, drawn, dbu)
    extent = db.Box()
    for region in drawn.values():
        extent += region.bbox()
    for found in pins.values():
        for pin in found:
            extent += pin.box
    for region in blocked.values():
        extent += region.bbox()
    grid = Grid(extent, pitch, layers)

    order = list(nets)
    for attempt in range(REORDERS + 1):
        try:
            routed = _route_all(pins, order, grid, rules, drawn, blocked)
            break
        except RouteError as error:
            if attempt == REORDERS or order[0] == error.net:
                raise
            order.remove(error.net)
            order.insert(0, error.net)

    indexes = {name: layout.layer(*GDS_LAYERS[name]) for name in GDS_LAYERS}
    for net in nets:
        for name, shape in routed[net][0]:
            cell.shapes(indexes[name]).insert(shape)
    return {net: round(routed[net][1] * dbu, 6) for net in nets}

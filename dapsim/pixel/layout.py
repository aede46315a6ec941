import sys
from pathlib import Path

import klayout.db as db

from .. import gds, kit
from ..layout import devices, placement, rings
from ..layout.devices import DBU, LayoutError
from ..layout.router import RULES, RouteError, route
from . import cells as definitions
from . import floorplan as pixel_plan

GDS_DIR = kit.ROOT / "build" / "gds"
GENERATOR = "dapsim.pixel.layout"
GRID_UM = 0.5
RAILS = {"pmos": "VDD", "nmos": "VSS"}
# A signal pad is 0.38 um square (Mn.d) and centred on a routing node, so the router may still
# use the neighbouring nodes half a pitch away.
PAD = 380
GAP = 2000               # between the cells that dap_amp and dap_comp place, nm
# Metals kept off the gates, so that matched units see the same metal above them, strictest first. The
# mirror rows need Metal1 over the ends of their gates, and the comparator pair needs Metal2 there too.
GATE_KEEPOUTS = (("Metal1", "Metal2", "Metal3"), ("Metal2", "Metal3"), ("Metal3",), ())
# Signal pads go on the ring side that faces the other well in dap_amp, except for the cells that the pixel
# stacks at the top of a column under the window, whose pads face the channel below the window.
PADS_UP = ("dap_m2_pair",)
# Mirror 2's sink goes at the right end of its load row, whose units are of its size, instead of on a fourth
# row. A fourth row would make mirror 2 the tallest cell under the window and lift the window by as much.
SIDE_ROWS = {"dap_mirror_n2": ("sink",)}
OFFSETS = ((0, 0), (250, 0), (0, 250), (250, 250), (100, 0), (0, 100), (100, 100), (350, 150))   # rows to grid, nm


# PORTS AND LABELS

def label(cell, name, metal, shape):
    """A port text on the metal's datatype 25, at the centre of shape (db.Box, nm)."""
    layout = cell.layout()
    text = db.Text(name, db.Trans(shape.center().x, shape.center().y))
    cell.shapes(layout.layer(*devices.TEXT[metal])).insert(text)


def port_shapes(cell):
    """{port: (metal, db.Box)}: for each label in cell, the largest box of its metal under it, in cell's nm.
    A port labelled on several metals (the pixel's rails) is taken on the lowest."""
    layout = cell.layout()
    found = {}
    for metal, (number, datatype) in devices.TEXT.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        drawn = layout.find_layer(*devices.LAYERS[metal])
        for shape in cell.shapes(index).each():
            if not shape.is_text() or shape.text.string in found:
                continue
            point = shape.text.trans.disp
            under = []
            if drawn is not None:
                shapes = cell.begin_shapes_rec_touching(drawn, db.Box(point.x, point.y, point.x, point.y))
                while not shapes.at_end():
                    if shapes.shape().is_box():
                        placed = shapes.shape().box.transformed(shapes.trans())
                        if placed.contains(db.Point(point.x, point.y)):
                            under.append(placed)
                    shapes.next()
            found[shape.text.string] = (metal, max(under, key=lambda item: item.area()) if under else None)
    return found


def on_grid(value):
    pitch = round(GRID_UM / DBU)
    return round(value / pitch) * pitch


def on_grid_up(value):
    pitch = round(GRID_UM / DBU)
    return -(-value // pitch) * pitch


def pad_positions(side, count):
    """Centres along a ring side (db.Box) for count pads, evenly spread and on the routing grid."""
    step = side.width() // (count + 1)
    return [db.Point(on_grid(side.left + step * (index + 1)), on_grid(side.center().y)) for index in range(count)]


def pad(cell, centre):
    half = PAD // 2
    return devices.box(cell.layout(), cell, "Metal2", centre.x - half, centre.y - half, centre.x + half, centre.y + half)


def as_pin(metal, shape):
    return (metal, devices.to_um(shape))


# SINGLE-WELL CELLS

def _single_well(layout, definition):
    """A row group of one kind in its guard ring, wired by the router, with its ports labelled."""
    if definition.kind not in RAILS:
        raise LayoutError(f"{definition.name}: kind {definition.kind!r} is neither nmos nor pmos")
    supply = RAILS[definition.kind]
    rail = definition.rail or supply
    if rail not in definition.ports:
        raise LayoutError(f"{definition.name}: rail {rail} is not among its ports {definition.ports}")
    for device in definition.devices:
        if device.kind != definition.kind or device.b != rail:
            raise LayoutError(f"{definition.name}: {device.name} is {device.kind} with its body on {device.b}, "
                              f"but the cell is {definition.kind} on {rail}")

    # Where a unit's pin edge falls just off a grid line, the router can be left with a Metal1 neck or
    # notch that it refuses. A cell that fails is drawn again with its rows moved against the grid, and
    # then with fewer metals kept off its gates. A cell whose pads the pixel lines up with another's
    # tries every keepout at one offset before the next, because the offset moves its pads.
    if definition.name in pixel_plan.MATCHED[:2]:
        tries = [(offset, metals) for offset in OFFSETS for metals in GATE_KEEPOUTS]
    else:
        tries = [(offset, metals) for metals in GATE_KEEPOUTS for offset in OFFSETS]
    failures = []
    for offset, metals in tries:
        cell = layout.create_cell(definition.name)
        try:
            return _draw_single_well(layout, cell, definition, supply, rail, offset, metals)
        except RouteError as error:
            layout.delete_cell(cell.cell_index())
            failures.append(f"offset {offset[0]},{offset[1]} nm with {'/'.join(metals) or 'no metal'} off the "
                            f"gates: {error}")
    raise LayoutError(f"{definition.name} does not route at any offset of its rows: " + "; ".join(failures))


def _draw_single_well(layout, cell, definition, supply, rail, offset, metals=devices.METALS):
    placed = placement.place_rows(layout, cell, definition.rows(), offset, SIDE_ROWS.get(definition.name, ()))
    ring = rings.guard_ring(layout, cell, definition.kind, placement.extent(placed))

    nets = placement.nets(placed)
    nets.setdefault(rail, []).extend(ring.pins())
    ports = {rail: ("Metal1", ring.sides["top"])} if rail == supply else {}

    # Signal pads sit over the ring on the side that faces the other well in the parent. A rail that
    # is not a supply (the pair's TAIL, the follower's G) is a signal of the parent, so it gets a pad of
    # its own.
    signals = [name for name in definition.ports if name not in ports]
    side = ring.sides["bottom" if definition.kind == "pmos" and definition.name not in PADS_UP else "top"]
    for name, centre in zip(signals, pad_positions(side, len(signals))):
        shape = pad(cell, centre)
        nets.setdefault(name, []).append(as_pin("Metal2", shape))
        ports[name] = ("Metal2", shape)

    _route(cell, nets, tries=(metals,))
    for name, (metal, shape) in ports.items():
        label(cell, name, metal, shape)
    return cell


def gate_boxes(cell):
    """The extent of every transistor gate in cell and its children, in cell's nm."""
    layout = cell.layout()
    activ, poly = (db.Region(cell.begin_shapes_rec(devices.layer(layout, name))) for name in ("Activ", "GatPoly"))
    return [polygon.bbox() for polygon in (activ & poly).merged().each()]


def gate_keepout(gates, metals=devices.METALS):
    """{metal: [DBox]} that keeps routes on the given metals off the gates (db.Box, nm). Each box lies
    inside its gate by the space that the router keeps from a wide shape (M1.e, Mn.e), so that a route
    still reaches the source and drain strips beside the gate but covers none of it."""
    found = {metal: [] for metal in devices.METALS}
    for metal in metals:
        inset = round(RULES[metal].wide[0][1] / DBU)
        found[metal] = [devices.to_um(box.enlarged(-inset, -inset)) for box in gates
                        if min(box.width(), box.height()) > 2 * inset]
    return found


def _route(cell, nets, gates=None, keepout=None, tries=GATE_KEEPOUTS):
    """Route nets with the first of tries (metals kept off the gates) that lets every net through. gates
    defaults to every gate in cell, and keepout ({metal: [DBox]}) is kept out in every try."""
    joined = {net: pins for net, pins in nets.items() if len(pins) > 1}
    gates = gate_boxes(cell) if gates is None else gates
    for metals in tries:
        blocked = gate_keepout(gates, metals)
        for metal, boxes in (keepout or {}).items():
            blocked[metal] = blocked[metal] + boxes
        try:
            return route(cell, joined, grid_um=GRID_UM, layers=devices.METALS, keepout=blocked)
        except RouteError as error:
            failure = error
    raise failure


def _drawn_alone(describe):
    """A builder that draws the single-well cell that describe(sizes) returns."""
    def build(sizes, layout):
        return _single_well(layout, describe(sizes))
    return build


# AMPLIFIER AND COMPARATOR

def amp(sizes, layout):
    return _composite(sizes, layout, definitions.amp(sizes))


def comparator(sizes, layout):
    return _composite(sizes, layout, definitions.comparator(sizes))


def _composite(sizes, layout, definition):
    """The children by reference, PMOS ones side by side above the others, joined by the router."""
    known = definitions.all_cells(sizes)
    for instance in definition.instances:
        if instance.cell not in BUILDERS:
            raise LayoutError(f"{definition.name}.{instance.name}: {instance.cell} has no layout builder")
    cell = layout.create_cell(definition.name)
    children = {instance.name: layout.cell(instance.cell) or BUILDERS[instance.cell](sizes, layout)
                for instance in definition.instances}

    # floorplan
    upper = [instance for instance in definition.instances if known[instance.cell].kind == "pmos"]
    lower = [instance for instance in definition.instances if known[instance.cell].kind != "pmos"]
    lower_height = max((children[instance.name].bbox().height() for instance in lower), default=0)
    shifts = {}
    for row, bottom in ((lower, 0), (upper, lower_height + GAP if lower else 0)):
        left = 0
        for instance in row:
            extent = children[instance.name].bbox()
            # Whole pitches keep the children's pads on the routing grid.
            shift = db.Vector(on_grid_up(left - extent.left), on_grid_up(bottom - extent.bottom))
            cell.insert(db.CellInstArray(children[instance.name].cell_index(), db.Trans(shift)))
            shifts[instance.name] = shift
            left = shift.x + extent.right + GAP

    # nets from the children's labelled ports
    nets, ports = {}, {}
    for instance in definition.instances:
        child, child_ports = known[instance.cell], port_shapes(children[instance.name])
        if len(instance.nets) != len(child.ports):
            raise LayoutError(f"{definition.name}.{instance.name}: {len(instance.nets)} nets for "
                              f"{len(child.ports)} ports of {child.name}")
        for port, net in zip(child.ports, instance.nets):
            metal, shape = child_ports.get(port, (None, None))
            if shape is None:
                raise LayoutError(f"{child.name} has no labelled shape for port {port}")
            shape = shape.moved(shifts[instance.name])
            nets.setdefault(net, []).append(as_pin(metal, shape))
            ports.setdefault(net, (metal, shape))

    _route(cell, nets)
    for name in definition.ports:
        if name not in ports:
            raise LayoutError(f"{definition.name}: port {name} reaches no child")
        label(cell, name, *ports[name])
    return cell


# PIXEL

def leaves(definition, known, nets=None, path=""):
    """(instance path, cell, {port: net}) for every single-well cell under definition. Nets inside a
    composite take its instance path, as xamp/n1."""
    nets = nets if nets is not None else {port: port for port in definition.ports}
    found = []
    for instance in definition.instances:
        child = known.get(instance.cell)
        if child is None:
            raise LayoutError(f"{definition.name}.{instance.name}: {instance.cell} is not described in "
                              "dapsim.pixel.cells")
        if len(instance.nets) != len(child.ports):
            raise LayoutError(f"{definition.name}.{instance.name}: {len(instance.nets)} nets for "
                              f"{len(child.ports)} ports of {child.name}")
        mapped = {port: nets.get(net, f"{path}{net}") for port, net in zip(child.ports, instance.nets)}
        if child.instances:
            found += leaves(child, known, mapped, f"{path}{instance.name}/")
        else:
            found.append((f"{path}{instance.name}", child.name, mapped))
    return found


def pixel(sizes, layout):
    """The detector window with the single-well cells of dap_amp, dap_load and dap_comp placed afresh
    around it, rails at two edges, and every net joined by the router."""
    definition = definitions.pixel(sizes)
    known = definitions.all_cells(sizes)
    children = {}
    for path, name, nets in leaves(definition, known):
        if name in children:
            raise LayoutError(f"dap_pixel holds {name} twice ({children[name][0]} and {path}); "
                              "its floorplan places each cell once")
        if name not in BUILDERS:
            raise LayoutError(f"dap_pixel.{path}: {name} has no layout builder")
        built = layout.cell(name) or BUILDERS[name](sizes, layout)
        children[name] = (path, built, nets, port_shapes(built))
    plan = pixel_plan.floorplan({name: (built.bbox(), ports) for name, (_, built, _, ports) in children.items()})

    cell = layout.create_cell(definition.name)
    nets = {}
    for name, (_, built, wiring, ports) in children.items():
        shift = plan.shifts[name]
        cell.insert(db.CellInstArray(built.cell_index(), db.Trans(shift)))
        for port, net in wiring.items():
            metal, shape = ports.get(port, (None, None))
            if shape is None:
                raise LayoutError(f"{name} has no labelled shape for port {port}")
            nets.setdefault(net, []).append(as_pin(metal, shape.moved(shift)))

    # window, rails and edge pin
    well = plan.window
    reached = [round(box.center().x / DBU) for _, box in nets.get("PD", [])]
    if not reached:
        raise LayoutError("dap_pixel: no cell is wired to PD")
    nearest = min(reached, key=lambda x: abs(x - well.center().x))
    window = pixel_plan.window(layout, cell, well, pixel_plan.tab_position(well, nearest))
    ports = {"PD": ("Metal1", window.pin)}
    straps = {}
    for net, (rail, strap) in pixel_plan.rails(layout, cell, plan.width, plan.height).items():
        ports[net] = ("Metal3", rail)
        straps[net] = strap
    ports["OUT"] = ("Metal2", pixel_plan.edge_pin(layout, cell, plan.width, on_grid(sum(plan.channel) // 2)))
    if set(ports) != set(definition.ports):
        raise LayoutError(f"dap_pixel: the floorplan draws pins {', '.join(sorted(ports))}, "
                          f"but the cell's ports are {', '.join(definition.ports)}")
    for net, (metal, shape) in ports.items():
        nets.setdefault(net, []).append(as_pin(metal, shape))

    # The matched nets go first, while the straight drops between their pads are still free.
    upper, _, matched = pixel_plan.MATCHED
    first = [children[upper][2][port] for port in matched]
    order = first + [net for net in nets if net not in first]

    gates = [box.moved(plan.shifts[name]) for name, (_, built, _, _) in children.items() for box in gate_boxes(built)]
    keepout = {metal: [devices.to_um(box) for box in (well, *pixel_plan.outside(plan.width, plan.height))]
               for metal in devices.METALS}
    _route(cell, {net: nets[net] for net in order}, gates, keepout)
    for name, (metal, shape) in ports.items():
        label(cell, name, metal, shape)
    # The Metal4 rails get their own labels, so that the LEF abstract makes them pins and not obstructions.
    for name, strap in straps.items():
        label(cell, name, "Metal4", strap)
    return cell


BUILDERS = {
    "dap_mirror_p1": _drawn_alone(definitions.mirror_p1),
    "dap_m1_follower": _drawn_alone(definitions.follower),
    "dap_mirror_n2": _drawn_alone(definitions.mirror_n2),
    "dap_m2_pair": _drawn_alone(definitions.mirror2_pair),
    "dap_mirror_p3": _drawn_alone(definitions.mirror_p3),
    "dap_load": _drawn_alone(definitions.load),
    "dap_amp": amp,
    "dap_comp_bias": _drawn_alone(definitions.comparator_bias),
    "dap_comp_pair": _drawn_alone(definitions.comparator_pair),
    "dap_comp_load": _drawn_alone(definitions.comparator_load),
    "dap_comp": comparator,
    "dap_vref": _drawn_alone(definitions.reference),
    "dap_bias": _drawn_alone(definitions.bias),
    "dap_pixel": pixel,
}
SCHEMATIC_ONLY = frozenset()   # described in dapsim.pixel.cells, not drawn yet


# GDS

def write(cell, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_libname = GENERATOR
    options.gds2_write_timestamps = False
    options.select_cell(cell.cell_index())
    cell.layout().write(str(path), options)
    return path


def check_gds(path, definition):
    """Raise unless the GDS holds exactly one top cell named as the cell, and a label on metal for every port."""
    try:
        layout = gds.read(path)
    except gds.GdsError as error:
        raise LayoutError(str(error)) from None
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [definition.name]:
        raise LayoutError(f"{path}: top cells {tops}, expected [{definition.name!r}]")
    found = port_shapes(layout.cell(definition.name))
    problems = [f"port {name} has no label" for name in definition.ports if name not in found]
    problems += [f"label {name} on {metal} lies on no {metal} shape"
                 for name, (metal, shape) in found.items() if name in definition.ports and shape is None]
    if problems:
        raise LayoutError(f"{path}: " + "; ".join(problems))
    return found


def build_all(sizes, folder):
    """Every described cell that has a builder, written to folder/CELL.gds. A cell without one must be
    named in SCHEMATIC_ONLY."""
    layout = devices.new_layout()
    written = []
    known = definitions.all_cells(sizes)
    for name in BUILDERS:
        if name not in known:
            raise LayoutError(f"{name} has a layout builder but no description in dapsim.pixel.cells")
        if name in SCHEMATIC_ONLY:
            raise LayoutError(f"{name} has a layout builder but is listed as schematic-only")
    undrawn = sorted(name for name in known if name not in BUILDERS and name not in SCHEMATIC_ONLY)
    if undrawn:
        raise LayoutError(f"no layout builder for {', '.join(undrawn)}, and not listed as schematic-only")
    stale = sorted(SCHEMATIC_ONLY - set(known))
    if stale:
        raise LayoutError(f"schematic-only {', '.join(stale)} is not described in dapsim.pixel.cells")
    for name in known:
        if name not in BUILDERS:
            continue
        cell = layout.cell(name) or BUILDERS[name](sizes, layout)
        path = write(cell, Path(folder) / f"{name}.gds")
        check_gds(path, known[name])
        written.append(path)
    return written


def main(argv=None):
    argv = argv or []
    if argv:
        raise SystemExit(f"layout: unknown argument {argv[0]!r}")
    try:
        sizes = definitions.load_sizes()
    except definitions.SizesError as error:
        print(f"dapsim layout: {error}", file=sys.stderr)
        return 1
    for path in build_all(sizes, GDS_DIR):
        print(path.relative_to(kit.ROOT) if path.is_relative_to(kit.ROOT) else path)
    return 0

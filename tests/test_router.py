import os
import random
import re
import subprocess
from pathlib import Path
from xml.etree import ElementTree

import klayout.db as db
import pytest

from dapsim.layout import router
from dapsim.layout.router import RouteError, route

LAYERS = {"Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0)}
VIAS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3")}
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21}      # M1.b, Mn.b
WIDTH = {"Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20}      # M1.a, Mn.a
AREA = {"Metal1": 0.09, "Metal2": 0.144, "Metal3": 0.144}     # M1.d, Mn.d
CUT_SPACE = 0.22                                               # V1.b, Vn.b
DECK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"


# DRAWING

def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell("top")
    return layout


@pytest.fixture
def cell():
    layout = new_layout()
    yield layout.top_cell()


def draw(cell, name, left, bottom, right, top):
    shape = db.DBox(left, bottom, right, top)
    cell.shapes(cell.layout().layer(*LAYERS[name])).insert(shape)
    return (name, shape)


def fingers(cell, x, y, count, names, pitch=0.62, length=3.0):
    """A row of Metal1 strips 0.16 um wide, off the routing grid, given to the nets in turn."""
    pins = {}
    for index in range(count):
        left = x + index * pitch
        pins.setdefault(names[index % len(names)], []).append(draw(cell, "Metal1", left, y, left + 0.16, y + length))
    return pins


def merge_nets(*groups):
    nets = {}
    for group in groups:
        for net, pins in group.items():
            nets.setdefault(net, []).extend(pins)
    return nets


def shapes_of(cell):
    layout = cell.layout()
    return {name: sorted(str(box) for box in db.Region(cell.shapes(layout.layer(*number))).each())
            for name, number in LAYERS.items()}


# CHECKER

def flat(cell, name):
    index = cell.layout().find_layer(*LAYERS[name])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def problems(cell, nets):
    """What is wrong with a routed cell: a net in pieces, a short, or metal below the space, width or area rule."""
    found = []
    polygons = [(name, polygon) for name in SPACE for polygon in flat(cell, name).each()]
    parent = list(range(len(polygons)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for via, (lower, upper) in VIAS.items():
        for cut in flat(cell, via).each():
            below = [index for index, (name, polygon) in enumerate(polygons) if name == lower and polygon.touches(cut)]
            above = [index for index, (name, polygon) in enumerate(polygons) if name == upper and polygon.touches(cut)]
            if not below or not above:
                found.append(f"{via} cut at {cut.bbox()} lacks metal below or above")
            for index in below + above:
                parent[root(index)] = root((below + above)[0])

    owner = {}
    dbu = cell.layout().dbu
    for net, pins in nets.items():
        parts = set()
        for name, shape in pins:
            touching = [index for index, (layer, polygon) in enumerate(polygons)
                        if layer == name and polygon.touches(shape.to_itype(dbu))]
            if not touching:
                found.append(f"net {net}: pin {shape} on {name} has no metal")
            parts.update(root(index) for index in touching)
        if len(parts) > 1:
            found.append(f"net {net} is split into {len(parts)} parts")
        for part in parts:
            if owner.setdefault(part, net) != net:
                found.append(f"nets {owner[part]} and {net} are shorted")

    for name in SPACE:
        metal = flat(cell, name)
        for label, pairs in (("space", metal.space_check(round(SPACE[name] / dbu))),
                             ("width", metal.width_check(round(WIDTH[name] / dbu)))):
            found.extend(f"{name} {label} below the rule at {pair.bbox()}" for pair in pairs.each())
        found.extend(f"{name} area {polygon.area() * dbu ** 2:.3f} um2 at {polygon.bbox()}"
                     for polygon in metal.each() if polygon.area() * dbu ** 2 < AREA[name] - 1e-9)
    for via in VIAS:
        found.extend(f"{via} space below the rule at {pair.bbox()}"
                     for pair in flat(cell, via).space_check(round(CUT_SPACE / dbu)).each())
    return found


# CASES

def blockage_case(cell):
    draw(cell, "Metal1", 3.0, -4.0, 5.0, 7.0)
    return {"a": [draw(cell, "Metal1", 0.03, 0.0, 0.19, 3.0), draw(cell, "Metal1", 8.07, 0.0, 8.23, 3.0)]}


def three_pin_case(cell):
    return {"three": [draw(cell, "Metal1", 0.0, 0.0, 0.16, 2.0), draw(cell, "Metal1", 6.33, 4.0, 6.49, 6.0),
                      draw(cell, "Metal2", 2.0, 9.0, 2.5, 9.5)]}


def crossing_case(cell):
    return {"row": [draw(cell, "Metal1", 0.03, 0.0, 0.19, 3.0), draw(cell, "Metal1", 10.07, 0.0, 10.23, 3.0)],
            "column": [draw(cell, "Metal1", 5.02, 5.0, 5.18, 7.0), draw(cell, "Metal1", 5.02, -5.0, 5.18, -3.0)]}


def device_case(cell):
    """Two finger rows of alternating nets with a rail and two pads, like the units of a mirror."""
    upper = fingers(cell, 0.07, 4.0, 8, ["d1", "s"])
    lower = fingers(cell, 0.11, 0.0, 8, ["d2", "s"], pitch=0.54)
    rail = {"s": [draw(cell, "Metal1", -1.0, 8.0, 6.0, 8.6)]}
    pads = {"d1": [draw(cell, "Metal2", 7.5, 6.0, 8.0, 6.5)], "d2": [draw(cell, "Metal2", 7.5, -2.0, 8.0, -1.5)]}
    return merge_nets(upper, lower, rail, pads)


def placed(top, case, dx, dy, tag):
    """A case drawn in its own cell and placed in top at (dx, dy) um: its nets in top coordinates."""
    child = top.layout().create_cell(f"case{tag}")
    nets = case(child)
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(dx, dy))))
    return {f"{net}{tag}": [(name, shape.moved(dx, dy)) for name, shape in pins] for net, pins in nets.items()}


def large_case(top):
    """Sixteen device groups over about 100 x 100 um, and long nets between pads in the gaps."""
    nets = {}
    for row in range(4):
        for column in range(4):
            nets.update(placed(top, device_case, column * 25.0, row * 25.0, f"_{row}{column}"))
    chooser = random.Random(7)
    for index in range(12):
        pins = []
        groups = [(row, column) for row in range(4) for column in range(4)]
        for row, column in chooser.sample(groups, chooser.choice((2, 3))):
            x, y = column * 25.0 + 12.0, row * 25.0 - 4.0 + index * 1.5
            pins.append(draw(top, "Metal2", x, y, x + 0.5, y + 0.5))
        nets[f"long{index}"] = pins
    return nets


# ROUTER

def test_two_pins_on_metal1_go_around_a_blockage(cell):
    nets = blockage_case(cell)
    lengths = route(cell, nets, layers=("Metal1",))
    assert problems(cell, nets) == []
    assert lengths["a"] > 8.0 + 2 * 3.0
    assert db.Region(cell.shapes(cell.layout().layer(*LAYERS["Metal2"]))).is_empty()


def test_three_pin_net(cell):
    nets = three_pin_case(cell)
    lengths = route(cell, nets)
    assert problems(cell, nets) == []
    assert lengths["three"] > 0


def test_crossing_needs_metal2_and_metal3(cell):
    nets = crossing_case(cell)
    route(cell, nets)
    assert problems(cell, nets) == []
    layout = cell.layout()
    for name in ("Metal2", "Via2", "Metal3"):
        assert not db.Region(cell.shapes(layout.layer(*LAYERS[name]))).is_empty(), name


def test_narrow_pins_between_fingers(cell):
    nets = device_case(cell)
    route(cell, nets)
    assert problems(cell, nets) == []


def test_via_pad_on_a_narrow_pin_keeps_off_a_close_neighbour(cell):
    nets = {"a": [draw(cell, "Metal1", 0.07, 0.0, 0.23, 3.0), draw(cell, "Metal1", 6.07, 0.0, 6.23, 3.0)],
            "b": [draw(cell, "Metal1", -0.29, 0.0, -0.13, 3.0), draw(cell, "Metal1", -6.29, 0.0, -6.13, 3.0)],
            "c": [draw(cell, "Metal1", 0.53, -1.0, 0.69, 3.5), draw(cell, "Metal1", 0.53, 8.0, 0.69, 10.0)]}
    route(cell, nets)
    assert problems(cell, nets) == []
    cuts = {box.left for box in (polygon.bbox() for polygon in flat(cell, "Via1").each())}
    assert 80 in cuts and -330 in cuts


def test_pin_reached_past_the_end_of_its_neighbours(cell):
    nets = {"a": [draw(cell, "Metal1", 0.07, 0.0, 0.16 + 0.07, 4.0), draw(cell, "Metal1", 6.07, 0.0, 6.23, 3.0)]}
    for left in (-0.29, 0.43):
        draw(cell, "Metal1", left, -1.0, left + 0.16, 3.0)
    draw(cell, "Metal2", -3.0, -1.0, 3.0, 2.5)
    route(cell, nets)
    assert problems(cell, nets) == []


def test_metal1_pins_under_metal2_and_metal3_routing(cell):
    nets = crossing_case(cell)
    route(cell, nets, layers=("Metal2", "Metal3"))
    assert problems(cell, nets) == []
    pads = [polygon.bbox() for polygon in db.Region(cell.shapes(cell.layout().layer(*LAYERS["Metal1"]))).each()
            if polygon.bbox().width() == 210]
    assert len(pads) == 4


def pocket_case(cell):
    """Net b starts at the end of a corridor whose mouth lies on the straight path of net a."""
    for box in ((-1.0, 0.3, 0.18, 6.0), (0.82, 0.3, 2.0, 6.0), (-1.0, 5.0, 2.0, 6.0)):
        draw(cell, "Metal1", *box)
    return {"a": [draw(cell, "Metal1", -5.08, -0.3, -4.92, 0.3), draw(cell, "Metal1", 5.92, -0.3, 6.08, 0.3)],
            "b": [draw(cell, "Metal1", 0.42, 3.5, 0.58, 4.5), draw(cell, "Metal1", 0.42, 7.5, 0.58, 8.5)]}


def test_failed_net_is_routed_first_on_the_next_try(cell, monkeypatch):
    nets = pocket_case(cell)
    route(cell, nets, layers=("Metal1",))
    assert problems(cell, nets) == []

    monkeypatch.setattr(router, "REORDERS", 0)
    layout = new_layout()
    with pytest.raises(RouteError, match="net b: "):
        route(layout.top_cell(), pocket_case(layout.top_cell()), layers=("Metal1",))


def test_pins_of_two_nets_on_one_conductor_raise(cell):
    nets = {"a": [draw(cell, "Metal1", 0.0, 0.0, 0.16, 2.0), draw(cell, "Metal1", 5.0, 0.0, 5.16, 2.0)],
            "b": [draw(cell, "Metal1", 0.0, 1.9, 2.0, 2.1), draw(cell, "Metal1", 8.0, 0.0, 8.16, 2.0)]}
    with pytest.raises(RouteError, match=r"net b: its pins share drawn Metal1 with pin 0 \(Metal1 .* of net a"):
        route(cell, nets)


def test_pins_of_other_nets_block_when_not_drawn(cell):
    nets = {"row": crossing_case(cell)["row"],
            "plate": [("Metal2", db.DBox(2.0, -0.5, 8.0, 3.5)), ("Metal2", db.DBox(2.0, -20.0, 2.5, -19.5))]}
    route(cell, nets)
    for name, shape in nets["plate"]:
        draw(cell, name, shape.left, shape.bottom, shape.right, shape.top)
    assert problems(cell, nets) == []


def test_walled_pin_raises_naming_the_net(cell):
    nets = crossing_case(cell)
    nets["inside"] = [draw(cell, "Metal1", 20.0, 0.0, 20.16, 2.0), draw(cell, "Metal1", 30.0, 0.0, 30.16, 2.0)]
    for box in ((18.5, -1.5, 21.66, -1.0), (18.5, 3.0, 21.66, 3.5), (18.5, -1.5, 19.0, 3.5), (21.16, -1.5, 21.66, 3.5)):
        draw(cell, "Metal1", *box)
    draw(cell, "Metal2", 18.5, -1.5, 21.66, 3.5)
    before = shapes_of(cell)
    with pytest.raises(RouteError, match=r"net inside: pin 0 \(Metal1") as raised:
        route(cell, nets)
    assert raised.value.net == "inside"
    assert shapes_of(cell) == before


def test_same_input_same_output():
    drawn = []
    for _ in range(2):
        layout = new_layout()
        cell = layout.top_cell()
        nets = merge_nets(placed(cell, device_case, 0.0, 0.0, "_0"), placed(cell, three_pin_case, 20.0, 0.0, "_1"))
        lengths = route(cell, nets)
        drawn.append((shapes_of(cell), lengths))
    assert drawn[0] == drawn[1]


def test_single_pin_net_draws_nothing(cell):
    nets = {"alone": [draw(cell, "Metal1", 0.0, 0.0, 0.16, 2.0)]}
    assert route(cell, nets) == {"alone": 0.0}
    assert flat(cell, "Metal2").is_empty()


def test_large_cell(cell):
    nets = large_case(cell)
    lengths = route(cell, nets)
    assert problems(cell, nets) == []
    assert len(lengths) == len(nets)


@pytest.mark.parametrize("grid_um, accepted", [(0.50, True), (0.495, False), (0.55, True), (0.5025, False)])
def test_grid_limits(cell, grid_um, accepted):
    nets = crossing_case(cell)
    if accepted:
        route(cell, nets, grid_um=grid_um)
        assert problems(cell, nets) == []
    else:
        with pytest.raises(ValueError, match="grid_um"):
            route(cell, nets, grid_um=grid_um)


@pytest.mark.parametrize("layers", [("Metal2", "Metal1"), ("Metal1", "Metal3"), ("Metal4",), ()])
def test_bad_layers_raise(cell, layers):
    with pytest.raises(ValueError, match="layers"):
        route(cell, crossing_case(cell), layers=layers)


@pytest.mark.parametrize("pin", [("Metal9", db.DBox(0, 0, 1, 1)), ("Metal1", (0, 0, 1, 1)), ("Metal1",),
                                 ("Metal1", db.DBox())])
def test_garbled_pin_raises(cell, pin):
    with pytest.raises(ValueError, match="net a: pin 1"):
        route(cell, {"a": [("Metal1", db.DBox(0, 0, 0.16, 1)), pin]})


def test_pin_below_the_routing_layers_raises(cell):
    with pytest.raises(RouteError, match="net column"):
        route(cell, {"column": crossing_case(cell)["column"]}, layers=("Metal3",))


# THE ROUTER'S OWN CHECK

def net_router(cell, nets, net):
    layout = cell.layout()
    rules = router.Rules(layout.dbu)
    pins = router._pins(nets, layout.dbu)
    drawn = router._drawn(cell)
    extent = db.Box()
    for region in drawn.values():
        extent += region.bbox()
    grid = router.Grid(extent, 500, router.METALS)
    foreign = {name: db.Region() for name in router.METALS}
    return router.NetRouter(grid, rules, net, pins[net], drawn, drawn, foreign)


@pytest.mark.parametrize("gap, fails", [(0.18, False), (0.175, True)])
def test_own_check_space_to_another_net(cell, gap, fails):
    nets = {"a": [draw(cell, "Metal1", 0.0, 0.0, 0.16, 2.0)], "b": [draw(cell, "Metal1", 3.0, 0.0, 3.16, 2.0)]}
    checker = net_router(cell, nets, "a")
    wire = ("Metal1", db.Box(160, 500, 2840 - round(gap * 1000) + 160, 700))
    if fails:
        with pytest.raises(RouteError, match="net a: its route on Metal1 is closer than 0.18 um"):
            checker.check([wire])
    else:
        assert checker.check([wire]) == []


@pytest.mark.parametrize("gap, fails", [(0.22, False), (0.215, True)])
def test_own_check_wide_space_to_another_net(cell, gap, fails):
    nets = {"a": [draw(cell, "Metal1", 0.0, 0.0, 0.16, 2.0)], "b": [draw(cell, "Metal1", 3.0, 0.0, 3.31, 2.0)]}
    checker = net_router(cell, nets, "a")
    wire = ("Metal1", db.Box(160, 500, 3000 - round(gap * 1000), 700))
    if fails:
        with pytest.raises(RouteError, match="closer than 0.22 um"):
            checker.check([wire])
    else:
        assert checker.check([wire]) == []


@pytest.mark.parametrize("gap, fails", [(0.22, False), (0.215, True)])
def test_own_check_cut_space(cell, gap, fails):
    nets = {"a": [draw(cell, "Metal1", 0.0, 0.0, 2.0, 0.29), draw(cell, "Metal2", 0.0, 0.0, 2.0, 0.29)]}
    checker = net_router(cell, nets, "a")
    second = 50 + 190 + round(gap * 1000)
    cuts = [("Via1", db.Box(50, 50, 240, 240)), ("Via1", db.Box(second, 50, second + 190, 240))]
    if fails:
        with pytest.raises(RouteError, match="Via1 cut of its route breaks the cut space"):
            checker.check(cuts)
    else:
        assert checker.check(cuts) == []


def test_own_check_fills_a_notch_of_its_net(cell):
    nets = {"a": [draw(cell, "Metal1", 0.0, 0.0, 0.16, 2.0)]}
    checker = net_router(cell, nets, "a")
    fills = checker.check([("Metal1", db.Box(160, 0, 800, 200)), ("Metal1", db.Box(260, 400, 800, 600))])
    assert fills == [("Metal1", db.Box(160, 400, 260, 600))]


def test_own_check_refuses_a_small_island(cell):
    nets = {"a": [draw(cell, "Metal2", 0.0, 0.0, 1.0, 1.0)]}
    checker = net_router(cell, nets, "a")
    with pytest.raises(RouteError, match="leaves 0.084 um2"):
        checker.check([("Metal2", db.Box(2000, 0, 2290, 290))])


# THE CHECKER ITSELF

@pytest.mark.parametrize("gap, fails", [(0.21, False), (0.205, True)])
def test_checker_space_between_nets(cell, gap, fails):
    nets = {"a": [draw(cell, "Metal2", 0.0, 0.0, 3.0, 0.2)], "b": [draw(cell, "Metal2", 0.0, 0.2 + gap, 3.0, 0.4 + gap)]}
    found = problems(cell, nets)
    assert bool(found) == fails
    if fails:
        assert "Metal2 space" in found[0]


@pytest.mark.parametrize("width, fails", [(0.20, False), (0.195, True)])
def test_checker_width(cell, width, fails):
    nets = {"a": [draw(cell, "Metal2", 0.0, 0.0, 3.0, width)]}
    assert bool(problems(cell, nets)) == fails


@pytest.mark.parametrize("length, fails", [(0.72, False), (0.715, True)])
def test_checker_area(cell, length, fails):
    nets = {"a": [draw(cell, "Metal2", 0.0, 0.0, length, 0.2)]}
    found = problems(cell, nets)
    assert bool(found) == fails
    if fails:
        assert found == ["Metal2 area 0.143 um2 at (0,0;715,200)"]


def test_checker_finds_a_gap(cell):
    nets = {"a": [draw(cell, "Metal2", 0.0, 0.0, 3.0, 0.2), draw(cell, "Metal2", 3.3, 0.0, 6.0, 0.2)]}
    assert problems(cell, nets) == ["net a is split into 2 parts"]


def test_checker_finds_a_short(cell):
    nets = {"a": [draw(cell, "Metal2", 0.0, 0.0, 3.0, 0.2)], "b": [draw(cell, "Metal2", 2.9, 0.0, 6.0, 0.2)]}
    assert problems(cell, nets) == ["nets a and b are shorted"]


def test_checker_joins_through_vias_only_when_covered(cell):
    nets = {"a": [draw(cell, "Metal1", 0.0, 0.0, 0.29, 0.4), draw(cell, "Metal2", 0.0, 0.0, 0.29, 0.6)]}
    draw(cell, "Via1", 0.05, 0.05, 0.24, 0.24)
    assert problems(cell, nets) == []
    draw(cell, "Via1", 3.05, 0.05, 3.24, 0.24)
    assert problems(cell, nets) == ["Via1 cut at (3050,50;3240,240) lacks metal below or above"]


def test_checker_finds_a_bare_pin(cell):
    nets = {"a": [("Metal1", db.DBox(0, 0, 1, 1))]}
    assert problems(cell, nets) == ["net a: pin (0,0;1,1) on Metal1 has no metal"]


# KIT DRC

def kit_drc(cell, folder):
    """Violations of the kit's main and maximal KLayout decks, by rule. A deck that does not run to its end fails."""
    gds = folder / "routed.gds"
    cell.layout().write(str(gds))
    found = {}
    for name, deck, finished in (("main", DECK / "ihp-sg13g2.drc", r"tables '[\w ]+' completed"),
                                 ("maximal", DECK / "rule_decks" / "sg13g2_maximal.drc", r"maximum ruleSet completed")):
        assert deck.is_file(), f"the kit's deck {deck} is missing"
        report = folder / f"{name}.lyrdb"
        switches = {"input": gds, "report": report, "topcell": cell.name, "run_mode": "flat", "threads": 1,
                    "log": folder / f"{name}.log", "no_recommended": "false"}
        command = ["klayout", "-b", "-r", str(deck)]
        command += [word for key, value in switches.items() for word in ("-rd", f"{key}={value}")]
        done = subprocess.run(command, capture_output=True, text=True, timeout=1200)
        assert re.search(finished, done.stdout), f"{deck.name} stopped early: {done.stdout[-2000:]} {done.stderr[-2000:]}"
        root = ElementTree.parse(report).getroot()
        assert root.findtext("top-cell") == cell.name and root.find("items") is not None, \
            f"{report} is no report on {cell.name}"
        for item in root.iterfind("items/item"):
            found.setdefault(item.findtext("category").strip("'\""), []).append(item.findtext("values/value"))
    return found


@pytest.mark.slow
def test_kit_drc_on_routed_cells(cell, tmp_path):
    nets = large_case(cell)
    for index, case in enumerate((crossing_case, blockage_case, three_pin_case, pocket_case)):
        nets.update(placed(cell, case, index * 20.0, -30.0, f"_{index}"))
    route(cell, nets)
    assert problems(cell, nets) == []
    assert kit_drc(cell, tmp_path) == {}


@pytest.mark.slow
def test_kit_drc_finds_a_planted_space(cell, tmp_path):
    nets = crossing_case(cell)
    route(cell, nets)
    draw(cell, "Metal2", 0.0, 8.0, 3.0, 8.2)
    draw(cell, "Metal2", 0.0, 8.4, 3.0, 8.6)
    found = kit_drc(cell, tmp_path)
    assert set(found) == {"M2.b"} and len(found["M2.b"]) == 1

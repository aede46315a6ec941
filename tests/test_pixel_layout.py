import copy
import tomllib
from dataclasses import dataclass

import klayout.db as db
import pytest

import first_cut
from test_router import kit_drc
from dapsim import kit
from dapsim.layout import devices
from dapsim.layout.devices import LayoutError
from dapsim.layout.router import RouteError, route
from dapsim.pixel import cells as definitions
from dapsim.pixel import floorplan as pixel
from dapsim.pixel import layout as cells

SIZES = first_cut.sizes()
# The comparator load at 2/10 um gives its X and Y pads the pair's 5 um pitch, as the landed sizes do.
MATCHED_SIZES = {**copy.deepcopy(SIZES), "comp_load": {"w": 2.0, "l": 10.0}}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4")
CUTS = ("Cont", "Via1", "Via2", "Via3")
SPACE = {"Metal1": 180, "Metal2": 210, "Metal3": 210, "Metal4": 210, "NWell": 1800}   # M1.b, Mn.b, NW.b1 in nm


@dataclass
class Built:
    layout: db.Layout
    top: db.Cell             # flattened
    plan: pixel.Plan
    ports: dict              # {port: (metal, db.Box)}
    lengths: dict            # {net: um}, as the router gave them


def built_pixel(sizes):
    """The pixel drawn at sizes, flattened, with the lengths that the router gave its nets."""
    lengths = {}

    def spy(cell, nets, **options):
        found = real(cell, nets, **options)
        if cell.name == "dap_pixel":
            lengths.update(found)
        return found

    real = cells.route
    cells.route = spy
    try:
        layout = devices.new_layout()
        top = cells.pixel(sizes, layout)
    finally:
        cells.route = real
    plan = pixel.floorplan({name: (layout.cell(name).bbox(), cells.port_shapes(layout.cell(name)))
                            for name in pixel.BESIDE + pixel.BELOW})
    ports = cells.port_shapes(top)
    top.flatten(True)
    return Built(layout, top, plan, ports, lengths)


@pytest.fixture(scope="module")
def first():
    return built_pixel(SIZES)


@pytest.fixture(scope="module")
def matched():
    return built_pixel(MATCHED_SIZES)


def region(top, name):
    index = top.layout().find_layer(*devices.LAYERS[name])
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()


def over_window(top, well):
    """Layers with shapes over the well beyond the tie: Metal1 may cover the tie's Activ, and cross the
    NWell's edge to it."""
    tie = region(top, "Activ") & db.Region(well)
    allowed = {"Metal1": tie.sized(pixel.NWELL_ENCLOSE_TIE + 10), "Cont": tie}
    found = {}
    for name in METALS + CUTS:
        over = (region(top, name) & db.Region(well)) - allowed.get(name, db.Region())
        if not over.is_empty():
            found[name] = over.bbox()
    return found


def connectivity(top):
    """A LayoutToNetlist over diffusion, contacts and every metal and via of the flattened cell."""
    layout = top.layout()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*devices.LAYERS[name]), name)
              for name in ("Activ", "GatPoly") + CUTS + METALS}
    diffusion = layers["Activ"] - layers["GatPoly"]
    l2n.register(diffusion, "diffusion")
    stack = [diffusion, layers["Cont"], layers["Metal1"], layers["Via1"], layers["Metal2"], layers["Via2"],
             layers["Metal3"], layers["Via3"], layers["Metal4"]]
    for layer in stack:
        l2n.connect(layer)
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    l2n.extract_netlist()
    return l2n, {"diffusion": diffusion, **layers}


def net_at(l2n, layers, name, box):
    net = l2n.probe_net(layers[name], box.center().to_dtype(0.001))
    assert net is not None, f"nothing on {name} at {box}"
    return net.cluster_id


# SIZE

def size_rows():
    rows = tomllib.loads(kit.LIMITS.read_text())["spec"]
    return {row["name"]: row["max"] * 1000 for row in rows if row["name"] in ("width", "height")}


@pytest.mark.parametrize("case", ["first", "matched"])
def test_pixel_fits_the_width_and_height_rows(request, case):
    built = request.getfixturevalue(case)
    limits = size_rows()
    box = built.top.bbox()
    assert box.p1 == db.Point(0, 0)
    assert (box.width(), box.height()) == (built.plan.width, built.plan.height)
    assert box.width() <= limits["width"] and box.height() <= limits["height"]


# WINDOW

def test_window_is_one_60_um_nwell_that_holds_no_gate(first):
    well = first.plan.window
    wells = [polygon for polygon in region(first.top, "NWell").each() if polygon.bbox() == well]
    assert len(wells) == 1 and wells[0].is_box()
    assert well.width() == well.height() == 60000
    assert (region(first.top, "GatPoly") & db.Region(well)).is_empty()
    assert (region(first.top, "pSD") & db.Region(well)).is_empty()
    others = region(first.top, "NWell").not_interacting(db.Region(well))
    assert db.Region(well).separation_check(others, SPACE["NWell"]).is_empty()


def test_no_metal_lies_over_the_window_but_the_tie(first):
    assert over_window(first.top, first.plan.window) == {}


def test_window_carries_every_nofill_layer(first):
    for name in devices.NOFILL:
        assert [polygon.bbox() for polygon in region(first.top, name).each()] == [first.plan.window], name


# Listed miss: the rows of mirror 2 alternate their output nets unit by unit, and the router crosses some of
# their gates there. The pixel's own routes also cross the long gates of mirror 2's amplifier pair.
@pytest.mark.xfail(strict=True, reason="metal crosses gates of mirror 2 and of its amplifier pair")
def test_no_metal_lies_over_a_gate_but_those_of_the_comparator_pair(first):
    layout = devices.new_layout()
    pair = cells.BUILDERS["dap_comp_pair"](SIZES, layout).bbox().moved(first.plan.shifts["dap_comp_pair"])
    gates = region(first.top, "Activ") & region(first.top, "GatPoly")
    covered = db.Region()
    for name in METALS:
        covered += gates.interacting(region(first.top, name) & gates)
    assert not covered.is_empty()
    assert (covered - db.Region(pair)).is_empty()


@pytest.mark.parametrize("name, shape", [
    ("Metal2", db.Box(30000, 30000, 30400, 30400)),
    ("Metal4", db.Box(-1000, 40000, 1200, 40800)),
    ("Metal1", db.Box(20000, 0, 20300, 900)),
])
def test_metal_planted_over_the_window_is_found(first, name, shape):
    well = first.plan.window
    layout = devices.new_layout()
    cell = layout.create_cell("copy")
    for layer in METALS + CUTS + ("Activ",):
        cell.shapes(devices.layer(layout, layer)).insert(region(first.top, layer))
    cell.shapes(devices.layer(layout, name)).insert(shape.moved(well.p1 - db.Point(0, 0)))
    assert name in over_window(cell, well)


def test_tie_is_an_ntap_wired_to_pd(first):
    well = first.plan.window
    tie = region(first.top, "Activ") & db.Region(well)
    assert tie.count() == 1
    strip = next(tie.each()).bbox()
    assert strip.bottom - well.bottom == strip.left - well.left == pixel.NWELL_ENCLOSE_TIE
    assert strip.width() == 60000 - 2 * pixel.NWELL_ENCLOSE_TIE
    l2n, layers = connectivity(first.top)
    metal, pin = first.ports["PD"]
    assert metal == "Metal1" and pin.bottom < well.bottom
    assert net_at(l2n, layers, "diffusion", strip) == net_at(l2n, layers, metal, pin)


# RAILS AND PINS

@pytest.mark.parametrize("net", pixel.RAILS)
def test_rail_runs_through_on_metal3_and_metal4(first, net):
    plan = first.plan
    metal, rail = first.ports[net]
    assert metal == "Metal3" and (rail.left, rail.right) == (0, plan.width)
    l2n, layers = connectivity(first.top)
    own = net_at(l2n, layers, "Metal3", rail)
    upright = [polygon.bbox() for polygon in region(first.top, "Metal4").each()
               if net_at(l2n, layers, "Metal4", polygon.bbox()) == own]
    assert len(upright) == 1 and (upright[0].bottom, upright[0].top) == (0, plan.height)
    assert not rail.overlaps(plan.window) and not upright[0].overlaps(plan.window)


def test_metal4_rails_carry_their_own_labels(first):
    layout = first.layout
    l2n, layers = connectivity(first.top)
    texts = [shape.text for shape in first.top.shapes(layout.layer(*devices.TEXT["Metal4"])).each() if shape.is_text()]
    found = {text.string: net_at(l2n, layers, "Metal4", db.Box(text.trans.disp, text.trans.disp)) for text in texts}
    assert sorted(found) == sorted(pixel.RAILS) and len(texts) == len(pixel.RAILS)
    for net in pixel.RAILS:
        assert found[net] == net_at(l2n, layers, "Metal3", first.ports[net][1])


def test_out_leaves_at_the_right_edge_and_pd_stays_inside(first):
    metal, out = first.ports["OUT"]
    assert metal == "Metal2" and out.right == first.plan.width
    inside = first.top.bbox().enlarged(-1, -1)
    pd = first.ports["PD"][1]
    assert inside.contains(pd.p1) and inside.contains(pd.p2)


def test_every_port_traces_to_its_own_net(first):
    l2n, layers = connectivity(first.top)
    found = {name: net_at(l2n, layers, metal, shape) for name, (metal, shape) in first.ports.items()}
    assert set(found) == set(definitions.pixel(SIZES).ports)
    assert len(set(found.values())) == len(found)


def test_sink_is_wired_to_the_vref_rail_and_to_mirror_one(first):
    l2n, layers = connectivity(first.top)
    layout = devices.new_layout()

    def pad(name, port):
        metal, shape = cells.port_shapes(cells.BUILDERS[name](SIZES, layout))[port]
        return net_at(l2n, layers, metal, shape.moved(first.plan.shifts[name]))

    rail = net_at(l2n, layers, "Metal3", first.ports["VREF"][1])
    assert pad("dap_mirror_n2", "VREF") == rail
    assert pad("dap_mirror_n2", "VBF") == pad("dap_mirror_p1", "VBF") != rail


def tiled(top, trim=0):
    """Four copies of the pixel abutted, as in an array, flattened. trim (nm) pulls each copy's Metal3 in
    from both sides."""
    layout = devices.new_layout()
    tile = layout.create_cell("tile")
    box = top.bbox()
    for name in METALS + CUTS + ("NWell", "Activ"):
        shapes = region(top, name).sized(-trim, 0) if name == "Metal3" else region(top, name)
        for dx in (0, box.width()):
            for dy in (0, box.height()):
                tile.shapes(devices.layer(layout, name)).insert(shapes.moved(dx, dy))
    return layout, tile


def test_abutted_pixels_keep_their_spaces_and_join_their_rails(first):
    _, tile = tiled(first.top)
    for name, space in SPACE.items():
        assert region(tile, name).space_check(space).is_empty(), name
    for net in pixel.RAILS:
        rail = first.ports[net][1]
        joined = [polygon for polygon in region(tile, "Metal3").each() if polygon.bbox().contains(rail.center())]
        assert len(joined) == 1 and joined[0].bbox().width() == 2 * first.plan.width


def test_tiled_check_finds_rails_that_stop_short_of_the_edges(first):
    _, tile = tiled(first.top, trim=50)
    assert not region(tile, "Metal3").space_check(SPACE["Metal3"]).is_empty()


# FLOORPLAN

# Long comparator units make the rows right of the window taller than the window.
TALL_SIZES = {**copy.deepcopy(SIZES), "comp_in": {"w": 4.0, "l": 30.0}, "comp_load": {"w": 8.0, "l": 30.0}}


@pytest.mark.parametrize("sizes", [SIZES, MATCHED_SIZES, TALL_SIZES])
def test_children_keep_their_gaps(sizes):
    children = children_of(sizes)
    plan = pixel.floorplan(children)
    boxes = {name: children[name][0].moved(shift) for name, shift in plan.shifts.items()}
    names = sorted(boxes)
    for index, name in enumerate(names):
        box = boxes[name]
        assert box.left >= pixel.EDGE and box.right <= plan.width - pixel.RAILS_TOP - pixel.RAIL_GAP, name
        assert box.bottom >= pixel.RAILS_TOP + pixel.RAIL_GAP and box.top <= plan.height - pixel.EDGE, name
        assert not box.enlarged(pixel.GAP - 1, pixel.GAP - 1).overlaps(plan.window), name
        assert box.top <= plan.channel[0] or box.bottom >= plan.channel[1], name
        for other in names[index + 1:]:
            assert not box.enlarged(pixel.GAP - 1, pixel.GAP - 1).overlaps(boxes[other]), (name, other)
    assert plan.channel[1] - plan.channel[0] >= pixel.WINDOW_GAP


def test_tall_rows_beside_the_window_raise_the_cell():
    plan = pixel.floorplan(children_of(TALL_SIZES))
    assert plan.height - pixel.EDGE > plan.window.top + pixel.PITCH


def test_matched_nets_run_as_two_equal_drops(matched):
    layout = devices.new_layout()
    upper, lower, pads = pixel.MATCHED
    found = {}
    for name in (upper, lower):
        ports = cells.port_shapes(cells.BUILDERS[name](MATCHED_SIZES, layout))
        found[name] = [ports[pad][1].moved(matched.plan.shifts[name]).center().x for pad in pads]
    assert found[upper] == found[lower]
    assert matched.lengths["xcomp/x"] == matched.lengths["xcomp/y"]


def children_of(sizes):
    layout = devices.new_layout()
    found = {}
    for name in pixel.BESIDE + pixel.BELOW:
        built = cells.BUILDERS[name](sizes, layout)
        found[name] = (built.bbox(), cells.port_shapes(built))
    return found


@pytest.mark.parametrize("sizes, widest", [(SIZES, "dap_mirror_p1"),
                                           ({**SIZES, "p3": {"w": 8.0, "l": 3.0}}, "dap_mirror_p3")])
def test_widest_lower_cell_takes_the_first_column(sizes, widest):
    children = children_of(sizes)
    widths = {name: children[name][0].width() for name in pixel.BELOW}
    assert max(widths, key=widths.get) == widest
    plan = pixel.floorplan(children)
    lefts = {name: children[name][0].moved(plan.shifts[name]).left for name in pixel.BELOW}
    assert min(lefts, key=lefts.get) == widest and lefts[widest] >= pixel.EDGE


@pytest.mark.parametrize("sizes", [SIZES, MATCHED_SIZES])
def test_follower_takes_the_lowest_row_beside_the_window(sizes):
    children = children_of(sizes)
    plan = pixel.floorplan(children)
    boxes = {name: children[name][0].moved(plan.shifts[name]) for name in pixel.BESIDE}
    follower = boxes.pop("dap_m1_follower")
    assert all(box.top > follower.bottom for box in boxes.values())


def test_floorplan_refuses_other_cells():
    children = children_of(SIZES)
    children["dap_ghost"] = children.pop("dap_load")
    with pytest.raises(LayoutError, match="not dap_comp_bias, dap_comp_load, dap_comp_pair, dap_ghost"):
        pixel.floorplan(children)


def test_floorplan_refuses_a_matched_pad_without_a_label():
    children = children_of(SIZES)
    box, ports = children["dap_comp_load"]
    children["dap_comp_load"] = (box, {name: found for name, found in ports.items() if name != "Y"})
    with pytest.raises(LayoutError, match="matched ports dap_comp_load.Y have no labelled shape"):
        pixel.floorplan(children)


@pytest.mark.parametrize("side, fits", [(60000, True), (59995, False), (60005, False)])
def test_window_side_at_its_value(side, fits):
    layout = devices.new_layout()
    well = db.Box(0, 0, side, side)
    if fits:
        drawn = pixel.window(layout, layout.create_cell("window"), well, 30000)
        assert drawn.pin.top == 0 and drawn.pin.bottom == -pixel.TAB
    else:
        with pytest.raises(LayoutError, match=f"{side / 1000:g}"):
            pixel.window(layout, layout.create_cell("window"), well, 30000)


@pytest.mark.parametrize("x, fits", [(390, True), (385, False), (59610, True), (59615, False)])
def test_tab_off_the_tie_raises(x, fits):
    layout = devices.new_layout()
    well = db.Box(0, 0, 60000, 60000)
    if fits:
        pixel.window(layout, layout.create_cell("window"), well, x)
    else:
        with pytest.raises(LayoutError, match="misses the window's tie"):
            pixel.window(layout, layout.create_cell("window"), well, x)


@pytest.mark.parametrize("x, expected", [(-5000, 1500), (1400, 1500), (31240, 31000), (31260, 31500),
                                         (58600, 58500), (90000, 58500)])
def test_tab_goes_to_the_nearest_column_on_the_tie(x, expected):
    assert pixel.tab_position(db.Box(0, 0, 60000, 60000), x) == expected


# HIERARCHY

def test_leaves_carry_the_pixel_nets_into_the_single_well_cells():
    known = definitions.all_cells(SIZES)
    found = {path: (name, nets) for path, name, nets in cells.leaves(known["dap_pixel"], known)}
    assert sorted(name for name, _ in found.values()) == sorted(pixel.BESIDE + pixel.BELOW)
    assert found["xamp/x1"] == ("dap_mirror_p1", {"VDD": "VDD", "IN": "PD", "OUT": "xamp/n1", "TAIL": "xamp/tail",
                                                  "G": "xamp/g1", "VBF": "xamp/vbf"})
    assert found["xamp/xf"] == ("dap_m1_follower", {"G": "xamp/g1", "IN": "PD", "VSS": "VSS"})
    assert found["xamp/x2"][1]["VREF"] == "VREF" and found["xamp/x2"][1]["VBF"] == "xamp/vbf"
    assert found["xamp/xpair"][1] == {"TAIL": "xamp/tail", "IN": "xamp/n1", "D4": "xamp/d4", "VCAS": "xamp/vcas",
                                      "Y": "xamp/y"}
    assert found["xamp/x3"][1]["OUT"] == found["xload"][1]["A"] == found["xcomp/xpair"][1]["INP"] == "A"
    assert found["xcomp/xpair"][1]["INN"] == "VREF"
    assert found["xcomp/xpair"][1]["X"] == found["xcomp/xload"][1]["X"] == "xcomp/x"


def test_leaves_refuse_a_wrong_net_count_and_an_unknown_cell():
    known = definitions.all_cells(SIZES)
    short = definitions.Cell("dap_top", ("VDD",), instances=[definitions.Instance("xb", "dap_bias", ("VDD",))])
    with pytest.raises(LayoutError, match="xb: 1 nets for 2 ports of dap_bias"):
        cells.leaves(short, known)
    ghost = definitions.Cell("dap_top", ("VDD",), instances=[definitions.Instance("xg", "dap_ghost", ("VDD",))])
    with pytest.raises(LayoutError, match="xg: dap_ghost is not described"):
        cells.leaves(ghost, known)


def test_pixel_that_holds_a_cell_twice_raises(monkeypatch):
    real = definitions.pixel

    def doubled(sizes):
        cell = real(sizes)
        cell.instances = cell.instances + [definitions.Instance("xload2", "dap_load", ("A", "VSS"))]
        return cell

    monkeypatch.setattr(definitions, "pixel", doubled)
    with pytest.raises(LayoutError, match="holds dap_load twice"):
        cells.pixel(SIZES, devices.new_layout())


def test_pixel_of_an_undrawn_cell_raises(monkeypatch):
    monkeypatch.setattr(cells, "BUILDERS", {name: build for name, build in cells.BUILDERS.items() if name != "dap_load"})
    with pytest.raises(LayoutError, match="dap_pixel.xload: dap_load has no layout builder"):
        cells.pixel(SIZES, devices.new_layout())


# KEEPOUT

def keepout_case(bottom):
    """Two Metal1 pins on one row and a 0.2 um keepout above the row, its lower edge at bottom (nm)."""
    layout = devices.new_layout()
    cell = layout.create_cell("keepout")
    pins = []
    for left in (0, 6000):
        box = db.Box(left, -150, left + 500, 150)
        cell.shapes(devices.layer(layout, "Metal1")).insert(box)
        pins.append(("Metal1", devices.to_um(box)))
    keepout = {"Metal1": [devices.to_um(db.Box(1500, bottom, 4500, bottom + 200))]}
    return layout, cell, {"a": pins}, keepout


@pytest.mark.parametrize("bottom, straight", [(280, True), (275, False), (-5000, True)])
def test_route_keeps_its_space_from_a_keepout(bottom, straight):
    layout, cell, nets, keepout = keepout_case(bottom)
    lengths = route(cell, nets, layers=("Metal1",), keepout=keepout)
    blocked = db.Region(keepout["Metal1"][0].to_itype(0.001))
    assert region(cell, "Metal1").separation_check(blocked, 180).is_empty()
    assert (lengths["a"] == 6.0) == straight


def test_keepout_over_a_pin_of_the_net_itself_still_blocks():
    layout, cell, nets, _ = keepout_case(0)
    keepout = {"Metal1": [db.DBox(-1.0, -1.0, 3.0, 1.0)]}
    with pytest.raises(RouteError, match="net a"):
        route(cell, nets, layers=("Metal1",), keepout=keepout)


@pytest.mark.parametrize("keepout, words", [({"Metal9": [db.DBox(0, 0, 1, 1)]}, "Metal9"),
                                            ({"Metal1": [db.DBox()]}, "not a non-empty DBox"),
                                            ({"Metal1": [(0, 0, 1, 1)]}, "not a non-empty DBox")])
def test_garbled_keepout_raises(keepout, words):
    layout, cell, nets, _ = keepout_case(-5000)
    with pytest.raises(ValueError, match=words):
        route(cell, nets, layers=("Metal1",), keepout=keepout)


# KIT DRC

@pytest.mark.slow
def test_kit_drc_on_four_abutted_pixels(tmp_path):
    layout = devices.new_layout()
    top = cells.pixel(MATCHED_SIZES, layout)
    tile = layout.create_cell("tile")
    box = top.bbox()
    for dx in (0, box.width()):
        for dy in (0, box.height()):
            tile.insert(db.CellInstArray(top.cell_index(), db.Trans(db.Vector(dx, dy))))
    assert kit_drc(tile, tmp_path) == {}

import copy
import dataclasses

import klayout.db as db
import pytest

import first_cut
from dapsim.layout import devices, placement, rings
from dapsim.pixel import cells as definitions
from dapsim.pixel import layout as cells
from dapsim.layout.devices import LayoutError
from dapsim.layout.router import RouteError

SIZES = first_cut.sizes()
DEFINITIONS = definitions.all_cells(SIZES)
NEW = ["dap_m1_follower", "dap_comp_bias", "dap_comp_pair", "dap_comp_load", "dap_comp", "dap_vref", "dap_bias"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    return {path.stem: path for path in cells.build_all(SIZES, folder)}


def drawn(tmp_path, top, labels, metal_box=(0, 0, 2000, 2000)):
    """A small GDS: one Metal1 box and the given labels {text: (x, y) in nm} on Metal1's datatype 25."""
    layout = devices.new_layout()
    cell = layout.create_cell(top)
    cell.shapes(devices.layer(layout, "Metal1")).insert(db.Box(*metal_box))
    for text, (x, y) in labels.items():
        cell.shapes(layout.layer(*devices.TEXT["Metal1"])).insert(db.Text(text, db.Trans(x, y)))
    path = tmp_path / f"{top}.gds"
    layout.write(str(path))
    return path


# BUILT CELLS

@pytest.mark.parametrize("name", list(cells.BUILDERS))
def test_every_port_is_labelled_on_its_metal(built, name):
    found = cells.check_gds(built[name], DEFINITIONS[name])
    for port in DEFINITIONS[name].ports:
        metal, shape = found[port]
        assert metal in devices.METALS and shape is not None


@pytest.mark.parametrize("name", NEW)
def test_new_cell_has_one_top_cell_and_every_port_on_metal(built, name):
    layout = db.Layout()
    layout.read(str(built[name]))
    assert [cell.name for cell in layout.top_cells()] == [name]
    found = cells.port_shapes(layout.cell(name))
    assert set(DEFINITIONS[name].ports) <= set(found)
    for port in DEFINITIONS[name].ports:
        metal, shape = found[port]
        assert metal in devices.METALS and shape is not None, port


def test_every_cell_with_a_builder_is_written(built):
    assert set(built) == set(cells.BUILDERS)
    assert set(DEFINITIONS) == set(cells.BUILDERS) | cells.SCHEMATIC_ONLY


@pytest.mark.parametrize("name", ["dap_mirror_p1", "dap_m1_follower", "dap_mirror_n2", "dap_mirror_p3", "dap_load",
                                  "dap_comp_bias", "dap_comp_pair", "dap_comp_load", "dap_vref", "dap_bias"])
def test_guard_ring_is_closed(built, name):
    layout = db.Layout()
    layout.read(str(built[name]))
    ring = layout.cell(name).shapes(layout.layer(*devices.LAYERS["Activ"]))
    assert rings.is_closed(shape.box for shape in ring.each())


def test_open_ring_is_not_closed():
    sides = [db.Box(0, 0, 1000, 100), db.Box(0, 900, 1000, 1000), db.Box(0, 100, 100, 900), db.Box(910, 100, 1000, 900)]
    assert not rings.is_closed(sides[:3])
    assert not rings.is_closed(sides[:3] + [db.Box(900, 100, 1000, 880)])
    assert rings.is_closed(sides[:3] + [db.Box(900, 100, 1000, 900)])


# RING NETS

def ring_ports(path, name):
    """The port labels that share a net with the cell's own guard ring, traced through diffusion, contacts,
    metals and vias of the flattened cell."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(name)
    ring = next(top.shapes(layout.layer(*devices.LAYERS["Activ"])).each()).box
    texts = []
    for metal, (number, datatype) in devices.TEXT.items():
        index = layout.find_layer(number, datatype)
        if index is not None:
            texts += [(metal, shape.text) for shape in top.shapes(index).each() if shape.is_text()]
    top.flatten(True)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*devices.LAYERS[name]), name)
              for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")}
    diffusion = layers["Activ"] - layers["GatPoly"]
    l2n.register(diffusion, "diffusion")
    stack = [diffusion, layers["Cont"], layers["Metal1"], layers["Via1"], layers["Metal2"], layers["Via2"],
             layers["Metal3"]]
    for layer in stack + [layers["GatPoly"]]:
        l2n.connect(layer)
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    l2n.connect(layers["GatPoly"], layers["Cont"])
    l2n.extract_netlist()

    ring_net = l2n.probe_net(diffusion, ring.center().to_dtype(layout.dbu))
    assert ring_net is not None
    found = set()
    for metal, text in texts:
        net = l2n.probe_net(layers[metal], text.trans.disp.to_dtype(layout.dbu))
        if net is not None and net.cluster_id == ring_net.cluster_id:
            found.add(text.string)
    return found


@pytest.mark.parametrize("name, rail", [("dap_comp_pair", "TAIL"), ("dap_m1_follower", "G"), ("dap_comp_bias", "VDD"),
                                        ("dap_comp_load", "VSS"), ("dap_vref", "VSS"), ("dap_bias", "VDD")])
def test_ring_is_on_the_rail_and_on_no_other_port(built, name, rail):
    assert ring_ports(built[name], name) == {rail}


@pytest.mark.parametrize("name", ["dap_comp_pair", "dap_m1_follower"])
def test_ring_off_the_supply_is_an_ntap_ring_in_its_own_well(built, name):
    layout = db.Layout()
    layout.read(str(built[name]))
    top = layout.cell(name)
    ring = db.Region(top.shapes(layout.layer(*devices.LAYERS["Activ"])))
    well = db.Region(top.begin_shapes_rec(layout.layer(*devices.LAYERS["NWell"])))
    implant = db.Region(top.shapes(layout.layer(*devices.LAYERS["pSD"])))
    assert (ring - well).is_empty()
    assert (ring & implant).is_empty()
    assert well.merged().count() == 1


# LABEL CHECK

def test_check_passes_a_good_copy(tmp_path):
    path = drawn(tmp_path, "dap_load", {"A": (500, 500), "VSS": (1500, 1500)})
    assert set(cells.check_gds(path, DEFINITIONS["dap_load"])) == {"A", "VSS"}


def test_check_fails_on_a_missing_label(tmp_path):
    path = drawn(tmp_path, "dap_load", {"A": (500, 500)})
    with pytest.raises(LayoutError, match="port VSS has no label"):
        cells.check_gds(path, DEFINITIONS["dap_load"])


def test_check_fails_on_a_wrong_top_cell(tmp_path):
    path = drawn(tmp_path, "dap_lode", {"A": (500, 500), "VSS": (1500, 1500)})
    with pytest.raises(LayoutError, match="dap_lode"):
        cells.check_gds(path, DEFINITIONS["dap_load"])


def test_check_fails_on_a_label_off_its_metal(tmp_path):
    path = drawn(tmp_path, "dap_load", {"A": (500, 500), "VSS": (2005, 1500)})
    with pytest.raises(LayoutError, match="label VSS on Metal1 lies on no Metal1 shape"):
        cells.check_gds(path, DEFINITIONS["dap_load"])


def test_check_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(LayoutError, match="no such file"):
        cells.check_gds(tmp_path / "absent.gds", DEFINITIONS["dap_load"])
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file\n")
    with pytest.raises(LayoutError, match="unreadable"):
        cells.check_gds(garbled, DEFINITIONS["dap_load"])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_port_takes_the_largest_shape_under_its_label(order):
    layout = devices.new_layout()
    cell = layout.create_cell("dap_load")
    boxes = [db.Box(0, 0, 4000, 400), db.Box(1000, 0, 1400, 400)]
    for index in order:
        cell.shapes(devices.layer(layout, "Metal1")).insert(boxes[index])
    cells.label(cell, "A", "Metal1", db.Box(1100, 100, 1300, 300))
    assert cells.port_shapes(cell)["A"] == ("Metal1", boxes[0])


def test_port_on_two_metals_is_taken_on_the_lower():
    layout = devices.new_layout()
    cell = layout.create_cell("dap_pixel")
    rail, strap = db.Box(0, 0, 9000, 800), db.Box(8000, 0, 8800, 9000)
    cell.shapes(devices.layer(layout, "Metal4")).insert(strap)
    cell.shapes(devices.layer(layout, "Metal3")).insert(rail)
    cells.label(cell, "VDD", "Metal4", strap)
    cells.label(cell, "VDD", "Metal3", rail)
    assert cells.port_shapes(cell)["VDD"] == ("Metal3", rail)


# UNITS AND ROWS

@pytest.mark.parametrize("w, l", [(0.3, 0.13), (2.0, 8.0)])
def test_unit_at_the_limits_draws(w, l):
    unit = devices.mos_unit(devices.new_layout(), "nmos", w, l)
    assert set(unit.pins) == {"s", "d", "g"}


@pytest.mark.parametrize("kind, w, l, words", [
    ("nmos", 0.295, 1.0, "w=0.295"),
    ("nmos", 0.1, 1.0, "w=0.1"),
    ("pmos", 2.0, 0.125, "l=0.125"),
    ("pmos", 2.001, 1.0, "2.001"),
    ("nokit", 2.0, 1.0, "nokit"),
    ("nmos", "wide", 1.0, "wide"),
])
def test_bad_unit_raises_with_its_value(kind, w, l, words):
    with pytest.raises(LayoutError, match=words):
        devices.mos_unit(devices.new_layout(), kind, w, l)


@pytest.mark.parametrize("name, row, roles", [
    ("dap_mirror_p1", "main", "DBCBCAAACBCBD"),
    ("dap_mirror_p1", "source", "DBABD"),
    ("dap_mirror_n2", "main", "DBBABBD"),
    ("dap_mirror_n2", "load", "D" + "ABBA" * 4 + "D"),
    ("dap_mirror_n2", "sink", "DAD"),
    ("dap_mirror_p3", "main", "DBBABBD"),
])
def test_centroids_of_diode_and_outputs_coincide(name, row, roles):
    layout = devices.new_layout()
    placed = placement.place_rows(layout, layout.create_cell(name), {row: DEFINITIONS[name].rows()[row]})
    for role in set(roles) - {"A", "D"}:
        assert placement.centroid(placed, "A").distance(placement.centroid(placed, role)) < 1e-3
    assert "".join(item.device.role for item in placed) == roles


def test_cascode_row_is_its_stacks_between_dummies():
    rows = DEFINITIONS["dap_mirror_n2"].rows()
    assert "".join(device.role for device in rows["cascode"]) == "D" + "B" * 16 + "D"
    layout = devices.new_layout()
    placement.place_rows(layout, layout.create_cell("x"), {"cascode": rows["cascode"]})


def test_sink_goes_on_the_load_row_at_its_right_end():
    rows = DEFINITIONS["dap_mirror_n2"].rows()
    layout = devices.new_layout()
    placed = placement.place_rows(layout, layout.create_cell("x"), rows, beside=cells.SIDE_ROWS["dap_mirror_n2"])
    load = [item for item in placed if item.device.row == "load"]
    sink = [item for item in placed if item.device.row == "sink"]
    assert [item.device.name for item in sink] == ["mbd1", "mbn", "mbd2"]
    assert {item.frame().bottom for item in sink} == {load[0].frame().bottom}
    assert sink[0].frame().left == load[-1].frame().right
    assert placement.extent(placed).top == load[0].frame().top


def test_built_mirror_two_is_three_rows_tall():
    layout = devices.new_layout()
    cell = cells.BUILDERS["dap_mirror_n2"](SIZES, layout)
    rows = DEFINITIONS["dap_mirror_n2"].rows()
    frames = sum(devices.mos_unit(layout, "nmos", rows[name][0].w, rows[name][0].l).frame.height()
                 for name in ("main", "cascode", "load"))
    gates = cells.gate_boxes(cell)
    assert max(box.top for box in gates) - min(box.bottom for box in gates) < frames


def test_first_row_beside_nothing_raises():
    rows = DEFINITIONS["dap_mirror_n2"].rows()
    layout = devices.new_layout()
    with pytest.raises(LayoutError, match="row sink is to go beside the row before it"):
        placement.place_rows(layout, layout.create_cell("x"), {"sink": rows["sink"], "load": rows["load"]},
                             beside=("sink",))


def test_asymmetric_row_raises():
    row = DEFINITIONS["dap_mirror_p3"].rows()["main"]
    shuffled = [row[0], row[3], row[1], row[2], row[4], row[5], row[6]]
    layout = devices.new_layout()
    with pytest.raises(LayoutError, match="DABBBBD"):
        placement.place_rows(layout, layout.create_cell("x"), {"main": shuffled})


@pytest.mark.parametrize("roles", ["BBABB", "DDDDD"])
def test_row_without_end_dummies_or_units_raises(roles):
    row = DEFINITIONS["dap_mirror_p3"].rows()["main"][1:6]
    row = [dataclasses.replace(device, role=role) for device, role in zip(row, roles)]
    layout = devices.new_layout()
    with pytest.raises(LayoutError, match=roles):
        placement.place_rows(layout, layout.create_cell("x"), {"main": row})


def test_untied_dummy_raises():
    row = list(DEFINITIONS["dap_mirror_p1"].rows()["main"])
    row[0] = definitions.Device("m1d1", "pmos", "OUT", "VDD", "VDD", "VDD", 2.0, 8.0, "D")
    layout = devices.new_layout()
    with pytest.raises(LayoutError, match="m1d1.*d=OUT"):
        placement.place_rows(layout, layout.create_cell("x"), {"main": row})


@pytest.mark.parametrize("name, row, roles", [("dap_comp_bias", "main", "DABAD"), ("dap_comp_pair", "main", "DABBAD"),
                                              ("dap_comp_load", "load", "DABBAD")])
def test_centroids_of_comparator_rows_coincide(name, row, roles):
    layout = devices.new_layout()
    placed = placement.place_rows(layout, layout.create_cell(name), {row: DEFINITIONS[name].rows()[row]})
    assert placement.centroid(placed, "A").distance(placement.centroid(placed, "B")) < 1e-3
    assert "".join(item.device.role for item in placed) == roles


def test_rows_move_by_their_offset():
    rows = DEFINITIONS["dap_comp_load"].rows()
    layout = devices.new_layout()
    plain = placement.place_rows(layout, layout.create_cell("plain"), rows)
    moved = placement.place_rows(layout, layout.create_cell("moved"), rows, (250, 100))
    assert [item.origin - other.origin for item, other in zip(moved, plain)] == [db.Vector(250, 100)] * len(plain)


# SINGLE-WELL AND COMPOSITE CELLS

def resized(unit, w, l):
    sizes = copy.deepcopy(SIZES)
    sizes[unit] = {"w": w, "l": l}
    return sizes


@pytest.mark.parametrize("describe, change, words", [
    (definitions.comparator_pair, dict(kind="nokit"), "kind 'nokit'"),
    (definitions.comparator_pair, dict(rail="WELL"), "rail WELL is not among"),
    (definitions.comparator_pair, dict(rail=""), "rail VDD is not among"),
    (definitions.comparator_bias, dict(rail="TAIL"), "mbd1 is pmos with its body on VDD, but the cell is pmos on TAIL"),
])
def test_bad_single_well_cell_raises_with_its_value(describe, change, words):
    definition = dataclasses.replace(describe(SIZES), **change)
    with pytest.raises(LayoutError, match=words):
        cells._single_well(devices.new_layout(), definition)


@pytest.mark.parametrize("name, unit, w, l, words", [
    ("dap_comp_pair", "comp_in", 0.295, 10.0, "w=0.295"),
    ("dap_vref", "load", 4.0, 0.125, "l=0.125"),
    ("dap_bias", "bias", 2.001, 10.0, "2.001"),
])
def test_bad_size_raises_with_its_value(name, unit, w, l, words):
    with pytest.raises(LayoutError, match=words):
        cells.BUILDERS[name](resized(unit, w, l), devices.new_layout())


@pytest.mark.parametrize("name, unit, w, l", [("dap_comp_pair", "comp_in", 0.3, 10.0), ("dap_vref", "load", 4.0, 0.13)])
def test_size_at_its_limit_draws(tmp_path, name, unit, w, l):
    sizes, layout = resized(unit, w, l), devices.new_layout()
    path = cells.write(cells.BUILDERS[name](sizes, layout), tmp_path / f"{name}.gds")
    cells.check_gds(path, definitions.all_cells(sizes)[name])


def test_comparator_draws_at_other_sizes(tmp_path):
    sizes, layout = copy.deepcopy(SIZES), devices.new_layout()
    sizes.update(comp_in={"w": 1.0, "l": 2.0}, comp_load={"w": 0.5, "l": 0.5}, bias={"w": 6.0, "l": 1.0})
    path = cells.write(cells.comparator(sizes, layout), tmp_path / "dap_comp.gds")
    cells.check_gds(path, definitions.all_cells(sizes)["dap_comp"])


def test_composite_with_too_few_nets_raises():
    definition = definitions.Cell("dap_comp", ("VDD", "VBP"),
                                  instances=[definitions.Instance("xbias", "dap_comp_bias", ("VDD", "VBP", "tail"))])
    with pytest.raises(LayoutError, match="xbias: 3 nets for 4 ports of dap_comp_bias"):
        cells._composite(SIZES, devices.new_layout(), definition)


def test_composite_of_an_undrawn_cell_raises(monkeypatch):
    monkeypatch.setattr(cells, "BUILDERS", {name: build for name, build in cells.BUILDERS.items() if name != "dap_bias"})
    instances = [definitions.Instance("xbias", "dap_bias", ("VDD", "VBP"))]
    definition = definitions.Cell("dap_top", ("VDD",), instances=instances)
    with pytest.raises(LayoutError, match="xbias: dap_bias has no layout builder"):
        cells._composite(SIZES, devices.new_layout(), definition)


def failing_route(failures):
    """cells.route, made to fail the given number of times first. Each call's bottom left corner of the
    cell and the metals that it kept off the gates are kept."""
    real, calls = cells.route, []

    def route(cell, nets, **options):
        calls.append((cell.bbox().p1, tuple(metal for metal, boxes in options["keepout"].items() if boxes)))
        if len(calls) <= failures:
            raise RouteError("VBP", "walled in by the test")
        return real(cell, nets, **options)
    return route, calls


def test_cell_that_fails_to_route_is_drawn_again_at_the_next_offset(monkeypatch):
    route, calls = failing_route(1)
    monkeypatch.setattr(cells, "route", route)
    layout = devices.new_layout()
    cell = cells.BUILDERS["dap_bias"](SIZES, layout)
    assert cell.name == "dap_bias" and len(calls) == 2
    assert calls[1][0] - calls[0][0] == db.Vector(*cells.OFFSETS[1])
    assert calls[0][1] == calls[1][1] == cells.GATE_KEEPOUTS[0]
    assert [item.name for item in layout.each_cell() if item.name.startswith("dap_bias")] == ["dap_bias"]


def test_cell_that_routes_at_no_offset_off_the_gates_keeps_fewer_metals_off(monkeypatch):
    route, calls = failing_route(len(cells.OFFSETS))
    monkeypatch.setattr(cells, "route", route)
    layout = devices.new_layout()
    cells.BUILDERS["dap_bias"](SIZES, layout)
    assert calls[-1] == (calls[0][0], cells.GATE_KEEPOUTS[1])


def test_cell_whose_pads_are_lined_up_keeps_its_offset_first(monkeypatch):
    route, calls = failing_route(1)
    monkeypatch.setattr(cells, "route", route)
    layout = devices.new_layout()
    cells.BUILDERS["dap_comp_load"](SIZES, layout)
    assert calls[1][0] == calls[0][0]
    assert [metals for _, metals in calls[:2]] == list(cells.GATE_KEEPOUTS[:2])


def test_cell_that_routes_at_no_offset_raises(monkeypatch):
    tries = len(cells.OFFSETS) * len(cells.GATE_KEEPOUTS)
    route, calls = failing_route(tries)
    monkeypatch.setattr(cells, "route", route)
    layout = devices.new_layout()
    with pytest.raises(LayoutError, match="dap_bias does not route at any offset") as raised:
        cells.BUILDERS["dap_bias"](SIZES, layout)
    assert str(raised.value).count("walled in by the test") == tries == len(calls)
    assert "offset 350,150 nm with no metal off the gates" in str(raised.value)
    assert layout.cell("dap_bias") is None


@pytest.mark.parametrize("width, kept", [(480, False), (485, True)])
def test_gate_keepout_lies_a_wide_space_inside_each_gate(width, kept):
    found = cells.gate_keepout([db.Box(0, 0, width, 10000)])
    assert found["Metal1"] == [db.DBox(0.22, 0.22, width / 1000 - 0.22, 9.78)]
    assert found["Metal2"] == found["Metal3"] == ([db.DBox(0.24, 0.24, width / 1000 - 0.24, 9.76)] if kept else [])


def test_gate_keepout_leaves_the_other_metals_free():
    found = cells.gate_keepout([db.Box(0, 0, 2000, 10000)], ("Metal3",))
    assert found["Metal1"] == found["Metal2"] == [] and len(found["Metal3"]) == 1


CROWDED = pytest.mark.xfail(strict=True, reason="the router crosses gates where the rows are crowded")


# Listed miss: in dap_mirror_n2, whose rows alternate their output nets unit by unit, the router finds no way
# to every drain with Metal1 to Metal3 kept off the gates and falls back to fewer metals. The layout check
# reports the spread of metal over matched gates (5.0% on Metal2 in the load row at the design's sizes).
@pytest.mark.parametrize("name", [pytest.param("dap_mirror_n2", marks=CROWDED), "dap_mirror_p1", "dap_m1_follower",
                                  "dap_load", "dap_vref"])
def test_routes_of_a_cell_keep_off_its_gates(name):
    layout = devices.new_layout()
    cell = cells.BUILDERS[name](SIZES, layout)
    gates = (db.Region(cell.begin_shapes_rec(devices.layer(layout, "Activ")))
             & db.Region(cell.begin_shapes_rec(devices.layer(layout, "GatPoly"))))
    for metal in devices.METALS:
        assert (db.Region(cell.begin_shapes_rec(devices.layer(layout, metal))) & gates).is_empty(), metal


@pytest.mark.parametrize("listed, words", [
    (frozenset(), "no layout builder for dap_pixel"),
    (frozenset({"dap_pixel", "dap_comp"}), "dap_comp has a layout builder but is listed as schematic-only"),
    (frozenset({"dap_pixel", "dap_ghost"}), "schematic-only dap_ghost is not described"),
])
def test_build_all_refuses_an_undrawn_cell_it_was_not_told_of(monkeypatch, tmp_path, listed, words):
    monkeypatch.setattr(cells, "BUILDERS", {name: build for name, build in cells.BUILDERS.items() if name != "dap_pixel"})
    monkeypatch.setattr(cells, "SCHEMATIC_ONLY", listed)
    with pytest.raises(LayoutError, match=words):
        cells.build_all(SIZES, tmp_path)
    assert not list(tmp_path.iterdir())


# CONTACTS, VIAS AND TIES

def test_via_stack_meets_the_area_rules():
    layout = devices.new_layout()
    cell = layout.create_cell("stack")
    devices.via_stack(layout, cell, db.DPoint(1.0, 1.0), "Metal1", "Metal3")
    for name in ("Via1", "Via2"):
        assert cell.shapes(devices.layer(layout, name)).size() == 1
    for metal, area in devices.METAL_AREA.items():
        pad = next(cell.shapes(devices.layer(layout, metal)).each()).box
        assert pad.area() >= area


def test_via_stack_downwards_raises():
    layout = devices.new_layout()
    with pytest.raises(LayoutError, match="Metal2 to Metal1"):
        devices.via_stack(layout, layout.create_cell("stack"), db.DPoint(0, 0), "Metal2", "Metal1")


@pytest.mark.parametrize("height, fits", [(300, True), (295, False)])
def test_tie_strip_at_its_narrowest(height, fits):
    layout = devices.new_layout()
    area = db.Box(0, 0, 2000, height)
    if fits:
        devices.tie_strip(layout, layout.create_cell("tie"), "ptap", area)
    else:
        with pytest.raises(LayoutError, match="0.295"):
            devices.tie_strip(layout, layout.create_cell("tie"), "ptap", area)


def test_ring_of_unknown_kind_raises():
    layout = devices.new_layout()
    with pytest.raises(LayoutError, match="nokit"):
        rings.guard_ring(layout, layout.create_cell("ring"), "nokit", db.Box(0, 0, 5000, 5000))

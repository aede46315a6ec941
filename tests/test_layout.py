import klayout.db as db
import pytest

import first_cut
from dapsim import cells as definitions
from dapsim.layout import cells, devices, placement, rings
from dapsim.layout.devices import LayoutError

SIZES = first_cut.sizes()
DEFINITIONS = definitions.all_cells(SIZES)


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


@pytest.mark.parametrize("name", ["dap_mirror_p1", "dap_mirror_n2", "dap_mirror_p3", "dap_load"])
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


@pytest.mark.parametrize("name", ["dap_mirror_p1", "dap_mirror_n2", "dap_mirror_p3"])
def test_centroids_of_diode_and_outputs_coincide(name):
    layout = devices.new_layout()
    placed = placement.place_rows(layout, layout.create_cell(name), DEFINITIONS[name].rows())
    assert placement.centroid(placed, "A").distance(placement.centroid(placed, "B")) < 1e-3
    roles = "".join(item.device.role for item in placed)
    assert roles == "DBBABBD" * len(DEFINITIONS[name].rows())


def test_asymmetric_row_raises():
    row = DEFINITIONS["dap_mirror_p1"].rows()["main"]
    shuffled = [row[0], row[3], row[1], row[2], row[4], row[5], row[6]]
    layout = devices.new_layout()
    with pytest.raises(LayoutError, match="DABBBBD"):
        placement.place_rows(layout, layout.create_cell("x"), {"main": shuffled})


def test_untied_dummy_raises():
    row = list(DEFINITIONS["dap_mirror_p1"].rows()["main"])
    row[0] = definitions.Device("m1d1", "pmos", "OUT", "VDD", "VDD", "VDD", 2.0, 8.0, "D")
    layout = devices.new_layout()
    with pytest.raises(LayoutError, match="m1d1.*d=OUT"):
        placement.place_rows(layout, layout.create_cell("x"), {"main": row})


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

import klayout.db as db
import pytest

import first_cut
from dapsim import __main__ as command
from dapsim.layout import cells, check, devices, rings
from dapsim.layout.check import Expected

SIZES = first_cut.sizes()
MIRROR = Expected(mirrors=("1:4",))


def text(cell, name, metal, shape):
    centre = shape.center()
    cell.shapes(cell.layout().layer(*check.TEXTS[metal])).insert(db.Text(name, db.Trans(centre.x, centre.y)))


def mirror(cell, kind="pmos", origin=(0, 0), diodes=(3,), moved=3, shift=(0, 0), tied=True, w=1.0, l=1.0):
    """A row D B B A B B D in its guard ring, wired with plain metal. The units at diodes have their drains
    on the gate and the other inner units share a drain. Unit moved is shifted by shift (nm). Returns the ring."""
    layout = cell.layout()
    unit = devices.mos_unit(layout, kind, w, l)
    pitch, count = unit.frame.width(), 7
    where = []
    for index in range(count):
        vector = db.Vector(origin[0] + index * pitch - unit.frame.left, origin[1] - unit.frame.bottom)
        if index == moved:
            vector += db.Vector(*shift)
        where.append(vector)
        cell.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans(vector)))

    def pin(index, terminal):
        return unit.pins[terminal].moved(where[index])

    def metal(left, bottom, right, top, name="Metal1"):
        return devices.box(layout, cell, name, left, bottom, right, top)

    frame = db.Box(origin[0], origin[1], origin[0] + count * pitch, origin[1] + unit.frame.height())
    ring = rings.guard_ring(layout, cell, kind, frame)

    # rail inside the ring, every source on it
    rail = metal(frame.left - 300, frame.bottom - 300, frame.right + 300, frame.bottom - 100)
    for index in range(count):
        source = pin(index, "s")
        metal(source.left, rail.bottom, source.right, source.top)

    # dummies: gate and drain down to the rail
    for index in (0, count - 1):
        gate, drain = pin(index, "g"), pin(index, "d")
        metal(gate.left, rail.bottom, gate.right, gate.top)
        if index == 0:
            metal(drain.left - 700, drain.bottom, drain.left, drain.top)
            metal(drain.left - 700, rail.bottom, drain.left - 500, drain.top)
        else:
            metal(drain.right, drain.bottom, drain.right + 700, drain.top)
            metal(drain.right + 500, rail.bottom, drain.right + 700, drain.top)

    # gate bar, diode straps and the shared drain on Metal2
    inner = range(1, count - 1)
    middle = pin(1, "g").center().y
    bar = metal(pin(1, "g").left, middle - 100, pin(count - 2, "g").right, middle + 100)
    for index in inner:
        gate, drain = pin(index, "g"), pin(index, "d")
        if index in diodes:
            metal(gate.left, gate.top - 100, gate.right, drain.top)
            metal(gate.left, drain.bottom, drain.left, drain.top)
        else:
            centre = drain.center()
            devices.box(layout, cell, "Via1", centre.x - 95, centre.y - 95, centre.x + 95, centre.y + 95)
    outputs = [index for index in inner if index not in diodes]
    if outputs:
        first, last = pin(outputs[0], "d"), pin(outputs[-1], "d")
        text(cell, "OUT", "Metal2", metal(first.left, first.bottom, last.right, first.top, "Metal2"))
    text(cell, "IN", "Metal1", bar)
    text(cell, check.RAILS[kind], "Metal1", rail)

    # ring tie: a strap to the rail, or a port of its own
    bottom = ring.sides["bottom"]
    if tied:
        metal(frame.center().x - 100, bottom.top - 100, frame.center().x + 100, rail.bottom + 100)
    else:
        text(cell, "VBIAS", "Metal1", bottom)
    return ring


def drawn(name="mirror", **options):
    layout = devices.new_layout()
    cell = layout.create_cell(name)
    ring = mirror(cell, **options)
    return layout, cell, ring


def written(tmp_path, layout, cell):
    path = tmp_path / f"{cell.name}.gds"
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(str(path), options)
    return path


def result(tmp_path, layout, cell, expected=MIRROR):
    return check.check(written(tmp_path, layout, cell), expected)


def replace(cell, name, region):
    shapes = cell.shapes(cell.layout().layer(*check.LAYERS[name]))
    shapes.clear()
    shapes.insert(region)


def own(cell, name):
    return db.Region(cell.shapes(cell.layout().layer(*check.LAYERS[name])))


# CLEAN CELLS

@pytest.mark.parametrize("kind", ["pmos", "nmos"])
def test_drawn_mirror_passes(tmp_path, kind):
    found = result(tmp_path, *drawn(kind=kind)[:2])
    assert found.passed, found.line()
    assert found.line().startswith("mirror PASS 1 mirror, 0 pairs, 0 diode rows, 1 ring, 0 windows")


@pytest.mark.parametrize("name", ["dap_mirror_n2", "dap_comp_pair", "dap_comp", "dap_vref", "dap_bias"])
def test_built_cell_passes(tmp_path, name):
    layout = devices.new_layout()
    cell = cells.BUILDERS[name](SIZES, layout)
    found = check.check(cells.write(cell, tmp_path / f"{name}.gds"))
    assert found.passed, found.line()


# CENTROIDS

@pytest.mark.parametrize("shift, passes", [
    ((50, 0), True), ((-50, 0), True), ((55, 0), False), ((-55, 0), False),
    ((0, 50), True), ((0, -50), True), ((0, 55), False), ((0, -55), False),
])
def test_diode_moved_against_the_tolerance(tmp_path, shift, passes):
    found = result(tmp_path, *drawn(shift=shift)[:2])
    assert found.passed == passes, found.line()
    if not passes:
        dx, dy = (value / 1000 for value in shift)
        assert f"centroids {dx:.3f}, {dy:.3f} um apart" in found.line()


def test_end_unit_wired_as_the_diode_fails(tmp_path):
    found = result(tmp_path, *drawn(diodes=(1,))[:2])
    assert not found.passed
    assert "mirror on gate IN, 1 diode and 4 output units" in found.line()
    assert "centroids -4.850, 0.000 um apart" in found.line()   # two and a half pitches of 1.94 um


@pytest.mark.parametrize("shift, passes", [((250, 0), True), ((275, 0), False), ((0, 250), True), ((0, -275), False)])
def test_diode_row_against_its_dummies(tmp_path, shift, passes):
    layout, cell, _ = drawn(kind="nmos", diodes=(1, 2, 3, 4, 5), shift=shift)
    found = result(tmp_path, layout, cell, Expected(rows=1))
    assert found.passed == passes, found.line()
    assert ("diode row on IN, 5 units" in found.line()) != passes


@pytest.mark.parametrize("shift, passes", [((0, 100), True), ((0, 110), False), ((0, -110), False),
                                            ((100, 0), True), ((-110, 0), False)])
def test_pair_unit_moved_against_the_tolerance(tmp_path, shift, passes):
    layout = devices.new_layout()
    cell = cells.BUILDERS["dap_comp_pair"](SIZES, layout)
    units = sorted(cell.each_inst(), key=lambda instance: instance.trans.disp.x)
    units[1].transform(db.Trans(db.Vector(*shift)))    # one of two INN units, so the centroid moves by half
    found = check.check(cells.write(cell, tmp_path / "dap_comp_pair.gds"))
    assert found.passed == passes, found.line()
    if not passes:
        dx, dy = (value / 2000 for value in shift)
        assert f"pair on gates INN and INP, tail TAIL: centroids {dx:.3f}, {dy:.3f} um apart" in found.line()


def two_mirrors(tmp_path, shifts):
    layout = devices.new_layout()
    cell = layout.create_cell("mirrors")
    left = 0
    for shift in shifts:
        ring = mirror(cell, origin=(left, 0), shift=shift)
        left = ring.outline.right + 2000
    return result(tmp_path, layout, cell, Expected(mirrors=("1:4", "1:4")))


@pytest.mark.parametrize("shifts", [((20, 0), (0, 40)), ((0, 40), (20, 0))])
def test_worst_offset_is_the_greater_in_either_order(tmp_path, shifts):
    found = two_mirrors(tmp_path, shifts)
    assert found.passed, found.line()
    assert "worst centroid offset 0.040 um" in found.line()


@pytest.mark.parametrize("shifts", [((20, 0), (0, 60)), ((0, 60), (20, 0))])
def test_one_mirror_past_the_tolerance_fails_in_either_order(tmp_path, shifts):
    found = two_mirrors(tmp_path, shifts)
    assert found.problems and len(found.problems) == 1, found.line()
    assert "centroids 0.000, 0.060 um apart" in found.problems[0]


def test_missing_mirror_fails(tmp_path):
    found = result(tmp_path, *drawn()[:2], Expected(mirrors=("1:4", "1:4")))
    assert "mirrors 1:4, expected 1:4 1:4" in found.line()


# GUARD RINGS

@pytest.mark.parametrize("kind", ["pmos", "nmos"])
def test_open_ring_fails(tmp_path, kind):
    layout, cell, ring = drawn(kind=kind)
    side = ring.sides["left"]
    gap = db.Box(side.left - 10, side.center().y - 200, side.right + 10, side.center().y + 200)
    replace(cell, "Activ", own(cell, "Activ") - db.Region(gap))
    found = result(tmp_path, layout, cell)
    assert "7 MOS devices lie in no closed guard ring" in found.line()


def test_ring_left_out_fails(tmp_path):
    layout, cell, _ = drawn(kind="nmos")
    replace(cell, "Activ", db.Region())
    assert "7 MOS devices lie in no closed guard ring" in result(tmp_path, layout, cell).line()


def wrong_implant(cell, ring, fault):
    if fault == "no pSD":
        replace(cell, "pSD", db.Region())
    elif fault == "NWell":
        cell.shapes(cell.layout().layer(*check.LAYERS["NWell"])).insert(ring.sides["left"].enlarged(300, 300))
    elif fault == "pSD":
        cell.shapes(cell.layout().layer(*check.LAYERS["pSD"])).insert(ring.sides["top"])
    elif fault == "no NWell":
        inner = ring.sides["left"].right, ring.sides["bottom"].top, ring.sides["right"].left, ring.sides["top"].bottom
        replace(cell, "NWell", db.Region(db.Box(*inner)))


@pytest.mark.parametrize("kind, fault, words", [
    ("nmos", "no pSD", "around NMOS devices is not covered by pSD"),
    ("nmos", "NWell", "around NMOS devices lies in NWell"),
    ("pmos", "pSD", "around PMOS devices carries pSD"),
    ("pmos", "no NWell", "around PMOS devices is not inside NWell"),
])
def test_ring_on_the_wrong_implant_or_well_fails(tmp_path, kind, fault, words):
    layout, cell, ring = drawn(kind=kind)
    wrong_implant(cell, ring, fault)
    found = result(tmp_path, layout, cell)
    assert words in found.line()


@pytest.mark.parametrize("kind", ["pmos", "nmos"])
def test_ring_on_the_wrong_net_fails(tmp_path, kind):
    found = result(tmp_path, *drawn(kind=kind, tied=False)[:2])
    assert f"is on VBIAS, not on {check.RAILS[kind]}" in found.line()


def test_nsd_on_an_nmos_ring_fails(tmp_path):
    layout, cell, ring = drawn(kind="nmos")
    cell.shapes(layout.layer(*check.LAYERS["nSD"])).insert(ring.sides["right"])
    assert "around NMOS devices carries nSD" in result(tmp_path, layout, cell).line()


# WINDOW

def with_window(tmp_path, side=60.0, strap=0.0, metal=None):
    """The drawn mirror beside an NWell window of side um with a tie strip along its left inner edge, wired on
    Metal1 from outside. strap (um) widens the tie's Metal1 into the window, and metal puts a box of that
    layer over the window's centre."""
    layout, cell, ring = drawn()
    left, bottom = ring.outline.right + 5000, 0
    size = round(side * 1000)
    devices.box(layout, cell, "NWell", left, bottom, left + size, bottom + 60000)
    tie = db.Box(left + 240, bottom + 1000, left + 540, bottom + 59000)
    devices.tie_strip(layout, cell, "ntap", tie)
    devices.box(layout, cell, "Metal1", left - 2000, bottom + 29000, tie.right, bottom + 29500)
    if strap:
        devices.box(layout, cell, "Metal1", tie.right, bottom + 10000, tie.right + round(strap * 1000), bottom + 11000)
    if metal:
        centre = left + size // 2, bottom + 30000
        cell.shapes(layout.layer(*check.LAYERS[metal])).insert(db.Box(centre[0] - 500, centre[1] - 500,
                                                                     centre[0] + 500, centre[1] + 500))
    return layout, cell


def test_clear_window_passes(tmp_path):
    found = result(tmp_path, *with_window(tmp_path), Expected(mirrors=("1:4",), windows=1))
    assert found.passed, found.line()
    assert "1 window" in found.line()


@pytest.mark.parametrize("metal", ["Metal1", "Metal2", "Metal3", "Metal4", "TopMetal2"])
def test_metal_over_the_window_fails(tmp_path, metal):
    found = result(tmp_path, *with_window(tmp_path, metal=metal), Expected(mirrors=("1:4",), windows=1))
    assert f"{metal} at 49.020, 29.500 um lies over the 60.000 x 60.000 um window" in found.line()


@pytest.mark.parametrize("strap, passes", [(0.3, True), (0.305, False)])
def test_tie_metal_reaches_into_the_window_up_to_its_limit(tmp_path, strap, passes):
    found = result(tmp_path, *with_window(tmp_path, strap=strap), Expected(mirrors=("1:4",), windows=1))
    assert found.passed == passes, found.line()


@pytest.mark.parametrize("side, windows", [(60.0, 1), (59.995, 0)])
def test_well_just_under_the_window_side_is_no_window(tmp_path, side, windows):
    found = result(tmp_path, *with_window(tmp_path, side=side, metal="Metal2"),
                   Expected(mirrors=("1:4",), windows=windows))
    assert found.passed == (windows == 0), found.line()


def test_expected_window_that_is_missing_fails(tmp_path):
    found = result(tmp_path, *drawn()[:2], Expected(mirrors=("1:4",), windows=1))
    assert "0 windows, expected 1" in found.line()


# FILES AND COMMAND

def test_missing_gds_fails(tmp_path):
    found = check.check(tmp_path / "dap_load.gds")
    assert not found.passed and "no such file" in found.line()


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "dap_load.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled stream")
    found = check.check(path)
    assert not found.passed and "unreadable GDS" in found.line()


def test_two_top_cells_fail(tmp_path):
    layout, cell, _ = drawn(name="dap_mirror_p1")
    layout.create_cell("stray")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    found = check.check(path)
    assert "2 top cells" in found.line()


def test_unknown_cell_fails(tmp_path):
    layout, cell, _ = drawn(name="dap_spare")
    found = check.check(written(tmp_path, layout, cell))
    assert "no expected mirrors, pairs, rows or windows are known for dap_spare" in found.line()


def test_cell_without_devices_fails(tmp_path):
    layout = devices.new_layout()
    cell = layout.create_cell("dap_comp_bias")
    devices.box(layout, cell, "Metal1", 0, 0, 1000, 1000)
    assert "no MOS device is found" in result(tmp_path, layout, cell, Expected()).line()


def test_command_passes_a_good_cell_and_fails_on_a_bad_one(tmp_path, capsys):
    layout, cell, _ = drawn(name="dap_mirror_p1")
    good = written(tmp_path, layout, cell)
    assert command.main(["check", str(good)]) == 0
    assert capsys.readouterr().out.startswith("dap_mirror_p1 PASS")
    assert command.main(["check", str(good), str(tmp_path / "absent.gds")]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2 and lines[1].startswith("absent FAIL") and "no such file" in lines[1]


def test_command_takes_every_built_gds_by_default(tmp_path, monkeypatch, capsys):
    layout, cell, _ = drawn(name="dap_mirror_p1")
    written(tmp_path, layout, cell)
    monkeypatch.setattr(check, "GDS_DIR", tmp_path)
    assert command.main(["check"]) == 0
    assert capsys.readouterr().out.splitlines()[0].startswith("dap_mirror_p1 PASS")


def test_command_without_any_gds_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(check, "GDS_DIR", tmp_path)
    assert command.main(["check"]) == 1
    assert "no GDS in" in capsys.readouterr().err


def test_command_writes_its_report(tmp_path, capsys):
    layout, cell, _ = drawn(name="dap_mirror_p1")
    good, report = written(tmp_path, layout, cell), tmp_path / "check" / "report.txt"
    assert command.main(["check", "--report", str(report), str(good)]) == 0
    assert report.read_text() == capsys.readouterr().out
    assert report.read_text().startswith("dap_mirror_p1 PASS")


@pytest.mark.parametrize("arguments, words", [(["--report"], "--report needs a file"),
                                              (["--quick"], "unknown option '--quick'")])
def test_command_refuses_a_bad_argument(capsys, arguments, words):
    assert command.main(["check", *arguments]) == 2
    assert words in capsys.readouterr().err

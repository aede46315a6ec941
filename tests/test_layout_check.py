import re

import klayout.db as db
import pytest

import first_cut

from dapsim import __main__ as command
from dapsim import kit
from dapsim.layout import check, devices, rings
from dapsim.layout.check import Expected
from dapsim.netlist import Cell, Device
from dapsim.pixel import cells as definitions
from dapsim.pixel import layout as cells

SIZES = first_cut.sizes()
MIRROR = Expected(mirrors=("1:4",))


def text(cell, name, metal, shape):
    centre = shape.center()
    cell.shapes(cell.layout().layer(*check.TEXTS[metal])).insert(db.Text(name, db.Trans(centre.x, centre.y)))


def mirror(cell, kind="pmos", origin=(0, 0), diodes=(3,), moved=3, shift=(0, 0), tied=True, w=1.0, l=1.0,
           pattern="DBBABBD"):
    """A row drawn after pattern in its guard ring, wired with plain metal: D a dummy, d a dummy of a shorter
    gate, . an empty slot, and A or B a matched unit. The units at diodes have their drains on the gate and
    the other matched units share a drain. Unit moved is shifted by shift (nm). Returns the ring."""
    layout = cell.layout()
    unit = devices.mos_unit(layout, kind, w, l)
    short = devices.mos_unit(layout, kind, w, round(l * 0.8, 3)) if "d" in pattern else None
    pitch, count = unit.frame.width(), len(pattern)
    where = {}
    for index, letter in enumerate(pattern):
        if letter == ".":
            continue
        drawn = short if letter == "d" else unit
        vector = db.Vector(origin[0] + index * pitch - drawn.frame.left, origin[1] - drawn.frame.bottom)
        if index == moved:
            vector += db.Vector(*shift)
        where[index] = (drawn, vector)
        cell.insert(db.CellInstArray(drawn.cell.cell_index(), db.Trans(vector)))

    def pin(index, terminal):
        drawn, vector = where[index]
        return drawn.pins[terminal].moved(vector)

    def metal(left, bottom, right, top, name="Metal1"):
        return devices.box(layout, cell, name, left, bottom, right, top)

    frame = db.Box(origin[0], origin[1], origin[0] + count * pitch, origin[1] + unit.frame.height())
    ring = rings.guard_ring(layout, cell, kind, frame)

    # rail inside the ring, every source on it
    rail = metal(frame.left - 300, frame.bottom - 300, frame.right + 300, frame.bottom - 100)
    for index in where:
        source = pin(index, "s")
        metal(source.left, rail.bottom, source.right, source.top)

    # dummies: gate and drain down to the rail, away from the matched units
    inner = [index for index, letter in enumerate(pattern) if letter in "AB"]
    for index, letter in enumerate(pattern):
        if letter not in "Dd":
            continue
        gate, drain = pin(index, "g"), pin(index, "d")
        metal(gate.left, rail.bottom, gate.right, gate.top)
        if index < inner[0]:
            metal(drain.left - 700, drain.bottom, drain.left, drain.top)
            metal(drain.left - 700, rail.bottom, drain.left - 500, drain.top)
        else:
            metal(drain.right, drain.bottom, drain.right + 700, drain.top)
            metal(drain.right + 500, rail.bottom, drain.right + 700, drain.top)

    # gate bar across every matched gate, diode straps and the shared drain on Metal2
    middle = pin(inner[0], "g").center().y
    bar = metal(pin(inner[0], "g").left, middle - 100, pin(inner[-1], "d").right, middle + 100)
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


@pytest.mark.parametrize("name", ["dap_mirror_p1", "dap_m1_follower", "dap_mirror_n2", "dap_m2_pair", "dap_comp_pair",
                                  "dap_comp", "dap_vref", "dap_bias"])
def test_built_cell_passes(tmp_path, name):
    layout = devices.new_layout()
    cell = cells.BUILDERS[name](SIZES, layout)
    found = check.check(cells.write(cell, tmp_path / f"{name}.gds"))
    assert found.passed, found.line()


def test_follower_bias_is_a_mirror_and_the_sink_a_plain_unit(tmp_path):
    layout = devices.new_layout()
    found = {name: check.check(cells.write(cells.BUILDERS[name](SIZES, layout), tmp_path / f"{name}.gds"))
             for name in ("dap_mirror_p1", "dap_mirror_n2")}
    assert found["dap_mirror_p1"].line().startswith("dap_mirror_p1 PASS 4 mirrors")
    assert any(line.startswith("  pmos mirror on gate VBF, units B A B:") for line in found["dap_mirror_p1"].details)
    assert found["dap_mirror_n2"].line().startswith("dap_mirror_n2 PASS 2 mirrors, 0 pairs, 0 diode rows")
    assert not any("VREF" in line or "VBF" in line for line in found["dap_mirror_n2"].details)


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


# SERIES STACKS

UNIT = {"w": 1.0, "l": 1.0}


def stack_mirror(pattern="ABBA", gate="Y", out="OUT", row="main"):
    """A diode stack (A) and an output stack (B) on gate, placed after pattern between dummies, each stack
    as long as its letters in pattern. The output stack's inner nets are {row}b1, {row}b2 and so on."""
    diode = iter(definitions._stack(f"{row}a", "nmos", gate, gate, "VSS", "VSS", UNIT, "A", row, pattern.count("A")))
    output = iter(definitions._stack(f"{row}b", "nmos", out, gate, "VSS", "VSS", UNIT, "B", row, pattern.count("B")))
    units = [next(diode if letter == "A" else output) for letter in pattern]
    return [definitions._dummy(f"m{row}d1", "nmos", "VSS", UNIT, row), *units,
            definitions._dummy(f"m{row}d2", "nmos", "VSS", UNIT, row)]


def stacked(rows, ports=("VSS", "Y", "OUT")):
    """An NMOS cell in its ring, placed and routed by the pixel generator from rows of devices."""
    layout = devices.new_layout()
    cell = cells._single_well(layout, Cell("stacks", ports, [item for row in rows for item in row], kind="nmos"))
    return layout, cell


def test_units_in_series_are_matched_as_one_stack(tmp_path):
    found = result(tmp_path, *stacked([stack_mirror()]), Expected(mirrors=("1:1",)))
    assert found.passed, found.line()
    assert found.details[0].startswith("  nmos mirror of stacks of 2 on gate Y, units A B B A:")


@pytest.mark.parametrize("extra, port", [
    (Device("mtap", "nmos", "mainb1", "BIAS", "VSS", "VSS", 1.0, 1.0, "B", "extra"), "BIAS"),    # a third channel
    (Device("mtap", "nmos", "BIAS", "mainb1", "VSS", "VSS", 1.0, 1.0, "B", "extra"), "BIAS"),    # a gate
    (None, "mainb1"),                                                                              # a port
])
def test_inner_net_that_reaches_further_ends_the_stack(tmp_path, extra, port):
    rows = [stack_mirror()]
    if extra:
        first, last = (definitions._dummy(f"mxd{index}", "nmos", "VSS", UNIT, "extra") for index in (1, 2))
        rows.append([first, extra, last])
    found = result(tmp_path, *stacked(rows, ("VSS", "Y", "OUT", port)), Expected(mirrors=("1:1",)))
    assert "nmos mirror of stacks of 1 and 2 on gate Y: its stacks differ in length" in found.problems, found.line()
    assert "mirrors 1:1 1:1, expected 1:1" in found.problems


@pytest.mark.parametrize("pattern", ["ABABA", "BABAB"])
def test_stacks_of_unequal_length_fail_in_either_order(tmp_path, pattern):
    found = result(tmp_path, *stacked([stack_mirror(pattern)]), Expected(mirrors=("1:1",)))
    assert found.problems == ["nmos mirror of stacks of 2 and 3 on gate Y: its stacks differ in length"], found.line()


@pytest.mark.parametrize("shifts", [(40, 120), (60, 80)])
def test_worst_offset_of_unequal_stacks_in_either_order(tmp_path, shifts):
    rows = [stack_mirror(), stack_mirror("ABBAABBA", gate="Z", out="W", row="long")]
    layout, cell = stacked(rows, ("VSS", "Y", "OUT", "Z", "W"))
    units = sorted(cell.each_inst(), key=lambda instance: (instance.trans.disp.y, instance.trans.disp.x))
    for index, shift in zip((1, 7), shifts):      # the first diode unit of each row
        units[index].transform(db.Trans(db.Vector(shift, 0)))
    found = result(tmp_path, layout, cell, Expected(mirrors=("1:1", "1:1")))
    assert found.passed, found.line()
    assert "worst centroid offset 0.030 um" in found.line()


@pytest.mark.parametrize("shift, passes", [((100, 0), True), ((110, 0), False), ((0, -110), False)])
def test_stack_pair_moved_against_the_tolerance(tmp_path, shift, passes):
    layout = devices.new_layout()
    cell = cells.BUILDERS["dap_m2_pair"](SIZES, layout)
    units = sorted(cell.each_inst(), key=lambda instance: instance.trans.disp.x)
    units[1].transform(db.Trans(db.Vector(*shift)))    # the bottom unit of the D4 side, so its centroid moves by half
    found = check.check(cells.write(cell, tmp_path / "dap_m2_pair.gds"))
    assert found.passed == passes, found.line()
    if not passes:
        dx, dy = (value / 2000 for value in shift)
        assert f"pmos pair of stacks of 2 on gates D4 and IN, tail TAIL: centroids {dx:.3f}, {dy:.3f} um apart" \
            in found.line()


@pytest.mark.parametrize("damage, words", [("missing", "no such file"), ("truncated", "unreadable GDS")])
def test_damaged_stack_pair_fails(tmp_path, damage, words):
    layout = devices.new_layout()
    path = cells.write(cells.BUILDERS["dap_m2_pair"](SIZES, layout), tmp_path / "dap_m2_pair.gds")
    if damage == "missing":
        path.unlink()
    else:
        path.write_bytes(path.read_bytes()[:path.stat().st_size // 2])
    found = check.check(path)
    assert not found.passed and words in found.line()


# DUMMIES AT THE ROW ENDS

@pytest.mark.parametrize("pattern", ["DBBABBD", "DDBBABBDD"])
def test_row_ended_by_dummies_passes(tmp_path, pattern):
    diodes = (pattern.index("A"),)
    found = result(tmp_path, *drawn(pattern=pattern, diodes=diodes, moved=None)[:2])
    assert found.passed, found.line()


@pytest.mark.parametrize("pattern, sides", [(".BBABB.", ("left", "right")), (".BBABBD", ("left",)),
                                            ("DBBABB.", ("right",))])
def test_row_without_a_dummy_at_an_end_fails(tmp_path, pattern, sides):
    found = result(tmp_path, *drawn(pattern=pattern)[:2])
    assert len(found.problems) == len(sides), found.line()
    for problem, side in zip(found.problems, sides):
        assert problem.startswith(f"pmos mirror on gate IN: nothing ends its row at y ")
        assert f"on the {side}, where a 1/1 um dummy must" in problem


@pytest.mark.parametrize("pattern, side", [("dBBABBD", "left"), ("DBBABBd", "right")])
def test_row_ended_by_a_dummy_of_another_length_fails(tmp_path, pattern, side):
    found = result(tmp_path, *drawn(pattern=pattern)[:2])
    assert len(found.problems) == 1, found.line()
    assert f"ends on the {side} in a pmos 1/0.8 um dummy, not in a pmos 1/1 um dummy" in found.problems[0]


@pytest.mark.parametrize("pattern, passes", [("dDBBABBDd", True), ("DdBBABBdD", False)])
def test_the_nearest_device_ends_the_row_in_either_order(tmp_path, pattern, passes):
    found = result(tmp_path, *drawn(pattern=pattern, diodes=(4,), moved=None)[:2])
    assert found.passed == passes, found.line()
    if not passes:
        assert len(found.problems) == 2 and "1/0.8 um dummy" in found.problems[0]


def test_diode_row_without_a_dummy_at_one_end_fails(tmp_path):
    layout, cell, _ = drawn(kind="nmos", pattern="DAAAAA.", diodes=(1, 2, 3, 4, 5), moved=None)
    found = result(tmp_path, layout, cell, Expected(rows=1))
    assert len(found.problems) == 2, found.line()
    assert "nmos diode row on IN, 5 units: centroids 5.820, 0.000 um apart" in found.problems[0]
    assert "nmos diode row on IN: nothing ends its row" in found.problems[1]


def test_built_pair_without_its_end_dummy_fails(tmp_path):
    layout = devices.new_layout()
    cell = cells.BUILDERS["dap_comp_pair"](SIZES, layout)
    units = sorted(cell.each_inst(), key=lambda instance: instance.trans.disp.x)
    units[-1].delete()
    found = check.check(cells.write(cell, tmp_path / "dap_comp_pair.gds"))
    assert "pmos pair on gates INN and INP: nothing ends its row" in found.line()
    assert "on the right" in found.line()


# METAL OVER MATCHED GATES

def covered(cell, metal, slots, height, origin=(0, 0)):
    """A box of metal, height nm tall, across the gates of the given slots of a 1/1 um row that mirror drew
    from origin."""
    layout = cell.layout()
    unit = devices.mos_unit(layout, "pmos", 1.0, 1.0)
    pitch, gate = unit.frame.width(), unit.pins["g"]
    left = origin[0] - unit.frame.left + min(slots) * pitch
    right = origin[0] - unit.frame.left + max(slots) * pitch + 1000
    centre = origin[1] - unit.frame.bottom + devices.SOURCE_DRAIN + 500
    cell.shapes(layout.layer(*check.LAYERS[metal])).insert(db.Box(left, centre - height // 2, right, centre + height // 2))


def test_metal_over_some_units_is_a_note_not_a_failure(tmp_path):
    layout, cell, ring = drawn()
    covered(cell, "Metal3", (1, 2), 200)
    found = result(tmp_path, layout, cell)
    assert found.passed, found.line()
    assert "greatest spread of metal over matched gates 20.0 % (Metal3, pmos mirror on gate IN)" in found.line()
    assert found.details == ["  pmos mirror on gate IN, units B B A B B: Metal1 20.0 20.0 20.0 20.0 20.0, "
                             "Metal3 20.0 20.0 0.0 0.0 0.0 %; spread 20.0 % on Metal3"]


def test_equal_metal_over_every_unit_has_no_spread(tmp_path):
    found = result(tmp_path, *drawn()[:2])
    assert found.passed, found.line()
    assert "equal metal over the gates of every matched group" in found.line()
    assert found.details[0].endswith("Metal1 20.0 20.0 20.0 20.0 20.0 %; no spread")


@pytest.mark.parametrize("order", [(200, 600), (600, 200)])
def test_greatest_spread_is_the_greater_in_either_order(tmp_path, order):
    layout = devices.new_layout()
    cell = layout.create_cell("mirrors")
    left = 0
    for height in order:
        ring = mirror(cell, origin=(left, 0))
        covered(cell, "Metal2", (3,), height, origin=(left, 0))
        left = ring.outline.right + 2000
    found = result(tmp_path, layout, cell, Expected(mirrors=("1:4", "1:4")))
    assert found.passed, found.line()
    assert "greatest spread of metal over matched gates 60.0 % (Metal2," in found.line()
    assert sorted(re.search(r"spread (\S+) %", line).group(1) for line in found.details) == ["20.0", "60.0"]


def test_gate_that_cannot_be_measured_fails(tmp_path, monkeypatch):
    def unmeasured(self, item):
        raise check.CheckError(f"{item.kind} at {check.um(item.x)}, {check.um(item.y)} um has 0 gate polygons, not one")
    monkeypatch.setattr(check.Extraction, "gate", unmeasured)
    found = result(tmp_path, *drawn()[:2])
    assert not found.passed
    assert "metal over matched gates: pmos at " in found.line()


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


def follower(body="G", drain="VSS"):
    """The follower unit from IN to its source G between dummies, its body and ring on body and its drain on
    drain, placed and routed by the pixel generator."""
    size = SIZES["m1_follower"]
    units = [definitions._dummy("mfd1", "pmos", body, size),
             Device("mf", "pmos", drain, "IN", "G", body, size["w"], size["l"], "A"),
             definitions._dummy("mfd2", "pmos", body, size)]
    ports = tuple(dict.fromkeys((body, "G", "IN", drain, "VSS")))
    layout = devices.new_layout()
    return layout, cells._single_well(layout, Cell("follower", ports, units, kind="pmos", rail=body))


def test_follower_ring_on_its_own_source_passes(tmp_path):
    found = result(tmp_path, *follower(), Expected())
    assert found.passed, found.line()
    assert "1 ring" in found.line()


@pytest.mark.parametrize("nets, words", [
    (dict(body="WELL"), "is on WELL, not on VDD"),         # source on G, ring and body on WELL
    (dict(drain="OUT"), "is on G, not on VDD"),            # a drain off the VSS rail makes no follower
])
def test_follower_ring_off_its_source_fails(tmp_path, nets, words):
    found = result(tmp_path, *follower(**nets), Expected())
    assert not found.passed
    assert words in found.line()


def test_nsd_on_an_nmos_ring_fails(tmp_path):
    layout, cell, ring = drawn(kind="nmos")
    cell.shapes(layout.layer(*check.LAYERS["nSD"])).insert(ring.sides["right"])
    assert "around NMOS devices carries nSD" in result(tmp_path, layout, cell).line()


# WINDOW

def with_window(tmp_path, side=60.0, strap=0.0, metal=None, nofill=tuple(check.NOFILL), short=None, datatype=23):
    """The drawn mirror beside an NWell window of side um with a tie strip along its left inner edge, wired on
    Metal1 from outside, and the nofill layers named in nofill over the well on datatype. strap (um) widens
    the tie's Metal1 into the window, metal puts a box of that layer over the window's centre, and short
    (layer, nm) stops one nofill layer that far below the window's top edge."""
    layout, cell, ring = drawn()
    left, bottom = ring.outline.right + 5000, 0
    size = round(side * 1000)
    devices.box(layout, cell, "NWell", left, bottom, left + size, bottom + 60000)
    for name in nofill:
        top = bottom + 60000 - (short[1] if short and short[0] == name else 0)
        number = check.NOFILL[name][0]
        cell.shapes(layout.layer(number, datatype)).insert(db.Box(left, bottom, left + size, top))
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


def window_result(tmp_path, **options):
    return result(tmp_path, *with_window(tmp_path, **options), Expected(mirrors=("1:4",), windows=1))


def test_nofill_layers_match_the_kit_layer_table():
    text = (kit.pdk_root() / kit.KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp").read_text()
    table = dict(re.findall(r"<name>(\w+\.nofill)</name>\s*<source>(\d+/\d+)</source>", text))
    for name, (number, datatype) in check.NOFILL.items():
        assert table[name] == f"{number}/{datatype}", name
    assert {name: devices.LAYERS[name] for name in devices.NOFILL} == check.NOFILL


@pytest.mark.parametrize("layer", list(check.NOFILL))
def test_window_without_one_nofill_layer_fails_and_names_it(tmp_path, layer):
    found = window_result(tmp_path, nofill=[name for name in check.NOFILL if name != layer])
    assert len(found.problems) == 1, found.line()
    assert found.problems[0].startswith(f"{layer} leaves 3600.000 um2 of the 60.000 x 60.000 um window at")


@pytest.mark.parametrize("gap, passes", [(0, True), (5, False)])
def test_nofill_layer_just_short_of_the_window_edge_fails(tmp_path, gap, passes):
    found = window_result(tmp_path, short=("Metal4.nofill", gap))
    assert found.passed == passes, found.line()
    if not passes:
        assert "Metal4.nofill leaves 0.300 um2 of the 60.000 x 60.000 um window" in found.line()
        assert "uncovered, within 19.520, 59.995 to 79.520, 60.000 um" in found.line()


def test_nofill_on_the_fill_datatype_fails(tmp_path):
    found = window_result(tmp_path, datatype=22)
    assert len(found.problems) == len(check.NOFILL), found.line()


def test_nofill_drawn_in_two_abutting_halves_passes(tmp_path):
    layout, cell = with_window(tmp_path, nofill=[])
    well = own(cell, "NWell").bbox()
    for number, datatype in check.NOFILL.values():
        shapes = cell.shapes(layout.layer(number, datatype))
        shapes.insert(db.Box(well.left, well.bottom, well.right, well.center().y))
        shapes.insert(db.Box(well.left, well.center().y, well.right, well.top))
    found = result(tmp_path, layout, cell, Expected(mirrors=("1:4",), windows=1))
    assert found.passed, found.line()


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
    layout, cell, _ = drawn(name="dap_mirror_p3")
    good = written(tmp_path, layout, cell)
    assert command.main(["check", str(good)]) == 0
    assert capsys.readouterr().out.startswith("dap_mirror_p3 PASS")
    assert command.main(["check", str(good), str(tmp_path / "absent.gds")]) == 1
    lines = [line for line in capsys.readouterr().out.splitlines() if not line.startswith(" ")]
    assert len(lines) == 2 and lines[1].startswith("absent FAIL") and "no such file" in lines[1]


def test_command_takes_every_built_gds_by_default(tmp_path, monkeypatch, capsys):
    layout, cell, _ = drawn(name="dap_mirror_p3")
    written(tmp_path, layout, cell)
    monkeypatch.setattr(check, "GDS_DIR", tmp_path)
    assert command.main(["check"]) == 0
    assert capsys.readouterr().out.splitlines()[0].startswith("dap_mirror_p3 PASS")


def test_command_without_any_gds_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(check, "GDS_DIR", tmp_path)
    assert command.main(["check"]) == 1
    assert "no GDS in" in capsys.readouterr().err


def test_command_writes_its_report(tmp_path, capsys):
    layout, cell, _ = drawn(name="dap_mirror_p3")
    good, report = written(tmp_path, layout, cell), tmp_path / "check" / "report.txt"
    assert command.main(["check", "--report", str(report), str(good)]) == 0
    assert report.read_text() == capsys.readouterr().out
    assert report.read_text().startswith("dap_mirror_p3 PASS")


@pytest.mark.parametrize("arguments, words", [(["--report"], "--report needs a file"),
                                              (["--quick"], "unknown option '--quick'")])
def test_command_refuses_a_bad_argument(capsys, arguments, words):
    assert command.main(["check", *arguments]) == 2
    assert words in capsys.readouterr().err

import dataclasses
import math

import numpy as np
import pytest

from dapsim import kit, lookup, netlist, spice, tables
from dapsim.pixel import cells
from dapsim.pixel import sizing

BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19
MIRROR_INPUT = 40e-9


@pytest.fixture(scope="session")
def built():
    return tables.ensure()


def synthetic(ratio):
    """A small table whose gm/ID follows ratio(vgs) at every W, L, VDS and VSB."""
    widths, lengths = np.array([1.0, 2.0, 4.0, 8.0]), np.array([0.13, 1.0, 10.0])
    vsb, vds = np.array([0.0, 0.2, 0.4]), np.array([0.05, 0.6, 1.2])
    vgs = np.round(np.arange(121) * 0.01, 2)
    shape = (4, 3, 3, 3, 121)
    current = 1e-9 * np.exp(5 * vgs) * widths[:, None, None, None, None] * np.ones(shape)
    data = {name: np.ones(shape) * 1e-15 for name in tables.QUANTITIES}
    data.update(id=current, gm=current * ratio(vgs), vth=np.full(shape, 0.3))
    return tables.Table("sg13_lv_nmos", kit.Corner("tt", "tt", 1.0, 27.0), "synthetic", widths, lengths, vsb, vds,
                        vgs, data)


# LOOKUP FORMS
def grid_index(axis, value):
    return int(np.flatnonzero(np.isclose(axis, value))[0])


@pytest.mark.parametrize("width", [1.0, 4.0])
def test_quantity_ratio_and_array_forms(built, width):
    nmos = built[("sg13_lv_nmos", "tt")]
    node = (grid_index(nmos.widths, width), grid_index(nmos.lengths, 1.0), grid_index(nmos.vsb, 0.2),
            grid_index(nmos.vds, 0.6), grid_index(nmos.vgs, 0.5))
    current = lookup.lookup(nmos, "ID", W=width, L=1.0, VGS=0.5, VDS=0.6, VSB=0.2)
    assert current == pytest.approx(nmos.data["id"][node], rel=1e-9)
    ratio = lookup.lookup(nmos, "GM/ID", W=width, L=1.0, VGS=0.5, VDS=0.6, VSB=0.2)
    assert ratio == pytest.approx(nmos.data["gm"][node] / current, rel=1e-9)
    density = lookup.lookup(nmos, "ID/W", W=width, L=1.0, VGS=0.5, VDS=0.6, VSB=0.2)
    assert density == pytest.approx(current / width, rel=1e-9)
    sweep = lookup.lookup(nmos, "ID/W", W=width, L=1.0, VGS=nmos.vgs[20:30], VDS=0.6)
    assert sweep.shape == (10,) and np.all(np.diff(sweep) > 0)


def test_wider_units_carry_more_current_per_um_in_weak_inversion(built):
    nmos = built[("sg13_lv_nmos", "tt")]
    density = [lookup.lookup(nmos, "ID/W", W=width, L=10.0, VGS=0.15, VDS=0.6) for width in (2.0, 3.0, 6.0)]
    assert density[0] < density[1] < density[2]


def test_ratio_against_ratio_round_trip(built):
    nmos = built[("sg13_lv_nmos", "tt")]
    gate = lookup.lookup(nmos, "VGS", "GM/ID", 15.0, W=3.0, L=1.0, VDS=0.6, VSB=0.0)
    assert lookup.lookup(nmos, "GM/ID", W=3.0, L=1.0, VGS=gate, VDS=0.6) == pytest.approx(15.0, rel=1e-6)
    density = lookup.lookup(nmos, "ID/W", "GM/ID", [10.0, 15.0, 20.0], W=3.0, L=1.0, VDS=0.6)
    assert density[1] == pytest.approx(lookup.lookup(nmos, "ID/W", W=3.0, L=1.0, VGS=gate, VDS=0.6), rel=1e-9)
    assert density[0] > density[1] > density[2]


def test_inversion_searches_only_the_strong_side():
    table = synthetic(lambda vgs: 30 - 100 * (vgs - 0.3) ** 2)
    gate = lookup.lookup(table, "VGS", "GM/ID", 20.0, W=1.0, L=1.0, VDS=0.6)
    assert gate == pytest.approx(0.3 + math.sqrt(0.1), abs=2e-3)


def test_inversion_above_the_greatest_fails():
    table = synthetic(lambda vgs: 30 - 100 * (vgs - 0.3) ** 2)
    with pytest.raises(lookup.QueryError, match="above the greatest gm/ID of 30"):
        lookup.lookup(table, "VGS", "GM/ID", 30.5, W=1.0, L=1.0, VDS=0.6)


def test_inversion_with_several_crossings_fails():
    table = synthetic(lambda vgs: np.interp(vgs, [0, 0.1, 0.5, 0.6, 1.2], [20, 30, 10, 15, 2]))
    assert lookup.lookup(table, "VGS", "GM/ID", 20.0, W=2.0, L=1.0, VDS=0.6) == pytest.approx(0.3, abs=1e-3)
    with pytest.raises(lookup.QueryError, match="crossed 3 times"):
        lookup.lookup(table, "VGS", "GM/ID", 12.0, W=2.0, L=1.0, VDS=0.6)


def test_inversion_below_the_table_fails():
    table = synthetic(lambda vgs: 30 - 20 * vgs)
    with pytest.raises(lookup.QueryError, match="not reached"):
        lookup.lookup(table, "VGS", "GM/ID", 5.0, W=1.0, L=1.0, VDS=0.6)


@pytest.mark.parametrize("rising", [True, False])
def test_extremes_in_both_orders(rising):
    table = synthetic((lambda vgs: 10 + 20 * vgs) if rising else (lambda vgs: 30 - 20 * vgs))
    greatest, least = lookup.extremes(table, W=1.0, L=1.0, VDS=0.6)
    assert (greatest["vgs"], least["vgs"]) == ((1.2, 0.0) if rising else (0.0, 1.2))
    assert greatest["gm/id"] == pytest.approx(34 if rising else 30)
    assert least["gm/id"] == pytest.approx(10 if rising else 6)
    greatest, least = lookup.extremes(table, W=1.0, L=1.0, VDS=0.6, VGS=(0.3, 0.5))
    assert (greatest["vgs"], least["vgs"]) == ((0.5, 0.3) if rising else (0.3, 0.5))


def test_extremes_of_an_empty_range_fail():
    table = synthetic(lambda vgs: 30 - 20 * vgs)
    with pytest.raises(lookup.QueryError, match="empty"):
        lookup.extremes(table, W=1.0, L=1.0, VDS=0.6, VGS=(0.5, 0.3))


@pytest.mark.parametrize("name, inside, outside", [
    ("W", 8.0, 8.001), ("W", 0.5, 0.499), ("L", 10.0, 10.001), ("L", 0.13, 0.1299), ("VGS", 1.3, 1.301),
    ("VGS", 0.0, -0.001), ("VDS", 1.3, 1.3001), ("VDS", 0.05, 0.0499), ("VSB", 0.4, 0.4001),
    ("VSB", 0.0, -0.0001)])
def test_query_just_past_each_limit_fails(built, name, inside, outside):
    table = built[("sg13_lv_pmos", "tt")]
    bias = {"W": 2.0, "L": 1.0, "VGS": 0.5, "VDS": 0.6, "VSB": 0.2}
    assert math.isfinite(lookup.lookup(table, "ID", **{**bias, name: inside}))
    with pytest.raises(lookup.QueryError, match=f"{name} = {outside:g} is outside"):
        lookup.lookup(table, "ID", **{**bias, name: outside})


def test_malformed_queries_fail(built):
    table = built[("sg13_lv_nmos", "tt")]
    with pytest.raises(lookup.QueryError, match="unknown quantity 'GX'"):
        lookup.lookup(table, "GX/ID", W=1.0, L=1.0, VGS=0.5, VDS=0.6)
    with pytest.raises(lookup.QueryError, match="needs VGS"):
        lookup.lookup(table, "ID", W=1.0, L=1.0, VDS=0.6)
    with pytest.raises(lookup.QueryError, match="cannot be given as well"):
        lookup.lookup(table, "ID", "GM/ID", 10.0, W=1.0, L=1.0, VGS=0.5, VDS=0.6)
    with pytest.raises(lookup.QueryError, match="no values"):
        lookup.lookup(table, "ID", "GM/ID", W=1.0, L=1.0, VDS=0.6)
    with pytest.raises(lookup.QueryError, match="not a finite number"):
        lookup.lookup(table, "ID", W=1.0, L=float("nan"), VGS=0.5, VDS=0.6)
    with pytest.raises(lookup.QueryError, match="not a finite number"):
        lookup.lookup(table, "ID", W=float("inf"), L=1.0, VGS=0.5, VDS=0.6)
    with pytest.raises(TypeError):
        lookup.lookup(table, "ID", L=1.0, VGS=0.5, VDS=0.6)


def test_diode_beyond_the_table_fails(built):
    with pytest.raises(lookup.QueryError, match="cannot carry"):
        lookup.diode_vgs(built[("sg13_lv_nmos", "tt")], 1.0, 4.0, 10.0)


# CROSS-CHECKS AGAINST NGSPICE
# W um, L um, VGS, VDS, VSB, each off its grid line but W = 2 um, which is a grid line of W only
OFF_GRID = [(1.5, 0.8, 0.455, 0.52, 0.1), (5.0, 7.0, 0.205, 0.137, 0.05)]
UNIT_WIDTHS = [(2.0, 8.0, 0.31, 0.31, 0.0), (2.0, 10.0, 0.235, 0.55, 0.0), (6.0, 10.0, 0.15, 0.15, 0.0),
               (6.0, 6.0, 0.445, 0.63, 0.13)]


def operating_points(device, corner, points, root):
    sign = -1 if device.endswith("pmos") else 1
    lines = [f"operating points of {device}", *kit.model_lines(corner), f".temp {corner.temp:g}", ""]
    for index, (width, length, vgs, vds, vsb) in enumerate(points):
        lines += [f"X{index} d{index} g{index} 0 b{index} {device} w={width:g}u l={length:g}u ng=1",
                  f"Vd{index} d{index} 0 {sign * vds:g}", f"Vg{index} g{index} 0 {sign * vgs:g}",
                  f"Vb{index} b{index} 0 {-sign * vsb:g}"]
    lines += ["", ".control", "op"]
    for index in range(len(points)):
        lines += [f"let id{index} = abs(@n.x{index}.n{device}[ids])", f"let gm{index} = @n.x{index}.n{device}[gm]",
                  f"print id{index} gm{index}"]
    lines += [".endc", ".end"]
    expect = [f"{name}{index}" for index in range(len(points)) for name in ("id", "gm")]
    job = spice.Job(f"lookup_op_{device}_{corner.name}", "\n".join(lines) + "\n", tuple(expect))
    return spice.run([job], root=root)[job.name]


def compare_points(table, points, root, tolerance):
    direct = operating_points(table.device, table.corner, points, root)
    for index, (width, length, vgs, vds, vsb) in enumerate(points):
        current = lookup.lookup(table, "ID", W=width, L=length, VGS=vgs, VDS=vds, VSB=vsb)
        ratio = lookup.lookup(table, "GM/ID", W=width, L=length, VGS=vgs, VDS=vds, VSB=vsb)
        assert current == pytest.approx(direct[f"id{index}"], rel=tolerance)
        assert ratio == pytest.approx(direct[f"gm{index}"] / direct[f"id{index}"], rel=tolerance)


@pytest.mark.parametrize("device", kit.DEVICES)
def test_off_grid_point_agrees_with_ngspice(built, device, tmp_path):
    compare_points(built[(device, "tt")], OFF_GRID, tmp_path, 0.02)


@pytest.mark.parametrize("device", kit.DEVICES)
@pytest.mark.parametrize("name", ["tt", "ff"])
def test_unit_widths_agree_with_ngspice_within_one_percent(built, device, name, tmp_path):
    compare_points(built[(device, name)], UNIT_WIDTHS, tmp_path, 0.01)


def subthreshold_factor(table, length, vds):
    """n from the steepest 60 mV of log ID against VGS, read from the ID column alone."""
    current = np.log(lookup.lookup(table, "ID", W=1.0, L=length, VGS=table.vgs, VDS=vds))
    slopes = [np.polyfit(table.vgs[start:start + 4], current[start:start + 4], 1)[0]
              for start in range(len(table.vgs) - 3)]
    thermal = BOLTZMANN_OVER_CHARGE * (table.corner.temp + 273.15)
    return 1 / (thermal * max(slopes)), thermal


@pytest.mark.parametrize("device", kit.DEVICES)
@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
@pytest.mark.parametrize("length", [0.13, 1.0, 10.0])
def test_greatest_gm_id_meets_the_weak_inversion_limit(built, device, name, length):
    table = built[(device, name)]
    greatest, least = lookup.extremes(table, W=1.0, L=length, VDS=0.6)
    factor, thermal = subthreshold_factor(table, length, 0.6)
    assert 1.0 < factor < 2.0
    assert greatest["gm/id"] == pytest.approx(1 / (factor * thermal), rel=0.10)
    assert greatest["gm/id"] > least["gm/id"]


# MIRROR 2 STAGE RATIO
def device_current(table, size, vgs, vds, vsb):
    return lookup.lookup(table, "ID", W=size["w"], L=size["l"], VGS=vgs, VDS=vds, VSB=vsb)


def predict_mirror(built, corner_name, sizes):
    """Stage ratio of mirror 2 from the tables, with its output held where mirror 3's diode puts it, without
    its cascodes and with them regulated by its amplifier (the sizing's own solution)."""
    nmos, pmos = built[("sg13_lv_nmos", corner_name)], built[("sg13_lv_pmos", corner_name)]
    corner = kit.corner(corner_name)
    main, output = sizes["n2"], sizes["p3"]
    drain = corner.vdd - lookup.diode_vgs(pmos, cells.RATIO * MIRROR_INPUT, output["w"], output["l"])
    gate = lookup.diode_vgs(nmos, MIRROR_INPUT, main["w"], main["l"])
    uncascoded = cells.RATIO * device_current(nmos, main, gate, drain, 0.0) / MIRROR_INPUT
    unit = {key: (value["w"], value["l"]) for key, value in sizes.items()}
    mirror1_gate = corner.vdd - lookup.diode_vgs(pmos, MIRROR_INPUT / cells.RATIO, *unit["p1"])
    regulated = sizing.regulated_mirror(nmos, pmos, unit, corner, MIRROR_INPUT, drain, mirror1_gate)["ratio"]
    return {"drain": drain, "uncascoded": uncascoded, "regulated": regulated}


def uncascoded_mirror(sizes):
    """dap_mirror_n2's main row alone: the output units drain straight into OUT."""
    cell = cells.mirror_n2(sizes)
    devices = [dataclasses.replace(device, d="OUT" if device.d == "D4" else device.d)
               for device in cell.devices if device.row == "main"]
    return cells.Cell("dap_mirror_n2_uncascoded", ("VSS", "IN", "OUT"), devices, kind="nmos")


def regulated_mirror(sizes):
    """dap_mirror_n2 with its amplifier's pair, whose tail is fed as mirror 1's tail units feed it. The follower's
    VREF sink has its gate and drain on VSS, so it is off and leaves no floating node."""
    known = cells.all_cells(sizes)
    tail = cells.TAIL_UNITS * MIRROR_INPUT / cells.RATIO
    wrapper = (".subckt dap_mirror_n2_regulated VSS IN OUT\nXmirror VSS IN OUT d4 vcas y VSS VSS dap_mirror_n2\n"
               f"Xpair tail IN d4 vcas y dap_m2_pair\nItail VSS tail {tail:g}\n.ends dap_mirror_n2_regulated\n")
    text = netlist.subckt(known["dap_mirror_n2"]) + netlist.subckt(known["dap_m2_pair"]) + wrapper
    return cells.Cell("dap_mirror_n2_regulated", ("VSS", "IN", "OUT")), text


def simulate_mirror(cell, corner, drain, root, text=None):
    deck = (f"stage ratio of {cell.name}\n{kit.header(corner)}{text or netlist.subckt(cell)}\n"
            f"Xm 0 IN OUT {cell.name}\nIin 0 IN {MIRROR_INPUT:g}\nVout OUT 0 {drain:.6f}\n\n"
            f".control\nop\nlet ratio = -i(Vout) / {MIRROR_INPUT:g}\nprint ratio\n.endc\n.end\n")
    job = spice.Job(f"ratio_{cell.name}_{corner.name}", deck, ("ratio",))
    return spice.run([job], root=root)[job.name]["ratio"]


@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
@pytest.mark.parametrize("form", ["regulated", "uncascoded"])
def test_mirror_2_ratio_agrees_with_simulation(built, name, form, tmp_path):
    sizes = cells.load_sizes()
    predicted = predict_mirror(built, name, sizes)
    cell, text = regulated_mirror(sizes) if form == "regulated" else (uncascoded_mirror(sizes), None)
    simulated = simulate_mirror(cell, kit.corner(name), predicted["drain"], tmp_path, text)
    assert predicted[form] == pytest.approx(simulated, rel=0.01)

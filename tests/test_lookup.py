import dataclasses
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from dapsim import cells, kit, lookup, netlist, spice, tables

BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19
MIRROR_INPUT = 40e-9


@pytest.fixture(scope="session")
def built():
    return tables.ensure()


def synthetic(ratio):
    """A small table whose gm/ID follows ratio(vgs) at every L, VDS and VSB."""
    lengths, vsb, vds = np.array([0.13, 1.0, 10.0]), np.array([0.0, 0.2, 0.4]), np.array([0.05, 0.6, 1.2])
    vgs = np.round(np.arange(121) * 0.01, 2)
    shape = (3, 3, 3, 121)
    current = np.broadcast_to(1e-9 * np.exp(5 * vgs), shape).copy()
    data = {name: np.ones(shape) * 1e-15 for name in tables.QUANTITIES}
    data.update(id=current, gm=current * ratio(vgs), vth=np.full(shape, 0.3))
    return tables.Table("sg13_lv_nmos", kit.Corner("tt", "tt", 1.0, 27.0), "synthetic", lengths, vsb, vds, vgs,
                        1.0, data)


# LOOKUP FORMS
def test_quantity_ratio_and_array_forms(built):
    nmos = built[("sg13_lv_nmos", "tt")]
    current = lookup.lookup(nmos, "ID", L=1.0, VGS=0.5, VDS=0.6, VSB=0.2)
    assert current == pytest.approx(nmos.data["id"][6, 1, 16, 50], rel=1e-9)
    ratio = lookup.lookup(nmos, "GM/ID", L=1.0, VGS=0.5, VDS=0.6, VSB=0.2)
    assert ratio == pytest.approx(nmos.data["gm"][6, 1, 16, 50] / current, rel=1e-9)
    sweep = lookup.lookup(nmos, "ID/W", L=1.0, VGS=nmos.vgs[40:60], VDS=0.6)
    assert sweep.shape == (20,) and np.all(np.diff(sweep) > 0)


def test_ratio_against_ratio_round_trip(built):
    nmos = built[("sg13_lv_nmos", "tt")]
    gate = lookup.lookup(nmos, "VGS", "GM/ID", 15.0, L=1.0, VDS=0.6, VSB=0.0)
    assert lookup.lookup(nmos, "GM/ID", L=1.0, VGS=gate, VDS=0.6) == pytest.approx(15.0, rel=1e-6)
    density = lookup.lookup(nmos, "ID/W", "GM/ID", [10.0, 15.0, 20.0], L=1.0, VDS=0.6)
    assert density[1] == pytest.approx(lookup.lookup(nmos, "ID/W", L=1.0, VGS=gate, VDS=0.6), rel=1e-9)
    assert density[0] > density[1] > density[2]


def test_inversion_searches_only_the_strong_side():
    table = synthetic(lambda vgs: 30 - 100 * (vgs - 0.3) ** 2)
    gate = lookup.lookup(table, "VGS", "GM/ID", 20.0, L=1.0, VDS=0.6)
    assert gate == pytest.approx(0.3 + math.sqrt(0.1), abs=2e-3)


def test_inversion_above_the_greatest_fails():
    table = synthetic(lambda vgs: 30 - 100 * (vgs - 0.3) ** 2)
    with pytest.raises(lookup.QueryError, match="above the greatest gm/ID of 30"):
        lookup.lookup(table, "VGS", "GM/ID", 30.5, L=1.0, VDS=0.6)


def test_inversion_with_several_crossings_fails():
    table = synthetic(lambda vgs: np.interp(vgs, [0, 0.1, 0.5, 0.6, 1.2], [20, 30, 10, 15, 2]))
    assert lookup.lookup(table, "VGS", "GM/ID", 20.0, L=1.0, VDS=0.6) == pytest.approx(0.3, abs=1e-3)
    with pytest.raises(lookup.QueryError, match="crossed 3 times"):
        lookup.lookup(table, "VGS", "GM/ID", 12.0, L=1.0, VDS=0.6)


def test_inversion_below_the_table_fails():
    table = synthetic(lambda vgs: 30 - 20 * vgs)
    with pytest.raises(lookup.QueryError, match="not reached"):
        lookup.lookup(table, "VGS", "GM/ID", 5.0, L=1.0, VDS=0.6)


@pytest.mark.parametrize("rising", [True, False])
def test_extremes_in_both_orders(rising):
    table = synthetic((lambda vgs: 10 + 20 * vgs) if rising else (lambda vgs: 30 - 20 * vgs))
    greatest, least = lookup.extremes(table, L=1.0, VDS=0.6)
    assert (greatest["vgs"], least["vgs"]) == ((1.2, 0.0) if rising else (0.0, 1.2))
    assert greatest["gm/id"] == pytest.approx(34 if rising else 30)
    assert least["gm/id"] == pytest.approx(10 if rising else 6)
    greatest, least = lookup.extremes(table, L=1.0, VDS=0.6, VGS=(0.3, 0.5))
    assert (greatest["vgs"], least["vgs"]) == ((0.5, 0.3) if rising else (0.3, 0.5))


def test_extremes_of_an_empty_range_fail():
    table = synthetic(lambda vgs: 30 - 20 * vgs)
    with pytest.raises(lookup.QueryError, match="empty"):
        lookup.extremes(table, L=1.0, VDS=0.6, VGS=(0.5, 0.3))


@pytest.mark.parametrize("name, inside, outside", [
    ("L", 10.0, 10.001), ("L", 0.13, 0.1299), ("VGS", 1.2, 1.201), ("VGS", 0.0, -0.001),
    ("VDS", 1.2, 1.2001), ("VDS", 0.05, 0.0499), ("VSB", 0.4, 0.4001), ("VSB", 0.0, -0.0001)])
def test_query_just_past_each_limit_fails(built, name, inside, outside):
    table = built[("sg13_lv_pmos", "tt")]
    bias = {"L": 1.0, "VGS": 0.5, "VDS": 0.6, "VSB": 0.2}
    assert math.isfinite(lookup.lookup(table, "ID", **{**bias, name: inside}))
    with pytest.raises(lookup.QueryError, match=f"{name} = {outside:g} is outside"):
        lookup.lookup(table, "ID", **{**bias, name: outside})


def test_malformed_queries_fail(built):
    table = built[("sg13_lv_nmos", "tt")]
    with pytest.raises(lookup.QueryError, match="unknown quantity 'GX'"):
        lookup.lookup(table, "GX/ID", L=1.0, VGS=0.5, VDS=0.6)
    with pytest.raises(lookup.QueryError, match="needs VGS"):
        lookup.lookup(table, "ID", L=1.0, VDS=0.6)
    with pytest.raises(lookup.QueryError, match="cannot be given as well"):
        lookup.lookup(table, "ID", "GM/ID", 10.0, L=1.0, VGS=0.5, VDS=0.6)
    with pytest.raises(lookup.QueryError, match="no values"):
        lookup.lookup(table, "ID", "GM/ID", L=1.0, VDS=0.6)
    with pytest.raises(lookup.QueryError, match="not a finite number"):
        lookup.lookup(table, "ID", L=float("nan"), VGS=0.5, VDS=0.6)


def test_diode_beyond_the_table_fails(built):
    with pytest.raises(lookup.QueryError, match="cannot carry"):
        lookup.diode_vgs(built[("sg13_lv_nmos", "tt")], 1.0, 4.0, 10.0)


# CROSS-CHECKS AGAINST NGSPICE
OFF_GRID = [(0.8, 0.455, 0.52, 0.1), (7.0, 0.205, 0.137, 0.05)]    # L um, VGS, VDS, VSB off every grid line


def operating_points(device, corner, points, root):
    sign = -1 if device.endswith("pmos") else 1
    lines = [f"operating points of {device}", *kit.model_lines(corner), f".temp {corner.temp:g}", ""]
    for index, (length, vgs, vds, vsb) in enumerate(points):
        lines += [f"X{index} d{index} g{index} 0 b{index} {device} w=1u l={length:g}u ng=1",
                  f"Vd{index} d{index} 0 {sign * vds:g}", f"Vg{index} g{index} 0 {sign * vgs:g}",
                  f"Vb{index} b{index} 0 {-sign * vsb:g}"]
    lines += ["", ".control", "op"]
    for index in range(len(points)):
        lines += [f"let id{index} = abs(@n.x{index}.n{device}[ids])", f"let gm{index} = @n.x{index}.n{device}[gm]",
                  f"print id{index} gm{index}"]
    lines += [".endc", ".end"]
    expect = [f"{name}{index}" for index in range(len(points)) for name in ("id", "gm")]
    job = spice.Job(f"lookup_op_{device}", "\n".join(lines) + "\n", tuple(expect))
    return spice.run([job], root=root)[job.name]


@pytest.mark.parametrize("device", kit.DEVICES)
def test_off_grid_point_agrees_with_ngspice(built, device, tmp_path):
    table = built[(device, "tt")]
    direct = operating_points(device, table.corner, OFF_GRID, tmp_path)
    for index, (length, vgs, vds, vsb) in enumerate(OFF_GRID):
        current = lookup.lookup(table, "ID", L=length, VGS=vgs, VDS=vds, VSB=vsb)
        ratio = lookup.lookup(table, "GM/ID", L=length, VGS=vgs, VDS=vds, VSB=vsb)
        assert current == pytest.approx(direct[f"id{index}"], rel=0.02)
        assert ratio == pytest.approx(direct[f"gm{index}"] / direct[f"id{index}"], rel=0.02)


def subthreshold_factor(table, length, vds):
    """n from the steepest 50 mV of log ID against VGS, read from the ID column alone."""
    current = np.log(lookup.lookup(table, "ID", L=length, VGS=table.vgs, VDS=vds))
    slopes = [np.polyfit(table.vgs[start:start + 6], current[start:start + 6], 1)[0]
              for start in range(len(table.vgs) - 5)]
    thermal = BOLTZMANN_OVER_CHARGE * (table.corner.temp + 273.15)
    return 1 / (thermal * max(slopes)), thermal


@pytest.mark.parametrize("device", kit.DEVICES)
@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
@pytest.mark.parametrize("length", [0.13, 1.0, 10.0])
def test_greatest_gm_id_meets_the_weak_inversion_limit(built, device, name, length):
    table = built[(device, name)]
    greatest, least = lookup.extremes(table, L=length, VDS=0.6)
    factor, thermal = subthreshold_factor(table, length, 0.6)
    assert 1.0 < factor < 2.0
    assert greatest["gm/id"] == pytest.approx(1 / (factor * thermal), rel=0.10)
    assert greatest["gm/id"] > least["gm/id"]


# MIRROR 2 STAGE RATIO
def device_current(table, size, vgs, vds, vsb):
    return lookup.lookup(table, "ID/W", L=size["l"], VGS=vgs, VDS=vds, VSB=vsb) * size["w"]


def predict_mirror(built, corner_name, sizes):
    """Stage ratio of mirror 2 from the tables, with its output held where mirror 3's diode puts it."""
    nmos, pmos = built[("sg13_lv_nmos", corner_name)], built[("sg13_lv_pmos", corner_name)]
    corner = kit.corner(corner_name)
    main, cascode, output = sizes["n2"], sizes["n2c"], sizes["p3"]
    drain = corner.vdd - lookup.diode_vgs(pmos, cells.RATIO * MIRROR_INPUT, output["w"], output["l"])
    gate = lookup.diode_vgs(nmos, MIRROR_INPUT, main["w"], main["l"])
    uncascoded = cells.RATIO * device_current(nmos, main, gate, drain, 0.0) / MIRROR_INPUT

    top = gate + lookup.diode_vgs(nmos, MIRROR_INPUT, cascode["w"], cascode["l"], VSB=gate)
    node = brentq(lambda d4: device_current(nmos, main, gate, d4, 0.0)
                  - device_current(nmos, cascode, top - d4, drain - d4, d4), nmos.vds[0], min(top, drain) - 0.05)
    cascoded = cells.RATIO * device_current(nmos, main, gate, node, 0.0) / MIRROR_INPUT
    return {"drain": drain, "uncascoded": uncascoded, "cascoded": cascoded}


def uncascoded_mirror(sizes):
    """dap_mirror_n2 without its cascode row: the output units drain straight into OUT."""
    cell = cells.mirror_n2(sizes)
    nets = {"g3": "IN", "d4": "OUT"}
    devices = [dataclasses.replace(device, d=nets.get(device.d, device.d), g=nets.get(device.g, device.g))
               for device in cell.devices if device.row == "main"]
    return cells.Cell("dap_mirror_n2_uncascoded", cell.ports, devices, kind="nmos")


def simulate_mirror(cell, corner, drain, root):
    deck = (f"stage ratio of {cell.name}\n{kit.header(corner)}{netlist.subckt(cell)}\n"
            f"Xmirror 0 IN OUT {cell.name}\nIin 0 IN {MIRROR_INPUT:g}\nVout OUT 0 {drain:.6f}\n\n"
            f".control\nop\nlet ratio = -i(Vout) / {MIRROR_INPUT:g}\nprint ratio\n.endc\n.end\n")
    job = spice.Job(f"ratio_{cell.name}_{corner.name}", deck, ("ratio",))
    return spice.run([job], root=root)[job.name]["ratio"]


# Listed miss: the tables are drawn at W = 1 um, and the narrow-width effect puts the 3 um unit's diode
# voltage 8 mV high at tt (3 mV to 12 mV over the corners). The cascoded form hides it, the uncascoded form
# does not (1.4% to 1.5% off).
UNCASCODED_MISS = pytest.mark.xfail(reason="1 um tables miss the uncascoded ratio by about 1.5% (narrow width)",
                                    strict=True)


@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
@pytest.mark.parametrize("form", ["cascoded", pytest.param("uncascoded", marks=UNCASCODED_MISS)])
def test_mirror_2_ratio_agrees_with_simulation(built, name, form, tmp_path):
    sizes = cells.load_sizes()
    predicted = predict_mirror(built, name, sizes)
    cell = cells.mirror_n2(sizes) if form == "cascoded" else uncascoded_mirror(sizes)
    simulated = simulate_mirror(cell, kit.corner(name), predicted["drain"], tmp_path)
    assert predicted[form] == pytest.approx(simulated, rel=0.01)

import copy
import math
from dataclasses import replace

import pytest

from dapsim import kit, lookup, netlist, pelgrom, spice, tables
from dapsim.pixel import cells, detector
from dapsim.pixel import sizing as pixel


@pytest.fixture(scope="module")
def design():
    corners = kit.read_corners()
    tables.ensure()
    if not pelgrom.OUTPUT.is_file():
        pelgrom.build()
    tabs = pixel.load_tables(corners)
    models = pixel.mismatch_models()
    sizes = cells.load_sizes()
    return corners, tabs, models, sizes, pixel.evaluate(corners, tabs, sizes, models)


MARGINS = {"tail": 0.1, "drive": 0.05, "sense": 0.1, "load": 0.1, "cascode": 0.2}


def base_point(**changes):
    point = {"corner": "tt", "e": 0.01, "sigma": 0.03, "threshold_sigma": 0.04, "pd_pole": 60e3, "bus_pole": 500e3,
             "source_margin": 0.1, "margins": dict(MARGINS), "headroom": {"p1": 0.3, "n2": 0.3, "p3": 0.5}}
    point.update(changes)
    return {"tt": point}


def base_check(label="1 nA hot", **changes):
    held = pixel.HELD_HOT if label == "1 nA hot" else pixel.HELD
    check = {"gain": 64.0, "margins": dict(MARGINS), "held": held, "source_margin": 0.1,
             "source_held": label != "1 nA hot"}
    check.update(changes)
    return {label: check}


def base_end(**changes):
    return {"gain": 64.0, "headroom": {"p1": 0.3, "n2": 0.3, "p3": 0.5}, "source_margin": 0.1, **changes}


def margins(**changes):
    return {**MARGINS, **changes}


# WORST-CORNER PICK
@pytest.mark.parametrize("values, expected", [
    ({"tt": 0.01, "ff": 0.03}, ("ff", 0.03)),
    ({"ff": 0.03, "tt": 0.01}, ("ff", 0.03)),
    ({"tt": -0.04, "ss": 0.02}, ("tt", -0.04)),
    ({"ss": 0.02, "tt": -0.04}, ("tt", -0.04)),
])
def test_worst_picks_the_greatest_magnitude_in_either_order(values, expected):
    assert pixel.worst(values) == expected


def test_worst_corners_name_the_binding_corner_of_each_figure():
    points = {"tt": {"e": 0.01, "sigma": 0.03, "threshold_sigma": 0.05},
              "ff": {"e": -0.02, "sigma": 0.04, "threshold_sigma": 0.04}}
    assert pixel.worst_corners(points) == {"e": ("ff", -0.02), "sigma": ("ff", 0.04),
                                           "threshold_sigma": ("tt", 0.05)}


@pytest.mark.parametrize("values", [{}, {"tt": float("nan")}, {"tt": 0.01, "ss": None}])
def test_worst_refuses_missing_values(values):
    with pytest.raises(pixel.SizingError):
        pixel.worst(values)


# TARGETS
@pytest.mark.parametrize("changes, reason", [
    ({"e": pixel.SYSTEMATIC_MAX + 1e-4}, "systematic"),
    ({"e": -pixel.SYSTEMATIC_MAX - 1e-4}, "systematic"),
    ({"sigma": pixel.GAIN_SIGMA_MAX + 1e-4}, "gain sigma"),
    ({"threshold_sigma": pixel.THRESHOLD_SIGMA_MAX + 1e-4}, "threshold sigma"),
    ({"pd_pole": pixel.PD_POLE_MIN - 1.0}, "PD pole"),
    ({"margins": margins(tail=-1e-4)}, "tail is 0 mV out of saturation"),
    ({"margins": margins(load=-2e-3)}, "load is 2 mV out of saturation"),
    ({"headroom": {"p1": pixel.OUTPUT_HEADROOM - 1e-3, "n2": 0.3, "p3": 0.5}}, "p1 output headroom"),
])
def test_a_point_just_past_each_target_is_refused(changes, reason):
    reasons = pixel.feasible(base_point(**changes), {})
    assert len(reasons) == 1 and reason in reasons[0]


def test_the_drive_side_is_not_held_at_ten_nanoamperes():
    assert pixel.feasible(base_point(margins=margins(drive=-0.1)), {}) == []


@pytest.mark.parametrize("label, changes, reason", [
    ("1 nA hot", {"margins": margins(drive=-1e-3)}, "1 nA hot: mirror 2's drive"),
    ("1 nA hot", {"margins": margins(sense=-1e-3)}, "1 nA hot: mirror 2's sense"),
    ("100 nA cold", {"margins": margins(cascode=-1e-3)}, "100 nA cold: mirror 2's cascode"),
    ("1 nA hot", {"gain": 64 * (1 + pixel.RANGE_ERROR_MAX) + 0.01}, "1 nA hot: gain"),
    ("100 nA hot", {"gain": 64 * (1 - pixel.RANGE_ERROR_MAX) - 0.01}, "100 nA hot: gain"),
])
def test_a_check_just_past_its_target_is_refused(label, changes, reason):
    reasons = pixel.feasible({}, base_check(label, **changes))
    assert len(reasons) == 1 and reason in reasons[0]


def test_the_drive_side_may_leave_saturation_at_one_hundred_nanoamperes_cold():
    assert pixel.feasible({}, base_check("100 nA cold", margins=margins(drive=-0.2))) == []


@pytest.mark.parametrize("end, reason", [
    (base_end(headroom={"p1": 0.3, "n2": pixel.OUTPUT_HEADROOM - 1e-3, "p3": 0.5}), "tt at 100nA: n2 output headroom"),
    (base_end(gain=64 * (1 - pixel.RANGE_ERROR_MAX) - 0.01), "tt at 100nA: gain"),
    ({"failure": "a diode cannot carry 1e-7 A"}, "tt at 100nA: a diode"),
])
def test_an_end_of_the_range_just_past_its_target_is_refused(end, reason):
    reasons = pixel.feasible(base_point(ends={"100n": end}), {})
    assert len(reasons) == 1 and reason in reasons[0]


def test_a_point_just_inside_every_target_passes():
    point = base_point(e=pixel.SYSTEMATIC_MAX - 1e-4, sigma=pixel.GAIN_SIGMA_MAX - 1e-4,
                       threshold_sigma=pixel.THRESHOLD_SIGMA_MAX - 1e-4, pd_pole=pixel.PD_POLE_MIN,
                       bus_pole=pixel.BUS_POLE_RATIO * pixel.PD_POLE_MIN, source_margin=0.0,
                       margins=margins(tail=0.0), headroom={"p1": pixel.OUTPUT_HEADROOM, "n2": 0.3, "p3": 0.5},
                       ends={"1n": base_end(gain=64 * (1 + pixel.RANGE_ERROR_MAX) - 1e-3, source_margin=0.0)})
    assert pixel.feasible(point, base_check(margins=margins(drive=0.0), source_margin=0.0)) == []


# FOLLOWER AND GATE BUS
def follower_case(where, margin):
    """Points and checks with the margin of the follower's source set at a corner, at an end of the range or at a check."""
    if where == "corner":
        return base_point(source_margin=margin), {}
    if where == "end":
        return base_point(ends={"1n": base_end(source_margin=margin)}), {}
    return {}, base_check(where, source_margin=margin)


@pytest.mark.parametrize("where, reason", [
    ("corner", "tt: the follower's source"),
    ("end", "tt at 1nA: the follower's source"),
    ("100 nA hot", "100 nA hot: the follower's source"),
    ("100 nA cold", "100 nA cold: the follower's source"),
])
def test_a_follower_source_just_out_of_saturation_is_refused(where, reason):
    reasons = pixel.feasible(*follower_case(where, -1e-3))
    assert len(reasons) == 1 and reason in reasons[0] and "1 mV out of saturation" in reasons[0]


@pytest.mark.parametrize("where", ["corner", "end", "1 nA hot", "100 nA hot", "100 nA cold"])
def test_a_follower_source_at_the_edge_of_saturation_passes(where):
    assert pixel.feasible(*follower_case(where, 0.0)) == []


def test_the_follower_source_is_not_held_at_one_nanoampere_hot():
    assert pixel.feasible(*follower_case("1 nA hot", -0.1)) == []
    assert pixel.feasible(*follower_case("100 nA hot", -0.1)) != []


@pytest.mark.parametrize("pd_pole", [pixel.PD_POLE_MIN, 200e3])
@pytest.mark.parametrize("ratio, refused", [(pixel.BUS_POLE_RATIO * (1 - 1e-4), True), (pixel.BUS_POLE_RATIO, False)])
def test_the_gate_bus_pole_is_held_at_its_ratio_to_the_pd_pole(pd_pole, ratio, refused):
    reasons = pixel.feasible(base_point(pd_pole=pd_pole, bus_pole=ratio * pd_pole), {})
    if refused:
        assert len(reasons) == 1 and "gate bus pole" in reasons[0] and "the PD pole" in reasons[0]
    else:
        assert reasons == []


def test_a_diode_below_the_tables_follows_the_drain_law(design):
    *_, sizes, _ = design
    table = pixel.load_tables([kit.corner("tt")])["ff_hot"][pixel.NMOS]
    ut = pixel.thermal_voltage(pixel.HOT)
    w, l = sizes["n2"]["w"], sizes["n2"]["l"]
    floor = float(table.vds[0])
    gate = pixel.low_diode_vgs(table, 4e-9, w, l, ut)
    assert 0 < gate < floor
    assert pixel.current_at(table, w, l, gate, gate, ut) == pytest.approx(4e-9, rel=1e-4)
    assert pixel.current_at(table, w, l, gate, floor, ut) == pytest.approx(pixel.current(table, w, l, gate, floor))
    with pytest.raises(pixel.SizingError, match="carries more than"):
        pixel.low_diode_vgs(table, 1e-18, w, l, ut)


# SIZED DESIGN
def test_sized_design_meets_its_targets(design):
    corners, tabs, models, sizes, points = design
    assert pixel.feasible(points, pixel.amplifier_checks(tabs, sizes)) == []
    for point in points.values():
        assert 0.0 < point["inversion"]["p1"] <= 1.0 and 0.0 < point["inversion"]["n2"] <= 1.0


def test_mismatch_grows_as_the_area_shrinks(design):
    corners, tabs, models, sizes, points = design
    smaller = copy.deepcopy(sizes)
    # A shorter unit, because a narrower one lifts mirror 2's gate past the tables' 0.4 V of VSB at ff
    smaller["n2"] = {"w": sizes["n2"]["w"], "l": sizes["n2"]["l"] / 2}
    shrunk = pixel.evaluate(corners, tabs, smaller, models)
    for name in points:
        assert shrunk[name]["stage_sigma"]["n2"] == pytest.approx(
            points[name]["stage_sigma"]["n2"] * math.sqrt(2), rel=0.15)


def test_detector_cap_is_the_detector_steps_at_ss(design):
    *_, sizes, _ = design
    record = detector.read(sizes=sizes)
    assert record["bench_corner"] == "ss"
    assert pixel.DETECTOR_CAP == pytest.approx(record["bench_capacitance"], rel=0.02, abs=0)


def test_missing_pelgrom_file_fails(tmp_path):
    with pytest.raises(pelgrom.PelgromError, match="does not exist"):
        pixel.mismatch_models(tmp_path / "absent.json")


# SLOPE OF NODE A AGAINST A SIMULATION
def test_load_slope_agrees_with_simulation(design, tmp_path):
    corners, tabs, models, sizes, points = design
    corner = kit.corner("tt")
    load = sizes["load"]
    step = 0.05
    deck = f"""load slope
{kit.header(corner)}XM7 a a 0 0 sg13_lv_nmos w={load['w']:g}u l={load['l']:g}u ng=1
I1 0 a {pixel.STAGE[3] * math.exp(-step):.6e}
.control
op
let low = v(a)
print low
alter I1 dc = {pixel.STAGE[3] * math.exp(step):.6e}
op
let high = v(a)
print high
.endc
.end
"""
    result = spice.run([spice.Job("slope", deck, ("low", "high"))], root=tmp_path)["slope"]
    simulated = (result["high"] - result["low"]) / (2 * step) * 1e3
    assert points["tt"]["slope_mv"] == pytest.approx(simulated, rel=0.10)


# FOLLOWER BIAS AGAINST A SIMULATION
BIAS_CORNERS = [*kit.read_corners(), pixel.HOT]


def bias_tables(tabs, corner):
    return tabs[pixel.HOT_TABLES if corner is pixel.HOT else corner.name]


def follower_bias_deck(sizes, corner):
    """dap_vref on IREF, mirror 2's VREF sink and the bias diode on VBF that it pulls down, as the cells hold them."""
    sink = next(device for device in cells.mirror_n2(sizes).devices if device.g == "VREF")
    diode = next(device for device in cells.mirror_p1(sizes).devices if device.d == "VBF" and device.g == "VBF")
    devices = (replace(sink, d="vbf", g="vref", s="0", b="0"), replace(diode, d="vbf", g="vbf", s="top", b="top"))
    return f"""follower bias
{kit.header(corner)}{netlist.subckt(cells.reference(sizes))}{devices[0].line()}
{devices[1].line()}
VDD vdd 0 {{vdd}}
Vsense vdd top 0
Xvref 0 vref dap_vref
Iref vdd vref {cells.IREF:g}
.control
op
let sink = i(Vsense)
let vsg = v(vdd) - v(vbf)
print sink vsg
.endc
.end
"""


@pytest.fixture(scope="module")
def bias_runs(design, tmp_path_factory):
    *_, sizes, _ = design
    jobs = [spice.Job(f"bias_{corner.name}", follower_bias_deck(sizes, corner), ("sink", "vsg"))
            for corner in BIAS_CORNERS]
    return spice.run(jobs, root=tmp_path_factory.mktemp("bias"))


# At the sized units the tables give the sink's current within 0.01% of the run at every corner (113.5 nA at
# tt, 102.6 nA at ss, 131.0 nA at ff, 127.6 nA at 1 nA hot), and the diode's VSG within 0.1 mV.
@pytest.mark.parametrize("corner", BIAS_CORNERS, ids=lambda corner: corner.name)
def test_follower_bias_agrees_with_simulation(design, bias_runs, corner):
    _, tabs, _, sizes, points = design
    unit = {key: (value["w"], value["l"]) for key, value in sizes.items()}
    table = bias_tables(tabs, corner)
    sink, vsg = pixel.follower_bias(table[pixel.NMOS], table[pixel.PMOS], unit, corner.vdd)
    simulated = bias_runs[f"bias_{corner.name}"]
    print(f"{corner.name}: sink {sink * 1e9:.2f} nA, VSG {vsg:.4f} V in the sizing; "
          f"{simulated['sink'] * 1e9:.2f} nA, {simulated['vsg']:.4f} V simulated")
    assert sink == pytest.approx(simulated["sink"], rel=0.01)
    assert vsg == pytest.approx(simulated["vsg"], abs=2e-3)
    if corner.name in points:
        assert points[corner.name]["follower_bias"] == pytest.approx(cells.SOURCES * sink)


@pytest.mark.parametrize("name", ["load", "m2_load", "bias"])
def test_follower_bias_refuses_a_missing_unit(design, name):
    _, tabs, _, sizes, _ = design
    unit = {key: (value["w"], value["l"]) for key, value in sizes.items() if key != name}
    with pytest.raises(KeyError, match=name):
        pixel.follower_bias(tabs["tt"][pixel.NMOS], tabs["tt"][pixel.PMOS], unit, 1.0)


@pytest.mark.parametrize("name, size, message", [
    ("load", (2.0, 20.0), "L = 20 is outside the table of sg13_lv_nmos"),
    ("m2_load", (math.nan, 10.0), "W is not a finite number"),
    ("bias", (16.0, 10.0), "W = 16 is outside the table of sg13_lv_pmos"),
])
def test_follower_bias_refuses_a_garbled_unit(design, name, size, message):
    _, tabs, _, sizes, _ = design
    unit = {key: (value["w"], value["l"]) for key, value in sizes.items()}
    unit[name] = size
    with pytest.raises(lookup.QueryError, match=message):
        pixel.follower_bias(tabs["tt"][pixel.NMOS], tabs["tt"][pixel.PMOS], unit, 1.0)
    with pytest.raises(lookup.QueryError, match=message):
        pixel.chain_point(kit.corner("tt"), tabs["tt"], unit, pixel.INPUT)


def test_report_lists_the_follower_bias_at_every_corner(design):
    corners, tabs, models, sizes, points = design
    lines = pixel.report_text(sizes, points, pixel.amplifier_checks(tabs, sizes), models).splitlines()
    assert "| Point | PD (V) | Follower bias (nA) | Follower gain | PD pole (kHz) | Gate bus pole (kHz) | " \
           "Source margin (mV) |" in lines
    for name, point in points.items():
        row = next(line for line in lines if line.startswith(f"| {name}, 10 nA | {point['nodes']['IN']:.3f} |"))
        assert row.split(" | ")[2] == f"{point['follower_bias'] * 1e9:.0f}"


# ENDS OF THE INPUT RANGE
def test_sized_design_keeps_its_headroom_at_the_ends(design):
    *_, points = design
    for point in points.values():
        assert set(point["ends"]) == {"1n", "100n"}
        for end in point["ends"].values():
            assert "failure" not in end and min(end["headroom"].values()) >= pixel.OUTPUT_HEADROOM


# MIRROR 2'S AMPLIFIER AGAINST A SIMULATION
def amplifier_deck(sizes, corner, current):
    known = cells.all_cells(sizes)
    subckts = "".join(netlist.subckt(known[name]) for name in
                      ("dap_mirror_p1", "dap_m1_follower", "dap_mirror_n2", "dap_m2_pair", "dap_mirror_p3", "dap_amp",
                       "dap_load", "dap_vref"))
    return f"""mirror 2 amplifier
{kit.header(corner)}{subckts}VDD VDD 0 {{vdd}}
Xvref 0 VREF dap_vref
Iref VDD VREF {cells.IREF:g}
Xamp VDD 0 IN OUT VREF dap_amp
Vsense OUT A 0
Xload A 0 dap_load
Idet IN 0 {current:g}
.control
op
let gain = i(Vsense) / {current:g}
let vcas = v(xamp.vcas)
let pd = v(IN)
let bus = v(xamp.g1)
print gain vcas pd bus
.endc
.end
"""


@pytest.fixture(scope="module")
def hot_point(design, tmp_path_factory):
    *_, sizes, _ = design
    tabs = pixel.load_tables([kit.corner("tt")])
    unit = {key: (value["w"], value["l"]) for key, value in sizes.items()}
    model = pixel.chain_point(pixel.HOT, tabs[pixel.HOT_TABLES], unit, 1e-9)
    deck = amplifier_deck(sizes, pixel.HOT, 1e-9)
    result = spice.run([spice.Job("hot", deck, ("gain", "vcas", "pd", "bus"))],
                       root=tmp_path_factory.mktemp("hot"))["hot"]
    return model, result


def test_amplifier_output_agrees_with_simulation_at_one_nanoampere_hot(hot_point):
    model, simulated = hot_point
    assert model["nodes"]["vcas"] == pytest.approx(simulated["vcas"], abs=0.01)


def test_follower_places_pd_as_the_simulation_does_at_one_nanoampere_hot(hot_point):
    model, simulated = hot_point
    print(f"PD {model['nodes']['IN']:.4f} V, gate bus {model['nodes']['g1']:.4f} V in the sizing; "
          f"{simulated['pd']:.4f} V and {simulated['bus']:.4f} V simulated")
    assert model["nodes"]["IN"] == pytest.approx(simulated["pd"], abs=0.01)
    assert model["nodes"]["g1"] == pytest.approx(simulated["bus"], abs=0.01)


# Listed miss: the sizing's gain at 1 nA at ff, 0.95 V and 85 C is 63.54, and the schematic gives 66.70. The
# model places VCAS within a few millivolts of the simulation there, but not the few tenths of a millivolt of D4
# above the diode that the triode M4 turns into gain, so the benches and the crossing runs hold that point.
@pytest.mark.xfail(strict=True, reason="sizing reads 63.54 at 1 nA hot, the schematic 66.70")
def test_amplifier_gain_agrees_with_simulation_at_one_nanoampere_hot(hot_point):
    model, simulated = hot_point
    assert model["gain"] == pytest.approx(simulated["gain"], rel=0.03)

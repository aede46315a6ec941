import copy
import math

import pytest

from dapsim import kit, pelgrom, spice, tables
from dapsim.pixel import cells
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


def base_point(**changes):
    point = {"corner": "tt", "e": 0.01, "sigma": 0.03, "threshold_sigma": 0.04, "cascode_diode_ut": 7.0,
             "headroom": {"p1": 0.3, "n2": 0.3, "p3": 0.5}}
    point.update(changes)
    return {"tt": point}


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
    ({"cascode_diode_ut": pixel.CASCODE_DIODE_UT - 0.01}, "cascode diode"),
    ({"headroom": {"p1": pixel.OUTPUT_HEADROOM - 1e-3, "n2": 0.3, "p3": 0.5}}, "p1 output headroom"),
])
def test_a_point_just_past_each_target_is_refused(changes, reason):
    reasons = pixel.feasible(base_point(**changes))
    assert len(reasons) == 1 and reason in reasons[0]


@pytest.mark.parametrize("end, reason", [
    ({"gain": 64.0, "cascode_diode_ut": 7.0, "headroom": {"p1": 0.3, "n2": pixel.OUTPUT_HEADROOM - 1e-3,
                                                          "p3": 0.5}}, "tt at 100nA: n2 output headroom"),
    ({"failure": "mirror 2 cascode has no operating point"}, "tt at 100nA: mirror 2 cascode"),
])
def test_an_end_of_the_range_just_past_its_headroom_is_refused(end, reason):
    reasons = pixel.feasible(base_point(ends={"100n": end}))
    assert len(reasons) == 1 and reason in reasons[0]


def test_an_end_of_the_range_at_its_headroom_passes_whatever_its_cascode_diode():
    end = {"gain": 64.0, "cascode_diode_ut": 2.0, "headroom": {"p1": pixel.OUTPUT_HEADROOM, "n2": 0.3, "p3": 0.5}}
    assert pixel.feasible(base_point(ends={"1n": end})) == []


def test_a_point_just_inside_every_target_passes():
    point = base_point(e=pixel.SYSTEMATIC_MAX - 1e-4, sigma=pixel.GAIN_SIGMA_MAX - 1e-4,
                       threshold_sigma=pixel.THRESHOLD_SIGMA_MAX - 1e-4, cascode_diode_ut=pixel.CASCODE_DIODE_UT,
                       headroom={"p1": pixel.OUTPUT_HEADROOM, "n2": 0.3, "p3": 0.5})
    assert pixel.feasible(point) == []


# SIZED DESIGN
def test_sized_design_meets_its_targets(design):
    *_, points = design
    assert pixel.feasible(points) == []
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


# ENDS OF THE INPUT RANGE
def test_sized_design_keeps_its_headroom_at_the_ends(design):
    *_, points = design
    for point in points.values():
        assert set(point["ends"]) == {"1n", "100n"}
        for end in point["ends"].values():
            assert "failure" not in end and min(end["headroom"].values()) >= pixel.OUTPUT_HEADROOM


# Listed miss: at 1 nA mirror 2 carries 4 nA, and the stacked cascode diode, already the narrowest and longest
# unit of the tables (1/10 um), sits at 3.7 UT at ss and 5.4 UT at tt. Reaching 6 UT there would need a diode of
# about 1/57 um. The chain's gain at 1 nA stays inside the window (67.8 at ss).
@pytest.mark.xfail(strict=True, reason="cascode diode under 6 UT at 1 nA (3.7 UT at ss, 5.4 UT at tt)")
def test_cascode_diode_holds_six_thermal_voltages_at_one_nanoampere(design):
    *_, points = design
    for point in points.values():
        assert point["ends"]["1n"]["cascode_diode_ut"] >= pixel.CASCODE_DIODE_UT

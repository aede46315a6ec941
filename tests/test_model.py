import math
import random
import re

import numpy as np
import pytest

from dapsim import kit, lookup, spice
from dapsim.pixel import benches as netlist
from dapsim.pixel import cells, model
from dapsim.pixel import sizing

LOAD = {"vt0": 0.21, "n": 1.24, "i_s": 2.4e-7, "ut": 0.025865}
UT = 0.025865
POLE_TOLERANCE = 0.3       # relative, fitted PD capacitance against the hand model of PD
GM_TOLERANCE = 0.1         # relative, fitted gm at PD against the hand model
VSG_TOLERANCE = 0.01       # V, fitted PD voltage at 10 nA against the hand model


@pytest.fixture(scope="module")
def fitted(tmp_path_factory):
    """The fit of the extracted cells, run in a folder of its own."""
    runs = tmp_path_factory.mktemp("model_runs")
    sizes = cells.load_sizes()
    cdet = netlist.detector_cap(sizes)
    results = spice.run(model.fit_jobs(model.read_extracted(), cdet), root=runs, processes=4)
    parameters, _ = model.fit(results, runs, cdet)
    return sizes, cdet, parameters


def node_currents(gain, currents, scale=1.0):
    """Node A currents read back through the EKV relation from the voltages of a gain of gain x scale."""
    va = model.ekv_voltage(gain * scale * np.asarray(currents), **LOAD)
    return model.ekv_current(va, **LOAD)


# EKV RELATION

def test_ekv_voltage_and_current_invert_each_other():
    currents = np.geomspace(1e-9, 1e-5, 9)
    assert model.ekv_current(model.ekv_voltage(currents, **LOAD), **LOAD) == pytest.approx(currents, rel=1e-9)


def test_ekv_fit_recovers_its_parameters():
    currents = np.geomspace(5e-8, 1e-5, 40)
    fit = model.fit_ekv(currents, model.ekv_voltage(currents, **LOAD), UT)
    assert fit["vt0"] == pytest.approx(LOAD["vt0"], abs=1e-4)
    assert fit["n"] == pytest.approx(LOAD["n"], rel=1e-3)
    assert math.exp(fit["lis"]) == pytest.approx(LOAD["i_s"], rel=1e-2)


def test_ekv_slope_is_the_derivative():
    current, step = 6.4e-7, 1e-12
    voltage = model.ekv_voltage(np.array([current - step, current + step]), **LOAD)
    assert model.ekv_slope(current, **LOAD) == pytest.approx(2 * step / (voltage[1] - voltage[0]), rel=1e-4)


def test_diode_with_a_slope_of_no_mos_fails():
    currents = np.geomspace(1e-9, 1e-7, 30)
    with pytest.raises(model.ModelError, match="slope factor"):
        model.fit_diode(currents, model.ekv_voltage(currents, 0.3, 5.0, 1e-8, UT), UT)


def test_gain_shape_is_recovered():
    currents = np.geomspace(1e-9, 1e-7, 30)
    x = np.log(currents / 1e-8)
    fit = model.fit_gain(currents, 65 * (1 - 0.004 * x - 0.002 * x * x))
    assert (fit["gain"], fit["ga"], fit["gb"]) == pytest.approx((65, -0.004, -0.002), rel=1e-6)


@pytest.mark.parametrize("span", [(2e-9, 1e-7), (1e-9, 9e-8)])
def test_sweep_short_of_the_fit_range_fails(span):
    currents = np.linspace(*span, 50)
    with pytest.raises(model.ModelError, match="does not span"):
        model.log_points(currents, currents, 1e-9, 1e-7)


@pytest.mark.parametrize("pole", [3e4, 1e5])
def test_bandwidth_is_the_single_pole(pole):
    frequency = np.geomspace(100, 1e8, 301)
    magnitude = 5 / np.sqrt(1 + (frequency / pole) ** 2)
    assert model.bandwidth(frequency, magnitude) == pytest.approx(pole, rel=2e-3)


def test_response_that_never_falls_fails():
    frequency = np.geomspace(100, 1e4, 51)
    with pytest.raises(model.ModelError, match="-3 dB"):
        model.bandwidth(frequency, np.ones_like(frequency))


# KIT CORNERS

def corner_library(tmp_path, nmos=(0.99, 1.2, 0.81), pmos=(0.9, 0.59, 1.24)):
    lines = []
    for process, n_value, p_value in zip(model.PROCESSES, nmos, pmos):
        lines += [f".LIB mos_{process}", f"  .param sg13g2_lv_nmos_dphibo = {n_value}",
                  f"  .param sg13g2_lv_pmos_dphibo = {p_value}", ".ENDL"]
    path = tmp_path / "cornerMOSlv.lib"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_corner_parameters_come_from_each_section(tmp_path):
    values = model.corner_values(corner_library(tmp_path))
    assert values == {"n": (0.99, 1.2, 0.81), "p": (0.9, 0.59, 1.24)}


def test_kit_corner_parameters_are_read():
    values = model.corner_values()
    assert values["n"] == (0.9915, 1.207, 0.8137) and values["p"] == (0.905, 0.5883, 1.235)


@pytest.mark.parametrize("nmos, message", [((0.99, "x", 0.81), "no number"), ((0.99, 0.99, 0.81), "apart")])
def test_garbled_corner_library_fails(tmp_path, nmos, message):
    with pytest.raises(model.ModelError, match=message):
        model.corner_values(corner_library(tmp_path, nmos=nmos))


def test_missing_corner_library_fails(tmp_path):
    with pytest.raises(model.ModelError, match="does not exist"):
        model.corner_values(tmp_path / "absent.lib")


@pytest.mark.parametrize("nodes", [(0.9915, 1.207, 0.8137), (0.905, 0.5883, 1.235)])
def test_interpolation_gives_each_corner_its_own_value(nodes):
    body = model.lagrange("x", nodes)
    for node, expected in zip(nodes, (1.0, 2.0, 3.0)):
        value = eval(body.replace("x", repr(node)), {"tt": 1.0, "ss": 2.0, "ff": 3.0})
        assert value == pytest.approx(expected, abs=1e-4)


# LIMIT

@pytest.mark.parametrize("scale, passes", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_gain_changed_across_the_limit(scale, passes):
    currents = model.BENCH_CURRENTS
    error = model.worst_error(node_currents(64, currents, scale), node_currents(64, currents))
    assert model.meets(error) is passes


@pytest.mark.parametrize("model_values", [(1.0, 1.0, 1.2), (1.2, 1.0, 1.0)])
def test_worst_error_is_the_greatest_in_either_order(model_values):
    assert model.worst_error(model_values, (1.0, 1.0, 1.0)) == pytest.approx(0.2)


@pytest.mark.parametrize("values", [(1.0, float("nan"), 1.0), (1.0, 1.0)])
def test_bad_model_values_fail(values):
    with pytest.raises(model.ModelError):
        model.worst_error(values, (1.0, 1.0, 1.0))


# EXTRACTED RUNS

def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.read_extracted(tmp_path)


def test_truncated_extracted_netlist_fails(tmp_path):
    for cell in model.EXTRACTED:
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell} A B\nX0 A B\n")
    with pytest.raises(model.ModelError, match="no whole subcircuit"):
        model.read_extracted(tmp_path)


def renamed_extraction(source, folder, seed):
    """Copies of the extracted netlists as another extraction run may write them: every piece of an rc net
    renamed, each coupling capacitor hung on a piece of its net drawn at random, and the lines shuffled."""
    generator = random.Random(seed)
    folder.mkdir()
    for cell in model.EXTRACTED:
        lines = (source / f"{cell}.spice").read_text().splitlines()
        pieces = sorted({word for line in lines for word in line.split() if "__" in word})
        names = {piece: f"{piece.split('__')[0]}__n{generator.randrange(10 ** 6)}x{index}"
                 for index, piece in enumerate(pieces)}
        siblings = {}
        for piece in pieces:
            siblings.setdefault(piece.split("__")[0], []).append(piece)
        body = []
        for line in lines:
            if not re.match(r"[XRC]", line):
                continue
            words = line.split()
            if words[0].startswith("C"):
                words[1:3] = [generator.choice(siblings[word.split("__")[0]]) if "__" in word else word
                              for word in words[1:3]]
            body.append(" ".join(names.get(word, word) for word in words))
        generator.shuffle(body)
        head = [line for line in lines if not re.match(r"[XRC]", line) and not line.startswith(".ends")]
        (folder / f"{cell}.spice").write_text("\n".join(head + body + [f".ends {cell}"]) + "\n")
    return folder


def test_fit_does_not_depend_on_the_numbering_of_the_extraction(tmp_path):
    cdet = netlist.detector_cap(cells.load_sizes())
    corners = model.corner_values()
    written, measured = [], []
    for name, folder in (("first", model.EXTRACTED_DIR),
                         ("second", renamed_extraction(model.EXTRACTED_DIR, tmp_path / "renamed", 15))):
        runs = tmp_path / f"runs_{name}"
        results = spice.run(model.fit_jobs(model.read_extracted(folder), cdet), root=runs, processes=4)
        parameters, _ = model.fit(results, runs, cdet)
        paths = model.write_views(parameters, corners, cdet, tmp_path / name, tmp_path / name)
        written.append([path.read_bytes() for path in paths])
        # The sweeps themselves must agree to the last digit, well beneath the written precision.
        measured.append((results, [(runs / table).read_bytes() for table in ("model_tt_room_chain/chain.txt",
                                                                            "model_ac_tt_room_1/ac.txt")]))
    original = (model.EXTRACTED_DIR / "dap_pixel.spice").read_text()
    assert (tmp_path / "renamed" / "dap_pixel.spice").read_text() != original
    assert measured[0] == measured[1]
    assert written[0] == written[1]


def test_missing_sweep_table_fails(tmp_path):
    with pytest.raises(model.ModelError, match="was not written"):
        model.read_table(tmp_path / "chain.txt", 3)


@pytest.mark.parametrize("text", ["1e-9 0.5 1e-9\n" * 8, "1e-9 0.5 1e-9 volts\n" * 8, "1e-9 0.5 1e-9 nan\n" * 8])
def test_garbled_sweep_table_fails(tmp_path, text):
    path = tmp_path / "pixel.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.read_table(path, 2)


def test_fit_without_its_runs_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.fit({}, tmp_path, 2.667e-13)


# WRAPPER AND BENCH TEXT

def sample_parameters():
    grid = {f"{name}_{tag}_{process}": 1.0 for name in model.GRIDDED for tag, _ in model.TEMPERATURES
            for process in model.PROCESSES}
    return {"grid": grid, "shape": {name: 1.0 for name in model.SHAPE}}


def test_wrapper_has_the_pixel_ports_in_order_and_sets_every_model_parameter():
    text = model.wrapper(sample_parameters(), model.corner_values())
    ports = (netlist.CELLS_DIR / "dap_pixel.spice").read_text().splitlines()[1].split()[2:]
    assert f".subckt {model.WRAPPER} {' '.join(ports)}" in text
    declared = set(re.findall(r"(\w+) = ", "\n".join(line for line in (model.VIEWS / "dap_pixel.va").read_text()
                                                          .splitlines() if line.strip().startswith("parameter"))))
    assert declared == set(re.findall(r"(\w+)=", text.split(f".model {model.CARD}")[1]))


def test_benches_print_their_figures_and_hold_both_sides():
    corners = model.corner_values()
    text = model.model_bench(sample_parameters(), corners, 2.667e-13)
    assert "Xpix VDD 0 PD VREF VBP OUT dap_pixel" in text and "Vsense CHAIN LOAD 0" in text
    assert f"Xmod VDD 0 PDM VREFM VBP OUTM {model.WRAPPER}" in text
    for name in ("gain_error", "threshold_error", "gain_error_1n", "threshold_error_100n"):
        assert f"print {name}" in text
    for current in model.BENCH_CURRENTS:
        assert f"alter Irefm dc = {256 * current:g}" in text
    assert "print supply_error" in model.model_supply_bench(sample_parameters(), corners, 2.667e-13)
    assert "print bandwidth_error" in model.model_bandwidth_bench(sample_parameters(), corners, 2.667e-13)
    assert text.rstrip().endswith(".end")


# FIT AGAINST A HAND CALCULATION

# At tt and 10 nA on the sized units the hand model gives PD 0.6554 V under VDD (0.3088 V of input unit and
# 0.3466 V of follower), 255.4 nS at PD (277.9 nS times a follower gain of 0.919), and -22.9 fF at PD (0.3 fF of
# follower gate against 23.2 fF of gate bus lag at a bus pole of 1.75 MHz). The fit of the extraction gives
# 0.6537 V, 250.5 nS and a gain of 64.77, but cpd falls to its bound of 0 fF with a 17% pole residual. Fitted
# without a bound on flat schematic cells, cpd settles at -90 fF with a 16% residual.
def pd_hand_model(fitted):
    sizes, cdet, parameters = fitted
    corner = kit.corner("tt")
    tabs = sizing.load_tables([corner])["tt"]
    unit = {key: (value["w"], value["l"]) for key, value in sizes.items()}
    first = sizing.chain_point(corner, tabs, unit, netlist.INPUT_CURRENT)["first"]
    bus_pole = sizing.corner_point(corner, tabs, sizes, sizing.mismatch_models())["bus_pole"]

    # PD sits the input unit's VSG and the follower's under VDD, and sees the input unit's gm through the follower
    vsg = corner.vdd - first["pd"]
    gm = first["gm_id"] * netlist.INPUT_CURRENT * first["follower_gain"]

    # The follower's well is on G, so only CGD sees PD whole. G lags PD at the gate bus pole, and the input unit's
    # current then reads as a negative capacitance of gm over the bus pole.
    follower = sizes["m1_follower"]
    caps = {name: lookup.lookup(tabs[sizing.PMOS], name, W=follower["w"], L=follower["l"], VGS=first["follower_vsg"],
                                VDS=first["pd"]) for name in ("CGG", "CGD")}
    gate = caps["CGD"] + (caps["CGG"] - caps["CGD"]) * (1 - first["follower_gain"])
    lag = gm / (2 * math.pi * bus_pole)
    cpd = gate - lag

    grid = parameters["grid"]
    diode = (grid["vd_room_tt"], grid["npd_room_tt"], math.exp(grid["lisd_room_tt"]), model.thermal_voltage(27))
    fitted_vsg = model.ekv_voltage(netlist.INPUT_CURRENT, *diode)
    fitted_gm = model.ekv_slope(netlist.INPUT_CURRENT, *diode)
    print(f"PD {fitted_vsg:.4f} V under VDD fitted, {vsg:.4f} V by hand ({first['gate']:.4f} V of input unit, "
          f"{first['follower_vsg']:.4f} V of follower); gm {fitted_gm * 1e9:.1f} nS fitted, {gm * 1e9:.1f} nS by hand "
          f"(follower gain {first['follower_gain']:.3f}); cpd {parameters['shape']['cpd'] * 1e15:.1f} fF fitted, "
          f"{cpd * 1e15:.1f} fF by hand ({gate * 1e15:.1f} fF of follower gate, {lag * 1e15:.1f} fF of bus lag)")
    return {"vsg": (fitted_vsg, vsg), "gm": (fitted_gm, gm), "cpd": (parameters["shape"]["cpd"], cpd),
            "gain": grid["gain_room_tt"]}


def test_pd_node_agrees_with_mirror_one(fitted):
    found = pd_hand_model(fitted)
    assert found["vsg"][0] == pytest.approx(found["vsg"][1], abs=VSG_TOLERANCE)
    assert found["gm"][0] == pytest.approx(found["gm"][1], rel=GM_TOLERANCE)
    assert found["gain"] == pytest.approx(64, rel=0.08)


@pytest.mark.xfail(strict=True, reason="listed miss: the model's three real poles cannot describe the loop "
                                       "through mirror 1's follower, whose gate bus lag reads as -23 fF at PD; the "
                                       "fit holds cpd at its bound of 0 fF with a 17% pole residual")
def test_pd_capacitance_agrees_with_the_follower_loop(fitted):
    found = pd_hand_model(fitted)
    assert found["cpd"][0] == pytest.approx(found["cpd"][1], rel=POLE_TOLERANCE, abs=0)


# WRAPPER IN A PIXEL BENCH

def test_wrapper_drops_into_the_threshold_bench_by_name(tmp_path):
    osdi = kit.ROOT / "build" / "va" / "dap_pixel.osdi"
    wrapper = model.BUILT_VIEWS / f"{model.WRAPPER}.spice"
    for path in (osdi, wrapper):
        if not path.is_file():
            pytest.fail(f"{path} does not exist; run make first")
    bench = (netlist.BENCHES_DIR / "threshold.sp").read_text()
    swapped = bench.replace(" dap_pixel\n", f" {model.WRAPPER}\n")
    assert swapped.count(model.WRAPPER) == 1
    cells_text = "".join((netlist.BUILT_DIR / "cells" / f"{cell}.spice").read_text()
                         for cell in ("dap_load", "dap_vref", "dap_bias"))
    head, control = swapped.split(".control\n", 1)
    deck = (head + cells_text + wrapper.read_text() + f".control\npre_osdi {osdi}\n" + control)
    deck = deck.replace("\n", "\n" + kit.header(kit.corner("tt")), 1)
    ratio = spice.run([spice.Job("wrapper_threshold", deck, ("ratio",))], root=tmp_path)["wrapper_threshold"]["ratio"]
    print(f"threshold of the wrapped model in the threshold bench at tt: {ratio:.4f} of IREF / 256")
    assert ratio == pytest.approx(1, rel=0.1)

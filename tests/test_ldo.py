import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

import numpy as np
import pytest
from scipy.optimize import brentq

from dapsim import kit, netlist, spice, tables
from dapsim.ldo import benches as ldo_benches
from dapsim.ldo import cells as ldo
from dapsim.ldo import sizing

CONFIG = kit.ROOT / "signoff" / "ldo.toml"
# The loop point of the two cross-checks: the light load on the large rail capacitance, where the split
# pole is lowest.
CHECK_POINT = ("tt", 5e-6, 50e-12)


@pytest.fixture(scope="module")
def sized():
    tables.ensure([corner.name for corner in kit.table_corners()])
    return sizing.size()


@pytest.fixture(scope="module")
def views(sized, tmp_path_factory):
    folder = tmp_path_factory.mktemp("ldo")
    sizing.write(*sized, output=folder / "sizing", netlist=folder / "netlist")
    return folder / "netlist"


def ldo_corner(name):
    return kit.corner(name, sizing.LIMITS)


def simulate(views, bench, corner, parameters, root):
    cells = "".join((views / "cells" / f"{name}.spice").read_text() for name in (ldo.CORE, ldo.DIVIDER, ldo.CELL))
    text = (views / "benches" / f"{ldo_benches.PREFIX}{bench}.sp").read_text()
    job = spice.Job(f"{bench}_{corner.name}", netlist.flat_deck(text, corner, cells, parameters))
    return spice.run_one(job, root)


# KIT PASSIVES
def test_passives_match_the_kit_models(tmp_path):
    rsh, density = ldo.sheet_resistance(), ldo.mim_density()
    deck = "\n".join([
        "rppd and cmim at tt", *ldo.model_lines(ldo_corner("tt")), ".temp 27",
        "Xshort a 0 0 rppd w=0.5u l=100u b=0 m=1", "Xlong b 0 0 rppd w=0.5u l=245.88u b=0 m=1",
        "Xcap c 0 cap_cmim w=48.67u l=48.67u m=1", "Xbody e e 0 rppd w=0.5u l=245.88u b=0 m=1",
        "Va a 0 1", "Vb b 0 1", "Vc c 0 dc 0 ac 1", "Ve e 0 dc 0 ac 1",
        ".control", "op", "let r_short = -1 / i(Va)", "let r_long = -1 / i(Vb)", "print r_short", "print r_long",
        "ac lin 1 1meg 1meg", "let c_cap = imag(-i(Vc)) / (2 * pi * 1e6)", "print c_cap",
        "let c_body = imag(-i(Ve)) / (2 * pi * 1e6)", "print c_body", ".endc", ".end", ""])
    values = spice.run_one(spice.Job("passives", deck, ("r_short", "r_long", "c_cap", "c_body")), tmp_path)
    assert ldo.rppd_resistance(0.5, 100, rsh) == pytest.approx(values["r_short"], rel=2e-3)
    assert ldo.rppd_resistance(0.5, 245.88, rsh) == pytest.approx(values["r_long"], rel=2e-3)
    assert ldo.mim_capacitance(48.67, density) == pytest.approx(values["c_cap"], rel=2e-3)
    # both ends of the rppd driven together see the capacitance of both ends to its body
    assert 2 * ldo.rppd_end_capacitance(0.5, 245.88) == pytest.approx(values["c_body"], rel=0.02)


def test_kit_values_come_from_their_sections():
    path = kit.models_dir() / "cornerRES.lib"
    assert ldo.section_value(path, "res_typ", "rsh_rppd") == 260
    assert ldo.section_value(path, "res_bcs", "rsh_rppd") == 234
    assert ldo.section_value(path, "res_wcs", "rsh_rppd") == 286


LIBRARY = ".LIB res_typ\n  .param rsh_rppd  = {value}\n{extra}.ENDL res_typ\n"


@pytest.mark.parametrize("text, message", [
    (None, "does not exist"),
    (LIBRARY.format(value="260.0", extra="").replace("res_typ", "res_bcs"), "no section res_typ"),
    (LIBRARY.format(value="2x0", extra=""), "'2x0' is not a number"),
    (LIBRARY.format(value="-260", extra=""), "not a positive number"),
    (LIBRARY.format(value="260", extra="  .param rsh_rppd = 270\n"), "2 values of rsh_rppd"),
    (LIBRARY.format(value="260", extra="").replace(".param rsh_rppd", ".param rsh_rhigh"), "0 values"),
])
def test_bad_kit_file_fails(tmp_path, text, message):
    path = tmp_path / "cornerRES.lib"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ldo.LdoError, match=message):
        ldo.section_value(path, "res_typ", "rsh_rppd")


def test_resistor_is_split_just_past_the_longest_segment():
    rsh = 260.0
    longest = ldo.rppd_resistance(0.5, ldo.SEGMENT_MAX, rsh)
    assert ldo.segments(longest, 0.5, rsh) == (1, ldo.SEGMENT_MAX)
    count, length = ldo.segments(ldo.rppd_resistance(0.5, ldo.SEGMENT_MAX + 0.02, rsh), 0.5, rsh)
    assert count == 2 and length < ldo.SEGMENT_MAX


def test_resistance_below_the_ends_fails():
    with pytest.raises(ldo.LdoError, match="below the ends"):
        ldo.rppd_length(100.0, 0.5, 260.0)


def test_mim_side_rounds_up_to_the_grid():
    density = 1.5e-15
    exact = ldo.mim_capacitance(40.0, density)
    assert ldo.mim_side(exact, density) == pytest.approx(40.0)
    assert ldo.mim_side(exact * (1 + 1e-6), density) == pytest.approx(40.0 + ldo.GRID)


# CELLS
def sample_sizes():
    return {"pass": {"w": 4.0, "l": 0.13, "count": 2}, "pair": {"w": 4.0, "l": 2.0, "count": 2},
            "load": {"w": 2.0, "l": 4.0, "count": 2}, "output": {"w": 0.5, "l": 8.0, "count": 1},
            "pmirror": {"w": 2.0, "l": 1.0, "count": 1}, "source": {"w": 0.8, "l": 1.0, "count": 1},
            "bias": {"w": 2.0, "l": 4.0, "count": 1}, "tail": {"w": 2.0, "l": 4.0, "count": 4},
            "clampbias": {"w": 0.5, "l": 4.0, "count": 1}, "clampdiode": {"w": 0.5, "l": 8.0, "count": 1},
            "clamp": {"w": 0.5, "l": 4.0, "count": 1},
            "cc": {"w": 40.0, "l": 40.0}, "cff": {"w": 25.77, "l": 25.77},
            "rz": {"w": 0.5, "l": 120.0, "segments": 2}, "divider": {"w": 0.5, "l": 245.88, "segments": 4},
            "lcmfb": {"w": 0.5, "l": 245.88, "segments": 12}, "degeneration": {"w": 0.5, "l": 216.34, "segments": 6},
            "minload": {"w": 0.5, "l": 245.3, "segments": 2}, "ibias": 250e-9}


BIAS = {"ibias": 250e-9, "gate": 50e-9}


def test_cells_hold_only_kit_devices():
    files = ldo.cell_files(sample_sizes())
    assert list(files) == [ldo.CORE, ldo.DIVIDER, ldo.CELL]
    for name, text in files.items():
        lines = text.splitlines()
        assert lines[0].startswith(f"* {name}, generated by dapsim.netlist from dapsim.ldo.cells")
        assert lines[1].split()[:2] == [".subckt", name] and lines[-1] == f".ends {name}"
        for line in lines[2:-1]:
            assert line[0] == "X", line
            model = [word for word in line.split() if "=" not in word][-1]
            assert model in ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim", ldo.CORE, ldo.DIVIDER), line


def test_ports_and_parts():
    files = ldo.cell_files(sample_sizes())
    assert files[ldo.CELL].splitlines()[1] == ".subckt dap_ldo VIN VOUT VREF IBIAS VSS"
    assert "Xcore VIN VOUT VREF FB IBIAS VSS dap_ldo_core" in files[ldo.CELL]
    assert "Xdivider VOUT FB VSS dap_ldo_divider" in files[ldo.CELL]


def test_feedback_turns_the_pass_device_down():
    core = {element.name: element for element in ldo.core(sample_sizes()).devices}
    # FB's side of the pair drives the sink on GATE, the other side the turn device of the pull-up
    assert core["mfb1"].g == "FB" and core["mfb1"].d == core["mla1"].d == core["msink1"].g == "da"
    assert core["mref1"].g == "VREF" and core["mref1"].d == core["mlb1"].d == core["mturn1"].g == "db"
    assert core["msink1"].d == core["msource1"].d == core["mpass1"].g == "GATE"
    assert core["mpass1"].d == "VOUT" and core["mpass1"].s == "VIN"
    assert (core["cc"].plus, core["cc"].minus) == ("cx", "VOUT")


def test_loads_take_their_gates_from_the_middle_of_the_strings():
    core = {element.name: element for element in ldo.core(sample_sizes()).devices}
    assert core["mla1"].g == core["mlb1"].g == "cm"
    assert (core["rca1"].plus, core["rca12"].minus) == ("da", "cm")
    assert (core["rcb1"].plus, core["rcb12"].minus) == ("db", "cm")


def test_pull_up_diode_is_degenerated_and_the_limit_follows_vin():
    core = {element.name: element for element in ldo.core(sample_sizes()).devices}
    assert core["mturn1"].d == core["mdc1"].d == core["mdc1"].g == core["msource1"].g == "dc"
    assert core["mdc1"].s == "sd" and core["mdc1"].b == "VIN"
    assert (core["rdg1"].plus, core["rdg6"].minus) == ("VIN", "sd")
    # the limit's follower sources current into GATE from VIN once GATE falls a diode and a VGS below VIN
    assert (core["mclamp1"].d, core["mclamp1"].g, core["mclamp1"].s) == ("VIN", "cg", "GATE")
    assert (core["mcd1"].s, core["mcd1"].g, core["mcd1"].d) == ("VIN", "cg", "cg")
    assert core["mcb1"].d == "cg" and core["mcb1"].g == "cm"


def test_feed_forward_sits_across_the_upper_string():
    divider = {element.name: element for element in ldo.divider(sample_sizes()).devices}
    assert (divider["cff"].plus, divider["cff"].minus) == ("VOUT", "FB")
    assert divider["rt1"].plus == "VOUT" and divider["rt4"].minus == divider["rb1"].plus == "FB"


@pytest.mark.parametrize("change, message", [
    (lambda sizes: sizes.pop("tail"), "lack tail"),
    (lambda sizes: sizes["pass"].update(count=1.5), "whole count"),
    (lambda sizes: sizes["pair"].update(w=True), "pair is not"),
    (lambda sizes: sizes["rz"].update(l=-1.0), "part rz"),
    (lambda sizes: sizes.pop("lcmfb"), "lack lcmfb"),
    (lambda sizes: sizes["cff"].update(w=0.0), "part cff"),
    (lambda sizes: sizes["degeneration"].update(segments="6"), "part degeneration"),
    (lambda sizes: sizes.update(ibias=float("nan")), "bias current"),
])
def test_bad_sizes_fail(change, message):
    sizes = sample_sizes()
    change(sizes)
    with pytest.raises(ldo.LdoError, match=message):
        ldo.cell_files(sizes)


# BENCHES
def rows():
    data = tomllib.loads(sizing.LIMITS.read_text())["spec"] + tomllib.loads(CONFIG.read_text())["spec"]
    return {row["name"]: row for row in data}


def test_benches_take_exactly_the_parameters_of_their_rows():
    wanted = {}
    for row in rows().values():
        bench = row["figure"].split(".")[0]
        wanted.setdefault(bench, set()).update(set(row.get("at", {})) - {"vdd", "temp"})
    for name, bench in ldo_benches.BENCHES.items():
        used = set(re.findall(r"\{([a-z]+)\}", bench(BIAS)))
        assert "vdd" in used, name
        assert used - {"vdd"} == wanted.get(name, {"iload", "cload"}), name


def test_benches_print_the_figures_of_their_rows():
    for row in rows().values():
        bench, figure = row["figure"].split(".")
        assert f"\nprint {figure}\n" in ldo_benches.BENCHES[bench](BIAS), row["name"]


def test_every_bench_is_built_and_configured():
    configured = {bench["name"]: bench["deck"] for bench in tomllib.loads(CONFIG.read_text())["bench"]}
    assert {name: f"benches/ldo_{name}.sp" for name in ldo_benches.BENCHES if name != "step"} == configured
    makefile = (kit.ROOT / "Makefile").read_text()
    listed = re.search(r"\$\(foreach bench,([\w ]+),build/netlist/benches/ldo_", makefile)[1].split()
    assert listed == list(ldo_benches.BENCHES)
    for bench in ldo_benches.BENCHES.values():
        text = bench(BIAS)
        assert text.splitlines()[0].endswith(ldo_benches.STAMP) and text.rstrip().endswith(".end")


@pytest.mark.parametrize("bias, message", [
    ({"ibias": 250e-9}, "not a table"),
    ({"ibias": 250e-9, "gate": 50e-9, "extra": 1.0}, "not a table"),
    ({"ibias": 250e-9, "gate": 0.0}, "gate = 0.0"),
    ({"ibias": float("nan"), "gate": 50e-9}, "ibias = nan"),
    ({"ibias": 250e-9, "gate": "50n"}, "gate = '50n'"),
])
def test_bad_bench_bias_fails(tmp_path, bias, message):
    with pytest.raises(ldo.LdoError, match=message):
        ldo_benches.write(bias, tmp_path)
    assert not list(tmp_path.iterdir())


def test_biased_loop_draws_the_gate_current_and_breaks_at_fb():
    text = ldo_benches.loop_biased_bench(BIAS)
    assert "\nIgate xcore.GATE 0 5e-08\n" in text
    assert ldo_benches.probe_lines("FB", "FBCORE") in text
    assert text.replace("Igate xcore.GATE 0 5e-08\n", "").split("\n", 1)[1].count("FBCORE") == \
        ldo_benches.loop_bench(BIAS).split("\n", 1)[1].count("FBCORE")


# A loop of known gain: -A0 at X, a pole at 1 kHz, then R2 into FB, which C2 and both loads hold.
KNOWN_LOOP = """E1 n1 0 0 X 1000
R1 n1 n2 1k
C1 n2 0 159.155n
E2 n3 0 n2 0 1
R2 n3 FB 10k
C2 FB 0 20.69p
RL FB 0 100k
RX X 0 50k
"""


def known_loop_gain(frequency):
    s = 2j * math.pi * frequency
    load = 1 / (1 / 100e3 + 1 / 50e3 + s * 20.69e-12)
    return 1000 / (1 + s * 1e3 * 159.155e-9) * load / (10e3 + load)


@pytest.mark.parametrize("node, inner", [("FB", "X"), ("X", "FB")])
def test_probe_measures_a_known_loop(tmp_path, node, inner):
    deck = (f"known loop\n{KNOWN_LOOP}{ldo_benches.probe_lines(node, inner)}.control\n"
            f"{ldo_benches.loop_control(node)}.endc\n.end\n")
    values = spice.run_one(spice.Job(f"known_{node}", deck, ("phase_margin_deg", "ugf_khz")), tmp_path)
    ugf = brentq(lambda frequency: abs(known_loop_gain(frequency)) - 1, 1e3, 1e8)
    margin = 180 + math.degrees(np.angle(known_loop_gain(ugf)))
    assert 40 < margin < 70
    assert values["ugf_khz"] == pytest.approx(ugf / 1e3, rel=0.01)
    assert values["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert values["dc_gain_db"] == pytest.approx(20 * math.log10(abs(known_loop_gain(1.0))), abs=0.05)


# STEP RESPONSE
def first_order(gain=2.0, tau=1e-6, start=1e-6, stop=100e-6, step=1e-9):
    times = np.arange(0, stop, step)
    after = np.clip(times - start, 0, None)
    return times, 1.0 + gain * 1e-3 * np.where(times >= start, 1 - np.exp(-after / tau), 0.0)


def test_closed_loop_of_a_first_order_response():
    times, vout = first_order()
    frequencies = np.array([1e3, 1e5, 1e6])
    response = ldo_benches.closed_loop(times, vout, 1e-6, 1e-3, frequencies)
    expected = 2.0 / (1 + 2j * np.pi * frequencies * 1e-6)
    assert np.allclose(response, expected, rtol=0.01)


@pytest.mark.parametrize("tau, fails", [(13.8e-6, False), (14.4e-6, True)])
def test_unsettled_step_fails_just_past_the_limit(tau, fails):
    # over the last 5% of the record the response moves by 0.96% of its change at 13.8 us and by 1.04% at 14.4 us
    times, vout = first_order(tau=tau, stop=40e-6)
    if fails:
        with pytest.raises(ldo_benches.StepError, match="not settled"):
            ldo_benches.closed_loop(times, vout, 1e-6, 1e-3, [1e3])
    else:
        ldo_benches.closed_loop(times, vout, 1e-6, 1e-3, [1e3])


def test_margin_of_a_known_loop():
    frequencies = np.logspace(2, 8, 1201)
    gain = known_loop_gain(frequencies)
    ugf, margin = ldo_benches.margin(frequencies, gain)
    expected = brentq(lambda frequency: abs(known_loop_gain(frequency)) - 1, 1e3, 1e8)
    assert ugf == pytest.approx(expected, rel=1e-3)
    assert margin == pytest.approx(180 + math.degrees(np.angle(known_loop_gain(expected))), abs=0.1)


@pytest.mark.parametrize("gain", [
    np.array([0.9, 0.5, 0.1]),                 # never above 1
    np.array([5.0, 2.0, 1.5]),                 # never below 1
    np.array([5.0, 0.5, 2.0, 0.5]),            # below 1 twice
])
def test_margin_needs_one_crossing(gain):
    with pytest.raises(ldo_benches.StepError, match="falls through 1"):
        ldo_benches.margin(np.logspace(3, 6, len(gain)), gain.astype(complex))


@pytest.mark.parametrize("text, message", [(None, "does not exist"), ("1 2\n3 x\n", "garbled"),
                                           ("1 2\n" * 10, "10 rows"), ("1 2 3\n" * 200, "3 columns"),
                                           ("1 2\n" * 199 + "1 nan\n", "not finite")])
def test_bad_step_file_fails(tmp_path, text, message):
    path = tmp_path / "step.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ldo_benches.StepError, match=message):
        ldo_benches.read_step(path)


@pytest.mark.parametrize("probe, step, fails", [(80.0, 89.9, False), (80.0, 90.1, True), (90.1, 80.0, True),
                                                (89.9, 80.0, False)])
def test_step_disagreement_just_past_the_limit(probe, step, fails):
    assert (ldo_benches.step_disagreement(probe, step) is not None) == fails


def test_garbled_step_margin_fails():
    with pytest.raises(ldo_benches.StepError, match="not a finite number"):
        ldo_benches.step_disagreement(80.0, float("nan"))


# SIZING
def test_corners_find_their_tables():
    assert [sizing.table_name(corner) for corner in kit.read_corners(sizing.LIMITS)] == ["tt", "ss", "ff"]
    assert sizing.table_name(sizing.HOT_LIGHT) == "ff_hot"
    with pytest.raises(sizing.SizingError, match="process ss at 27 C"):
        sizing.table_name(kit.Corner("slow_room", "ss", 1.2, 27.0))


@pytest.mark.parametrize("values", [{"tt 5 uA 50 pF": 90.5, "ss 5 uA 50 pF": 89.0},
                                    {"ss 5 uA 50 pF": 89.0, "tt 5 uA 50 pF": 90.5}])
def test_worst_picks_the_least_margin_in_either_order(values):
    assert sizing.worst(values) == ("ss 5 uA 50 pF", 89.0)


@pytest.mark.parametrize("values", [{}, {"tt": float("nan")}, {"tt": 80.0, "ss": None}])
def test_worst_of_missing_values_fails(values):
    with pytest.raises(sizing.SizingError):
        sizing.worst(values)


def result_at(margin, headroom):
    point = sizing.Point("tt", ldo_corner("tt"), "tt", 5e-6, 50e-12)
    return {"point": point, "loop": {"phase_margin_deg": margin}, "headroom": headroom}


def test_misses_just_past_each_limit():
    inside = {"sink": 0.2, "source": 0.2, "tail": 0.15, "pair": 0.15}
    assert sizing.misses([result_at(sizing.PHASE_MARGIN_MIN, inside)]) == []
    found = sizing.misses([result_at(sizing.PHASE_MARGIN_MIN - 0.1, inside)])
    assert len(found) == 1 and "phase margin 59.9 deg" in found[0]
    for name, value in (("sink", 0.199), ("source", 0.199), ("tail", 0.149), ("pair", 0.149)):
        found = sizing.misses([result_at(sizing.PHASE_MARGIN_MIN, {**inside, name: value})])
        assert len(found) == 1 and f"{name} headroom {value:.3f} V" in found[0]


@pytest.mark.parametrize("predicted, simulated, count", [
    ({"ugf_hz": 124e3, "phase_margin_deg": 80.0}, {"ugf_hz": 100e3, "phase_margin_deg": 87.9}, 0),
    ({"ugf_hz": 126e3, "phase_margin_deg": 80.0}, {"ugf_hz": 100e3, "phase_margin_deg": 80.0}, 1),
    ({"ugf_hz": 100e3, "phase_margin_deg": 80.0}, {"ugf_hz": 126e3, "phase_margin_deg": 80.0}, 1),
    ({"ugf_hz": 100e3, "phase_margin_deg": 88.1}, {"ugf_hz": 100e3, "phase_margin_deg": 80.0}, 1),
    ({"ugf_hz": 100e3, "phase_margin_deg": 80.0}, {"ugf_hz": 100e3, "phase_margin_deg": 88.1}, 1),
    ({"ugf_hz": 200e3, "phase_margin_deg": 90.0}, {"ugf_hz": 100e3, "phase_margin_deg": 45.0}, 2),
])
def test_prediction_check_just_past_each_limit(predicted, simulated, count):
    assert len(sizing.disagreements(predicted, simulated)) == count


@pytest.mark.parametrize("simulated", [{"phase_margin_deg": 80.0}, {"ugf_hz": 0.0, "phase_margin_deg": 80.0},
                                       {"ugf_hz": 1e5, "phase_margin_deg": "80"}])
def test_prediction_check_of_garbled_figures_fails(simulated):
    with pytest.raises(sizing.SizingError, match="simulated"):
        sizing.disagreements({"ugf_hz": 1e5, "phase_margin_deg": 80.0}, simulated)


def test_resistor_string_holds_a_third_of_its_capacitance():
    part, value, capacitance = sizing.resistor_string(1.5e6, 260.0)
    assert part["segments"] == 12 and value == pytest.approx(1.5e6, rel=2e-3)
    whole = 2 * part["segments"] * ldo.rppd_end_capacitance(part["w"], part["l"])
    assert capacitance == pytest.approx(whole / 3)


def test_output_stage_grows_with_the_error_both_ways(sized):
    sizes, passives, results = sized
    state = next(result for result in results if (result["point"].label, result["point"].iload) == ("tt", 5e-6))
    tabs = {device: tables.load(device, "tt") for device in kit.DEVICES}
    resistors = {"lcmfb": passives["lcmfb_ohm"], "degeneration": passives["degeneration_ohm"]}
    amp, gate = state["amp"], state["pass"]["gate"]
    quiet = sizing.output_stage(tabs, 1.2, gate, sizes, resistors, amp["cm"], amp["delta"])
    # 20 mV at FB moves the pair's difference by about pair_gm times it
    step = state["small_signal"]["pair_gm"] * 0.02
    up = sizing.output_stage(tabs, 1.2, gate, sizes, resistors, amp["cm"], amp["delta"] + step)
    down = sizing.output_stage(tabs, 1.2, gate, sizes, resistors, amp["cm"], amp["delta"] - step)
    assert up["source"] > 10 * quiet["source"] and up["sink"] < quiet["sink"]
    assert down["sink"] > 5 * quiet["sink"] and down["source"] < quiet["source"]


@pytest.mark.parametrize("margins, side", [((59.9, 60.0, 61.0), 1), ((60.0, 59.9, 61.0), 0), ((59.9, 59.95, 60.1), 2)])
def test_compensation_takes_the_least_side_that_holds_the_margin(monkeypatch, sized, margins, side):
    sizes, passives, results = sized
    states = [{key: result[key] for key in ("point", "small_signal")} for result in results]
    calls = iter(margins)
    monkeypatch.setattr(sizing, "least_margin", lambda states, cc, rz: next(calls))
    drawn, values = sizing.choose_compensation(states, ldo.mim_density(), ldo.sheet_resistance())
    assert drawn["cc"]["w"] == sizing.MIM_SIDES[side]


def test_compensation_that_never_holds_the_margin_fails(monkeypatch, sized):
    states = [{key: result[key] for key in ("point", "small_signal")} for result in sized[2]]
    monkeypatch.setattr(sizing, "least_margin", lambda states, cc, rz: sizing.PHASE_MARGIN_MIN - 0.1)
    with pytest.raises(sizing.SizingError, match="no C_c"):
        sizing.choose_compensation(states, ldo.mim_density(), ldo.sheet_resistance())


def test_pull_up_current_agrees_with_a_simulation(sized, views, tmp_path):
    sizes, passives, results = sized
    text = (views / "benches" / "ldo_dc.sp").read_text().replace(
        "print gate_v\n", "print gate_v\nlet pull_up = abs(@n.xldo.xcore.xmsource1.nsg13_lv_pmos[ids])\nprint pull_up\n")
    cells = "".join((views / "cells" / f"{name}.spice").read_text() for name in (ldo.CORE, ldo.DIVIDER, ldo.CELL))
    job = spice.Job("pull_up", netlist.flat_deck(text, ldo_corner("tt"), cells, {"iload": "5u"}), ("pull_up",))
    values = spice.run_one(job, tmp_path)
    # the sizing reads the pull-up with the pair balanced; the simulated loop settles a little off balance
    assert values["pull_up"] == pytest.approx(passives["gate_bias_a"], rel=0.3)


def test_sizing_meets_its_targets(sized):
    sizes, passives, results = sized
    assert sizing.misses(results) == []
    assert len(results) == 3 * 4 + 2
    for result in results:
        assert result["loop"]["phase_margin_deg"] >= sizing.PHASE_MARGIN_MIN
        assert 0.98 < result["vout"] < 1.02
    hot = [result for result in results if result["point"].label == "hot_light"]
    # S1: the amplifier holds the gate above 0.92 V at ff, 1.3 V, 85 C and 5 uA, with its source saturated
    assert all(result["pass"]["gate"] > 0.92 and result["headroom"]["source"] >= sizing.OUTPUT_HEADROOM
               for result in hot)
    assert passives["divider_ohm"] == pytest.approx(1e6, rel=1e-3)


def test_pass_device_has_the_fewest_fingers(sized):
    sizes, passives, results = sized
    fewer = {**sizes["pass"], "count": sizes["pass"]["count"] - 1}
    gates = []
    for result in results:
        point = result["point"]
        if point.iload == max(sizing.LOADS):
            assert result["pass"]["gate"] >= sizing.GATE_MIN
            table = tables.load(sizing.PMOS, point.table)
            gates.append(sizing.pass_device(table, fewer, result["current"], point.corner.vdd, ldo.VOUT)["gate"])
    assert fewer["count"] == 0 or min(gates) < sizing.GATE_MIN


def check_point(results):
    label, iload, cload = CHECK_POINT
    return next(result for result in results
                if (result["point"].label, result["point"].iload, result["point"].cload) == (label, iload, cload))


def test_prediction_agrees_with_the_loop_bench(sized, views, tmp_path):
    label, iload, cload = CHECK_POINT
    values = simulate(views, "loop", ldo_corner(label), {"iload": f"{iload:g}", "cload": f"{cload:g}"}, tmp_path)
    simulated = {"ugf_hz": values["ugf_khz"] * 1e3, "phase_margin_deg": values["phase_margin_deg"]}
    predicted = check_point(sized[2])["loop"]
    assert sizing.disagreements(predicted, simulated) == []


def test_step_response_agrees_with_the_probe(sized, views, tmp_path):
    label, iload, cload = CHECK_POINT
    parameters = {"iload": f"{iload:g}", "cload": f"{cload:g}"}
    probe = simulate(views, "loop", ldo_corner(label), parameters, tmp_path / "loop")
    step = simulate(views, "step", ldo_corner(label), parameters, tmp_path / "step")
    times, vout = ldo_benches.read_step(tmp_path / "step" / f"step_{label}" / "step.txt")
    frequencies = np.logspace(3, 7, 801)
    beta = sizing.feedback(check_point(sized[2])["small_signal"], frequencies)
    _, margin = ldo_benches.step_margin(times, vout, step["step_start"], ldo_benches.REFERENCE_STEP, beta,
                                        frequencies)
    assert ldo_benches.step_disagreement(probe["phase_margin_deg"], margin) is None


def test_feedback_is_a_half_below_the_feed_forward_zero_and_near_one_above():
    small = {"g_top": 2e-6, "g_bottom": 2e-6, "c_ff": 2e-12, "c_fb": 0.1e-12}
    low, high = sizing.feedback(small, [1.0, 1e9])
    assert abs(low - 0.5) < 1e-5 and abs(high) == pytest.approx(2 / 2.1, rel=1e-4)


# STEP ON THE COMMAND LINE
def run_in_copy(tmp_path, *arguments, kit_name=kit.KIT):
    shutil.copytree(kit.ROOT / "dapsim", tmp_path / "dapsim", ignore=shutil.ignore_patterns("__pycache__"))
    (tmp_path / "signoff").mkdir()
    for name in ("pixel.limits.toml", "ldo.limits.toml"):
        shutil.copy(kit.ROOT / "signoff" / name, tmp_path / "signoff")
    environment = dict(os.environ, PDK=kit_name, PDK_ROOT=str(kit.pdk_root()))
    environment.pop("PYTHONPATH", None)
    return subprocess.run([sys.executable, "-m", "dapsim", "size-ldo", *arguments], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_size_ldo_without_tables_refuses(tmp_path):
    done = run_in_copy(tmp_path)
    assert done.returncode == 1
    lines = done.stderr.splitlines()
    assert len(lines) == 1 and "does not exist; run 'python3 -m dapsim tables'" in lines[0], lines
    assert not (tmp_path / "build").exists()


def test_size_ldo_refuses_another_kit(tmp_path):
    done = run_in_copy(tmp_path, kit_name="nokit")
    assert done.returncode == 1
    assert done.stderr.splitlines() == ["dapsim size-ldo: PDK is 'nokit', but dapsim runs only on the ihp-sg13g2 "
                                        "kit; set PDK=ihp-sg13g2 or leave it unset"]


def test_garbled_ldo_limits_fail(tmp_path):
    limits = tmp_path / "ldo.limits.toml"
    limits.write_text(sizing.LIMITS.read_text()[:200] + "\n[[corner\n")
    with pytest.raises(kit.KitError, match="not valid TOML"):
        sizing.points(limits)

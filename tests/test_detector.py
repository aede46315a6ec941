import json

import pytest

import first_cut
from dapsim import kit, spice, tables
from dapsim.pixel import benches as netlist
from dapsim.pixel import detector
from dapsim.pixel import sizing


@pytest.fixture(scope="session")
def computed(tmp_path_factory):
    return detector.compute(first_cut.sizes(), runs=tmp_path_factory.mktemp("detector"))


@pytest.fixture(scope="module")
def window():
    return detector.junctions(detector.diode_library(kit.corner("tt")))


def ac_capacitance(corner, voltages, root):
    """C of ddnwpsub (l = w = 60 um) from the imaginary part of its AC admittance at 1 kHz."""
    models = kit.models_dir()
    lines = [f"ddnwpsub AC capacitance at {corner.name}", f".lib {models / 'cornerDIO.lib'} dio_{corner.process}",
             f".temp {corner.temp:g}", "", "Xwindow pd 0 ddnwpsub l=60u w=60u", "Vpd pd 0 dc 0 ac 1", "",
             ".control"]
    for index, voltage in enumerate(voltages):
        lines += [f"alter Vpd dc = {voltage:.6f}", "ac lin 1 1k 1k",
                  f"let c{index} = -imag(i(Vpd)) / (2 * 3.141592653589793 * 1e3)", f"print c{index}"]
    lines += [".endc", ".end"]
    job = spice.Job(f"detector_ac_{corner.name}", "\n".join(lines) + "\n",
                    tuple(f"c{index}" for index in range(len(voltages))))
    values = spice.run([job], root=root)[job.name]
    return [values[f"c{index}"] for index in range(len(voltages))]


# MODEL FILE
def test_window_terms_are_read_from_the_kit(window):
    terms = {junction.name: junction for junction in window}
    area, corner = terms["doutcaparea"], terms["doutcapcorner"]
    assert area.area == pytest.approx(3600) and area.perimeter == pytest.approx(240)
    assert corner.perimeter == pytest.approx(14.4)
    assert area.parameters["cj"] > 0 and area.parameters["cjsw"] > 0 and corner.parameters["cjsw"] > 0
    assert detector.junction_capacitance(terms["douter"], 0.0, 27.0) == 0


def test_hand_calculation_at_0v(window):
    hand = 70.13e-18 * 3600 + 471.3008e-18 * 240 + 389.8354e-18 * 14.4
    assert hand == pytest.approx(371e-15, abs=0.5e-15)
    assert detector.capacitance(window, 0.0, 27.0) == pytest.approx(hand, rel=1e-6, abs=0)


def test_capacitance_falls_with_reverse_voltage(window):
    values = [detector.capacitance(window, voltage, 27.0) for voltage in (0.0, 0.3, 0.6, 0.9)]
    assert values == sorted(values, reverse=True)


# SECOND COMPUTATION
@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_ac_run_agrees_at_0v_and_at_pd(computed, name, tmp_path):
    corner = kit.corner(name)
    row = computed["corners"][name]
    at_zero, at_pd = ac_capacitance(corner, [0.0, row["pd"]], tmp_path)
    assert row["cdet_0v"] == pytest.approx(at_zero, rel=0.02, abs=0)
    assert row["cdet"] == pytest.approx(at_pd, rel=0.02, abs=0)


@pytest.fixture(scope="module")
def gate_bus(tmp_path_factory):
    """The detector's own PD decks with the gate bus printed as well."""
    devices = detector.input_devices(first_cut.sizes())
    jobs = []
    for corner in kit.read_corners():
        text = detector.pd_deck(corner, devices)
        assert text.count("print vsg pd\n") == 1
        text = text.replace("print vsg pd\n", "let bus = v(g)\nlet vbf = v(vbf)\nprint vsg pd bus vbf\n")
        jobs.append(spice.Job(f"bus_{corner.name}", text, ("vsg", "pd", "bus", "vbf")))
    return spice.run(jobs, root=tmp_path_factory.mktemp("bus"))


def test_pd_deck_holds_the_devices_that_set_pd():
    lines = [device.line() for device in detector.input_devices(first_cut.sizes())]
    assert [line.split()[:5] for line in lines] == [
        ["Xm1a", "pd", "g", "vdd", "vdd"], ["Xm1h1", "g", "g", "vdd", "vdd"], ["Xm1h2", "g", "g", "vdd", "vdd"],
        ["Xm1s1", "g", "vbf", "vdd", "vdd"], ["Xm1s2", "g", "vbf", "vdd", "vdd"], ["Xm1sa", "vbf", "vbf", "vdd", "vdd"],
        ["Xmf", "0", "pd", "g", "g"], ["Xmbn", "vbf", "vref", "0", "0"],
        *[[f"Xm9a{index}", "vref", "vref", "0", "0"] for index in range(1, 5)]]
    text = detector.pd_deck(kit.corner("tt"), detector.input_devices(first_cut.sizes())).splitlines()
    assert "Iref vdd vref 2.56e-06" in text and "Idet pd 0 1e-08" in text
    assert not [line for line in text if "vbp" in line.lower()]


# At the first-cut sizes the run gives G at 0.305 to 0.309 V under VDD and PD at 0.297 to 0.315 V under G.
def test_pd_sits_a_follower_vsg_below_the_gate_bus(computed, gate_bus):
    for name, row in computed["corners"].items():
        vdd = kit.corner(name).vdd
        bus = gate_bus[f"bus_{name}"]
        print(f"{name}: G {vdd - bus['bus']:.4f} V under VDD, PD {bus['bus'] - bus['pd']:.4f} V under G")
        assert row["pd"] == pytest.approx(vdd - row["vsg"], abs=1e-6)
        assert bus["pd"] == pytest.approx(row["pd"], abs=1e-6)
        assert 0.29 < vdd - bus["bus"] < 0.33
        assert 0.27 < bus["bus"] - bus["pd"] < 0.32


# VBF sits where the sizing's follower bias puts it, for the first-cut units as well as the sized ones.
def test_vbf_sits_the_sizing_bias_vsg_below_vdd(gate_bus):
    sizes = first_cut.sizes()
    unit = {key: (value["w"], value["l"]) for key, value in sizes.items()}
    for corner in kit.read_corners():
        _, vsg = sizing.follower_bias(tables.load(sizing.NMOS, corner.name), tables.load(sizing.PMOS, corner.name),
                                      unit, corner.vdd)
        assert corner.vdd - gate_bus[f"bus_{corner.name}"]["vbf"] == pytest.approx(vsg, abs=2e-3)


def test_bench_takes_the_largest_corner(computed):
    rows = computed["corners"]
    assert computed["bench_capacitance"] == max(row["cdet"] for row in rows.values())
    assert rows[computed["bench_corner"]]["cdet"] == computed["bench_capacitance"]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_largest_in_both_orders(order):
    values = {"a": {"cdet": 2.6e-13}, "b": {"cdet": 2.7e-13}}
    assert detector.largest({name: values[name] for name in order}) == "b"


# WRITTEN RESULTS
def test_written_results_are_read_back(computed, tmp_path):
    path = detector.write(computed, tmp_path / "detector.json")
    assert path.read_text().splitlines()[0].startswith('{"generated_by": "dapsim.pixel.detector')
    assert detector.read(path, first_cut.sizes()) == computed
    assert netlist.detector_cap(first_cut.sizes(), path) == computed["bench_capacitance"]
    assert 0.25e-12 < computed["bench_capacitance"] < 0.35e-12


@pytest.mark.parametrize("unit, key", [("p1", "unit"), ("m1_follower", "follower"), ("bias", "bias"),
                                       ("m2_load", "sink"), ("load", "reference")])
def test_results_for_other_input_devices_are_refused(computed, tmp_path, unit, key):
    path = detector.write(computed, tmp_path / "detector.json")
    sizes = first_cut.sizes()
    sizes[unit]["w"] = 3.0
    assert detector.read(path) == computed
    with pytest.raises(detector.DetectorError, match=rf"other inputs \({key}\).*python3 -m dapsim detector"):
        netlist.detector_cap(sizes, path)


def test_results_for_another_input_current_are_refused(computed, tmp_path, monkeypatch):
    path = detector.write(computed, tmp_path / "detector.json")
    monkeypatch.setattr(detector, "INPUT_CURRENT", 20e-9)
    with pytest.raises(detector.DetectorError, match=r"other inputs \(input_current\)"):
        detector.read(path, first_cut.sizes())


# BAD INPUT
def test_missing_results_name_the_step(tmp_path):
    with pytest.raises(detector.DetectorError, match="does not exist; run 'python3 -m dapsim detector'"):
        detector.read(tmp_path / "detector.json")


def test_garbled_results_fail(tmp_path):
    path = tmp_path / "detector.json"
    path.write_text('{"generated_by": "dapsim.detector", "bench_capacitance": ')
    with pytest.raises(detector.DetectorError, match="garbled"):
        detector.read(path)


@pytest.mark.parametrize("value, plausible", [(0.9e-15, False), (1.1e-15, True), (0.9e-9, True), (1.1e-9, False)])
def test_implausible_results_fail(computed, tmp_path, value, plausible):
    path = tmp_path / "detector.json"
    path.write_text(json.dumps({**computed, "bench_capacitance": value}))
    if plausible:
        assert detector.read(path)["bench_capacitance"] == value
    else:
        with pytest.raises(detector.DetectorError, match="not plausible"):
            detector.read(path)


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(detector.DetectorError, match="cornerDIO.lib does not exist"):
        detector.diode_library(kit.corner("tt"), models=tmp_path)


def test_subcircuit_without_end_fails(tmp_path):
    source = kit.models_dir() / "diodes.lib"
    broken = tmp_path / "diodes.lib"
    broken.write_text(source.read_text().replace(".ends ddnwpsub", ""))
    with pytest.raises(detector.DetectorError, match="ddnwpsub is missing or has no .ends"):
        detector.junctions(broken)


def test_unknown_name_in_model_fails(tmp_path):
    source = kit.models_dir() / "diodes.lib"
    broken = tmp_path / "diodes.lib"
    broken.write_text(source.read_text().replace("+cj=70.13e-18", "+cj='70.13e-18*nokit_scale'"))
    with pytest.raises(detector.DetectorError, match="unknown name 'nokit_scale'"):
        detector.junctions(broken)


def test_forward_bias_fails(window):
    with pytest.raises(detector.DetectorError, match="forward"):
        detector.capacitance(window, -0.01, 27.0)

import math
import tomllib

import pytest

from dapsim import deck, kit, spice
from dapsim.pixel import benches as netlist
from dapsim.pixel import cells, model
from dapsim.pixel import sizing as pixel

CONFIG = kit.ROOT / "signoff" / "pixel.toml"
POLE_TOLERANCE = 0.3       # relative, simulated bandwidth against the hand-calculated PD pole
CROSSING_TOLERANCE = 0.05  # relative, mirror 1's loop crossing at 10 nA against the sizing's PD pole
MARGIN_TOLERANCE = 5.0     # deg, that loop's phase margin against the PD and gate bus poles alone
RESOLUTION = 1e-3          # relative, threshold of the bench's sweep against a 1 pA sweep
SENSE_TOLERANCE = 0.01     # relative, gain at the pixel's ports against a sense source on its own load
EDGE = 2e-3                # V, sweep ends placed this far either side of the VREF crossing
PEAK_LIMIT = 0.1           # dB, node A above its low-frequency level in the bandwidth bench
PIXEL = ["VDD VDD 0 {vdd}", "Vshared SHARED 0 {vdd}", "Xpix VDD 0 PD VREF VBP OUT dap_pixel",
         "Xvref 0 VREF dap_vref", "Xbias SHARED VBP dap_bias",
         "Iref SHARED VREF 2.56e-06", "Ibias VBP 0 1e-07"]
REFERENCE = ["Xvref 0 VREF dap_vref", "Iref VDD VREF 2.56e-06"]
SOURCES = {
    "gain": ["VDD VDD 0 {vdd}", *REFERENCE, "Xamp VDD 0 IN OUT VREF dap_amp", "Idet IN 0 1e-08",
             "dc Idet 1e-07 1e-09 -1e-09", "let gain = i(Vsense)[90] / 1e-08", "let gain_3n = i(Vsense)[97] / 3e-09",
             "let gain_30n = i(Vsense)[70] / 3e-08"],
    "powerup": ["VDD VDD 0 pwl(0 0 1e-05 {vdd})", *REFERENCE, "Xamp VDD 0 IN OUT VREF dap_amp", "Idet IN 0 1e-09",
                "alter Idet dc = 1e-08"],
    "threshold": PIXEL + ["Idet PD 0 1e-08", "dc Idet 2.5e-08 4e-09 -1e-11"],
    "bandwidth": PIXEL + ["Idet PD 0 dc 1e-08 ac 1", "ac dec 100 1 100meg"],
    "supply": PIXEL + ["Idet PD 0 1e-08", "op"],
    "pixel_gain": ["VDD VDD 0 {vdd}", "Vshared SHARED 0 {vdd}", "Xpix VDD 0 PD VREF VBP OUT dap_pixel",
                   "Vsweep VREF 0 0.2", "Xbias SHARED VBP dap_bias", "Ibias VBP 0 1e-07", "Idet PD 0 1e-08",
                   "Vcurve VREF CURVE 0", "Xcurve CURVE 0 dap_load", "dc Vsweep 0.2 0.45 0.0001",
                   "let gain = load_current / 1e-08"],
    "m2_loop": ["VDD VDD 0 {vdd}", *REFERENCE, "Vsense OUT A 0", "Xload A 0 dap_load", "Idet IN 0 1e-09"],
    "m1_loop": ["VDD VDD 0 {vdd}", *REFERENCE, "Vsense OUT A 0", "Xload A 0 dap_load", "Idet IN 0 1e-09"],
}
AMP_BENCHES = ("gain", "powerup", "m2_loop", "m1_loop")
PIXEL_LOAD = "Xxload A VSS dap_load"


@pytest.fixture(scope="module")
def design():
    """The sizes and bench capacitance that the build holds."""
    sizes = cells.load_sizes()
    return sizes, netlist.detector_cap(sizes)


@pytest.fixture
def built(design, tmp_path):
    sizes, cdet = design
    folder = tmp_path / "netlist"
    netlist.write(cells.all_cells(sizes), cdet, folder / "cells", folder / "benches")
    return folder


@pytest.fixture(scope="module")
def tt_point(design):
    """The sizing's point at tt, with the bench's C_det in place of its own."""
    sizes, cdet = design
    tabs = pixel.load_tables([kit.corner("tt")])
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(pixel, "DETECTOR_CAP", cdet)
        return pixel.corner_point(kit.corner("tt"), tabs["tt"], sizes, pixel.mismatch_models())


@pytest.fixture(scope="module")
def pixel_gain(design, tmp_path_factory):
    """The built netlist, and the pixel_gain bench at tt on the schematic, read at the ports and through a sense
    source on the pixel's own load."""
    sizes, cdet = design
    folder = tmp_path_factory.mktemp("pixel_gain") / "netlist"
    netlist.write(cells.all_cells(sizes), cdet, folder / "cells", folder / "benches")
    ports = run(folder, "pixel_gain", "tt", ("gain", "node_a"))
    sense = run(folder, "pixel_gain", "tt", ("gain",), sensed)["gain"]
    return folder, ports, sense


def run(built, bench, corner, expect, edit=None):
    path = deck.write(bench, corner, netlist_dir=built, decks_dir=built.parent / "decks")
    text = path.read_text() if edit is None else edit(path.read_text())
    return spice.run([spice.Job(f"{bench}_{corner}", text, expect)], root=built.parent / "runs")[f"{bench}_{corner}"]


def sweep(low, high, step):
    """The threshold sweep replaced by one from high down to low."""
    start, stop, pitch = netlist.THRESHOLD_SWEEP
    line = f"dc Idet {stop:g} {start:g} {-pitch:g}"

    def edit(text):
        assert text.count(line) == 1
        return text.replace(line, f"dc Idet {high:g} {low:g} {-step:g}")
    return edit


def vref_sweep(low, high, step=netlist.VREF_SWEEP[2]):
    line = "\ndc Vsweep {:g} {:g} {:g}\n".format(*netlist.VREF_SWEEP)

    def edit(text):
        assert text.count(line) == 1
        return text.replace(line, f"\ndc Vsweep {low:g} {high:g} {step:g}\n")
    return edit


def sensed(text):
    """The same deck with a 0 V source between node A and the pixel's own load, read at one operating point."""
    assert text.count(f"\n{PIXEL_LOAD}\n") == 1
    text = text.replace(f"\n{PIXEL_LOAD}\n", "\nVsense A SENSE 0\nXxload SENSE VSS dap_load\n")
    head, _, _ = text.partition("\n.control\n")
    return f"{head}\n.control\nop\nlet gain = i(v.xpix.vsense) / {netlist.INPUT_CURRENT:g}\nprint gain\n.endc\n.end\n"


def rows():
    specs = []
    for path in (kit.LIMITS, CONFIG):
        specs += tomllib.loads(path.read_text()).get("spec", [])
    return specs


# BENCH TEXT

def test_a_gain_read_off_the_sweep_is_refused():
    ends = netlist.RANGE_ENDS
    try:
        netlist.RANGE_ENDS = (("gain_half", 2.5e-9),)
        with pytest.raises(ValueError, match="not a point of the gain sweep"):
            netlist.gain_reads()
    finally:
        netlist.RANGE_ENDS = ends


@pytest.mark.parametrize("bench", sorted(SOURCES))
def test_bench_holds_its_sources(bench, design):
    lines = netlist.BENCHES[bench](design[1]).splitlines()
    node = "IN" if bench in AMP_BENCHES else "PD"
    for line in SOURCES[bench] + [f"Cdet {node} 0 {design[1]:.4g}"]:
        assert line in lines, line
    assert lines[0].startswith(f"{bench} bench, generated by dapsim.netlist") and lines[-1] == ".end"


# The comparator's units kick VBP when OUT moves, so the follower's bias must not come from it.
@pytest.mark.parametrize("bench", AMP_BENCHES)
def test_amp_benches_bias_the_follower_from_vref_alone(bench, design):
    lines = [line for line in netlist.BENCHES[bench](design[1]).splitlines() if not line.startswith("*")]
    assert not [line for line in lines if "VBP" in line.upper().split() or "dap_bias" in line.split()]
    assert [line.split()[0] for line in lines if "VREF" in line.split()[1:-1]] == \
        ["Xvref", "Iref", "Xamp" if bench in ("gain", "powerup") else "Xx2"]


def test_only_the_pixel_hangs_on_vdd(design):
    lines = netlist.supply_bench(design[1]).splitlines()
    on_vdd = [line.split()[0] for line in lines if not line.startswith("*") and "VDD" in line.split()[1:-1]]
    assert on_vdd == ["VDD", "Xpix"]
    assert "let idd_ua = -i(VDD) * 1e6" in lines


def test_every_figure_is_printed(design):
    figures = [row["figure"].split(".") for row in rows() if row["figure"].split(".")[0] in netlist.BENCHES]
    assert {bench for bench, _ in figures} == set(netlist.BENCHES)
    assert {"gain_3n", "gain_30n", "ratio", "f3db_khz", "idd_ua"} <= {name for _, name in figures}
    for bench, name in figures:
        assert f"print {name}" in netlist.BENCHES[bench](design[1]).splitlines(), f"{bench}.{name}"


def test_vref_is_driven_by_the_sweep_alone(design):
    lines = netlist.pixel_gain_bench(design[1]).splitlines()
    on_vref = [line.split()[0] for line in lines if not line.startswith("*") and "VREF" in line.split()[1:-1]]
    assert on_vref == ["Xpix", "Vsweep", "Vcurve"]
    assert not [line for line in lines if line.startswith(("Xvref", "Iref"))]


def amp_lines(sizes, edit):
    """The bench lines that place the cells of dap_amp with its nets, each changed by edit(instance, nets)."""
    amp = cells.amp(sizes)
    top = dict(zip(amp.ports, ("VDD", "0", "IN", "OUT", "VREF"), strict=True))
    lines = []
    for instance in amp.instances:
        nets = [top.get(net, net) for net in instance.nets]
        edit(instance, nets)
        lines.append(f"X{instance.name} {' '.join(nets)} {instance.cell}")
    return lines, {instance.cell for instance in amp.instances}


def test_loop_bench_breaks_d4_at_the_pair_alone(design):
    sizes, cdet = design
    gate = cells.mirror2_pair(sizes).ports.index("D4")

    def edit(instance, nets):
        if instance.cell == "dap_m2_pair":
            assert nets[gate] == "d4"
            nets[gate] = "d4_gate"
    expected, names = amp_lines(sizes, edit)

    lines = netlist.m2_loop_bench(cdet).splitlines()
    placed = [line for line in lines if line.startswith("X") and line.split()[-1] in names]
    assert placed == expected
    assert [line.split()[0] for line in lines if "d4_gate" in line.split()] == ["Xxpair", "Vprobe"]
    assert "Vprobe d4 d4_gate dc 0 ac 1" in lines and "Iprobe 0 d4 dc 0 ac 0" in lines


def test_loop_bench_probes_both_currents(design):
    lines = netlist.m2_loop_bench(design[1]).splitlines()
    for suffix, current, plot in (("1n", "1e-09", 1), ("100n", "1e-07", 3)):
        at = lines.index(f"alter Idet dc = {current}")
        assert lines[at:].index(f"let a = ac{plot}.v(d4)") < lines[at:].index(f"print phase_margin_{suffix}")
        for figure in ("dc_gain_db", "ugf_khz", "phase_margin"):
            assert f"print {figure}_{suffix}" in lines
    assert lines.count("ac dec 100 1 1e+09") == 4
    assert netlist.BENCHES["m2_loop"] is netlist.m2_loop_bench


def test_m1_loop_bench_breaks_the_gate_bus_at_the_follower_alone(design):
    sizes, cdet = design
    source = cells.follower(sizes).ports.index("G")

    def edit(instance, nets):
        if instance.cell == "dap_m1_follower":
            assert nets[source] == "g1"
            nets[source] = "g1d"
    expected, names = amp_lines(sizes, edit)

    lines = netlist.m1_loop_bench(cdet).splitlines()
    placed = [line for line in lines if line.startswith("X") and line.split()[-1] in names]
    assert placed == expected
    circuit = [line.split() for line in lines if not line.startswith("*")]
    assert [words[0] for words in circuit if "g1d" in words] == ["Xxf", "Vprobe", "Iprobe"]
    assert [words[0] for words in circuit if "g1" in words] == ["Xx1", "Vprobe"]
    assert "Vprobe g1d g1 dc 0 ac 1" in lines and "Iprobe 0 g1d dc 0 ac 0" in lines


def test_m1_loop_bench_probes_both_currents(design):
    lines = netlist.m1_loop_bench(design[1]).splitlines()
    for suffix, current, plot in (("1n", "1e-09", 1), ("100n", "1e-07", 3)):
        at = lines.index(f"alter Idet dc = {current}")
        assert lines[at:].index(f"let a = ac{plot}.v(g1d)") < lines[at:].index(f"print phase_margin_{suffix}")
        assert f"let c = ac{plot + 1}.v(g1d)" in lines[at:]
        for figure in ("dc_gain_db", "ugf_khz", "phase_margin"):
            assert f"print {figure}_{suffix}" in lines
    assert lines.count("ac dec 100 1 1e+09") == 4 and "v(d4)" not in " ".join(lines)
    assert netlist.BENCHES["m1_loop"] is netlist.m1_loop_bench


def test_configuration_runs_every_bench():
    # The model benches are written by dapsim.pixel.model, because they hold the fitted parameters.
    entries = tomllib.loads(CONFIG.read_text())["bench"]
    assert {entry["name"]: entry["deck"] for entry in entries} == {
        **{name: f"benches/{name}.sp" for name in netlist.BENCHES},
        **{name: f"benches/{name}.sp" for name in model.BENCHES}}


# SIMULATION

def peak(text):
    """The same deck, printing how far node A rises above its low-frequency level as well."""
    assert text.count("print f3db_khz\n") == 1
    return text.replace("print f3db_khz\n", "let peak_db = vecmax(vdb(xpix.A)) - vdb(xpix.A)[0]\n"
                        "print f3db_khz peak_db\n")


# With the follower's sources on VBP, the comparator's kick on VBP reached mirror 1's gates and node A peaked by
# 4.8 dB near 100 kHz. Biased from VREF it does not peak at all, and the -3 dB point is 134 kHz at tt against a
# PD pole of 130 kHz.
def test_bandwidth_agrees_with_the_pd_pole(design, built, tt_point):
    pole = tt_point["pd_pole"]
    result = run(built, "bandwidth", "tt", ("f3db_khz", "peak_db"), peak)
    simulated = result["f3db_khz"] * 1e3
    print(f"f3db {simulated / 1e3:.2f} kHz, peak {result['peak_db']:.2f} dB, PD pole {pole / 1e3:.2f} kHz "
          f"(C_det {design[1] * 1e15:.1f} fF, follower gain {tt_point['follower_gain']:.3f})")
    assert simulated == pytest.approx(pole, rel=POLE_TOLERANCE)
    assert result["peak_db"] < PEAK_LIMIT


def test_m1_loop_crosses_at_the_pd_pole(design, built, tt_point, monkeypatch):
    monkeypatch.setattr(netlist, "LOOP_CURRENTS", (("10n", netlist.INPUT_CURRENT),))
    (built / "benches" / "m1_loop.sp").write_text(netlist.m1_loop_bench(design[1]))
    result = run(built, "m1_loop", "tt", ("ugf_khz_10n", "phase_margin_10n"))
    crossing, margin = result["ugf_khz_10n"] * 1e3, result["phase_margin_10n"]
    pd_pole, bus_pole = tt_point["pd_pole"], tt_point["bus_pole"]
    expected = 90 - math.degrees(math.atan(pd_pole / bus_pole))
    print(f"m1 loop at 10 nA: crossing {crossing / 1e3:.1f} kHz, margin {margin:.1f} deg; PD pole "
          f"{pd_pole / 1e3:.1f} kHz, gate bus pole {bus_pole / 1e3:.0f} kHz, margin {expected:.1f} deg")
    assert crossing == pytest.approx(pd_pole, rel=CROSSING_TOLERANCE)
    assert margin == pytest.approx(expected, abs=MARGIN_TOLERANCE)


def test_threshold_sweep_resolves_the_crossing(built):
    ratio = run(built, "threshold", "tt", ("ratio",))["ratio"]
    crossing = ratio * cells.IREF / 256
    fine = run(built, "threshold", "tt", ("ratio",), sweep(0.98 * crossing, 1.02 * crossing, 1e-12))["ratio"]
    assert ratio == pytest.approx(fine, rel=RESOLUTION)


def test_crossing_just_past_the_sweep_fails(built):
    crossing = run(built, "threshold", "tt", ("ratio",))["ratio"] * cells.IREF / 256
    assert run(built, "threshold", "tt", ("ratio",), sweep(4e-9, 1.002 * crossing, 1e-11))["ratio"] > 0
    with pytest.raises(spice.SpiceError):
        run(built, "threshold", "tt", ("ratio",), sweep(4e-9, 0.998 * crossing, 1e-11))


def test_pixel_gain_agrees_with_a_sense_source_on_the_load(pixel_gain):
    _, ports, sense = pixel_gain
    print(f"gain at 10 nA, tt, schematic: {ports['gain']:.4f} at the ports, {sense:.4f} through the sense source "
          f"({(ports['gain'] / sense - 1) * 100:+.3f}%), crossing at {ports['node_a'] * 1e3:.2f} mV")
    assert ports["gain"] == pytest.approx(sense, rel=SENSE_TOLERANCE)


@pytest.mark.parametrize("fault, old, new", [
    ("swapped sense", "Vcurve VREF CURVE 0", "Vcurve CURVE VREF 0"),
    ("two loads on the curve", "Xcurve CURVE 0 dap_load", "Xcurve CURVE 0 dap_load\nXcurve2 CURVE 0 dap_load"),
])
def test_comparison_catches_a_faulty_bench(pixel_gain, fault, old, new):
    folder, ports, sense = pixel_gain
    narrow = vref_sweep(ports["node_a"] - 5 * EDGE, ports["node_a"] + 5 * EDGE)

    def edit(text):
        assert text.count(f"\n{old}\n") == 1
        return narrow(text.replace(f"\n{old}\n", f"\n{new}\n"))
    faulty = run(folder, "pixel_gain", "tt", ("gain",), edit)["gain"]
    assert faulty != pytest.approx(sense, rel=SENSE_TOLERANCE), fault


def test_vref_sweep_resolves_the_crossing(pixel_gain):
    folder, ports, _ = pixel_gain
    fine = run(folder, "pixel_gain", "tt", ("gain",),
               vref_sweep(ports["node_a"] - EDGE, ports["node_a"] + EDGE, 1e-6))["gain"]
    assert ports["gain"] == pytest.approx(fine, rel=RESOLUTION)


@pytest.mark.parametrize("low, high, passes", [
    (-EDGE, EDGE, True),
    (EDGE, 2 * EDGE, False),
    (-2 * EDGE, -EDGE, False),
])
def test_vref_crossing_just_past_the_sweep_fails(pixel_gain, low, high, passes):
    folder, ports, _ = pixel_gain
    edit = vref_sweep(ports["node_a"] + low, ports["node_a"] + high)
    if passes:
        gain = run(folder, "pixel_gain", "tt", ("gain",), edit)["gain"]
        assert gain == pytest.approx(ports["gain"], rel=RESOLUTION)
    else:
        with pytest.raises(spice.SpiceError):
            run(folder, "pixel_gain", "tt", ("gain",), edit)


# PARSED OUTPUT

OUTPUT = """No. of Data Rows : 801
f3db                =  7.342763e+04
f3db_khz = 7.342763e+01
Note: Simulation executed from .control section
"""


def test_printed_figure_is_read():
    assert spice.parse(OUTPUT, ("f3db_khz",))["f3db_khz"] == 73.42763


@pytest.mark.parametrize("old, new, message", [
    ("f3db_khz = 7.342763e+01", "f3db_khz = 7.34x763e+01", "not a number"),
    ("f3db_khz = 7.342763e+01", "f3db_khz = nan", "nan"),
    ("f3db_khz = 7.342763e+01", "f3db_khz 7.342763e+01", "unparsed line"),
    ("f3db_khz = 7.342763e+01\n", "", "missing values f3db_khz"),
    ("f3db                =  7.342763e+04", " meas ac f3db when vdb(a)=-1.4e+02 fall=1 failed!", "failed"),
])
def test_garbled_or_missing_figure_fails(old, new, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.parse(OUTPUT.replace(old, new), ("f3db_khz",))

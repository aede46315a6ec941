import math
import sys

from .. import kit, netlist
from . import cells as cell_defs
from . import detector

CELLS_DIR, BENCHES_DIR, BUILT_DIR = netlist.CELLS_DIR, netlist.BENCHES_DIR, netlist.BUILT_DIR
STAMP = netlist.stamp("dapsim.pixel.benches")
CELLS = "dapsim.pixel.cells"
INPUT_CURRENT = 10e-9
RANGE_ENDS = (("gain_1n", 1e-9), ("gain_3n", 3e-9), ("gain_30n", 30e-9), ("gain_100n", 100e-9))
GAIN_SWEEP = (100e-9, 1e-9, 1e-9)           # A, start, stop and step of the sweep down the range
# A 10 pA step holds the interpolated crossing within 0.05% of 10 nA even where OUT switches inside one step.
THRESHOLD_SWEEP = (4e-9, 25e-9, 10e-12)      # A, start, stop and step
# OUT swings over about 0.4 mV of VREF, and a 0.1 mV step holds the gain within 0.1% of a 1 uV sweep.
VREF_SWEEP = (0.2, 0.45, 1e-4)               # V, start, stop and step
# The 1 nA pole is near 7 kHz, so the read waits many of its time constants after the ramp.
POWERUP = (10e-6, 490e-6)                    # s, VDD ramp and the wait after it
POWERUP_CURRENTS = (("gain_1n", 1e-9), ("gain_10n", 10e-9))
# The inner nodes of mirror 2's series stacks can stall the operating point at the default tolerance (a
# mismatch sample of the threshold bench at ss did, and the model bench at ff at 1e-4), and the tighter one
# converges. The defaults of 1 pA for abstol and 1 pS for gmin are 0.1% of the 1 nA input on every node. With
# them, two extractions of one layout, which number the nets differently, took different paths to the
# operating point and put the model bench's 1 nA crossing at ff 1.9% apart (0.9694 and 0.9876 nA) and two
# threshold samples' crossings 0.15% and 0.16% apart. At 1 fA, 1 fS and a sweep vntol of 1 nV every figure of the pixel
# benches, with all 40 samples of the gain and threshold benches at tt, ss and ff, agreed within 2e-4 of its
# value between the two.
TOLERANCE = "option reltol=1e-5 abstol=1e-15 gmin=1e-15"
# DC sweeps of the pixel run at a vntol of 1 nV, so that a sweep does not drift from the operating point along
# the way. Operating points stay at the default, where one of the prediction step's gain decks met a singular
# matrix at 1 nV.
SWEEP_TOLERANCE = "option vntol=1e-9\n"
LOOP_CURRENTS = (("1n", 1e-9), ("100n", 100e-9))
# Where dap_amp stands without the pixel, the shared reference cell gives the VREF that biases its follower.
REFERENCE = f"Xvref 0 VREF dap_vref\nIref VDD VREF {cell_defs.IREF:g}"
LOOP_SWEEP = (1, 1e9)                        # Hz, start and stop at 100 points a decade


def cell_file(cell):
    return netlist.cell_file(cell, CELLS)


def detector_cap(sizes, path=None):
    """The detector step's bench capacitance, refused when it was made for other sizes."""
    return float(detector.read(path, sizes)["bench_capacitance"])


def gain_bench(cdet, current=INPUT_CURRENT):
    return f"""gain bench, {STAMP}
* dap_amp into dap_load through a 0 V sense source, detector as 10 nA with its window capacitance
* dap_pixel joins them inside, so the chain's current reaches no port of the pixel and is measured here
* and again at 1, 3, 30 and 100 nA over the input range

VDD VDD 0 {{vdd}}
{REFERENCE}
Xamp VDD 0 IN OUT VREF dap_amp
Vsense OUT A 0
Xload A 0 dap_load
Idet IN 0 {current:g}
Cdet IN 0 {cdet:.4g}

.control
{TOLERANCE}
{gain_reads()}.endc
.end
"""


def gain_reads():
    """The chain's gain at 10 nA and at the ends of the range, read from one DC sweep down from 100 nA.

    An operating point from ngspice's own start at 10 nA, or at 1 nA, found none at three extracted mismatch
    samples (tt, ss and ff), where the transient fallback left mirror 1 off. The sweep starts where the input
    sits well inside its range and carries each point on to the next."""
    start, stop, step = GAIN_SWEEP
    lines = [f"{SWEEP_TOLERANCE}dc Idet {start:g} {stop:g} {-step:g}"]
    for name, current in (("gain", INPUT_CURRENT), *RANGE_ENDS):
        index = round((start - current) / step)
        if not math.isclose(start - index * step, current, rel_tol=1e-9):
            raise ValueError(f"{current:g} A is not a point of the gain sweep")
        lines += [f"let {name} = i(Vsense)[{index}] / {current:g}", f"print {name}"]
    return "\n".join(lines) + "\n"


def pixel_circuit(cdet, source, reference=None):
    """dap_pixel with the detector source given as its value text. The shared reference and bias cells and IREF
    hang on a supply of their own, so that VDD carries the pixel's current alone. A reference text puts a source
    of that value on VREF in place of dap_vref and IREF."""
    if reference is None:
        vref, iref = ["Xvref 0 VREF dap_vref"], [f"Iref SHARED VREF {cell_defs.IREF:g}"]
    else:
        vref, iref = [f"Vsweep VREF 0 {reference}"], []
    lines = ["VDD VDD 0 {vdd}", "Vshared SHARED 0 {vdd}", "Xpix VDD 0 PD VREF VBP OUT dap_pixel", *vref,
             "Xbias SHARED VBP dap_bias", *iref, f"Ibias VBP 0 {cell_defs.IBIAS:g}", f"Idet PD 0 {source}",
             f"Cdet PD 0 {cdet:.4g}"]
    return "\n".join(lines) + "\n"


def pixel_bench(name, comment, cdet, source, control, reference=None, extra=""):
    """A bench of dap_pixel: title, comment lines, the circuit, any extra devices and its control lines."""
    return f"""{name} bench, {STAMP}
* {comment}

{pixel_circuit(cdet, source, reference)}{extra}
.control
{TOLERANCE}
{control}
.endc
.end
"""


def threshold_bench(cdet, sweep_tolerance=SWEEP_TOLERANCE):
    # The sweep runs down from the top, because at 4 nA one extracted mismatch sample at fs found no operating
    # point from ngspice's own start. Down from 25 nA it did, and another sample crossed at the same current.
    low, high, step = THRESHOLD_SWEEP
    comment = "detector current swept down until OUT crosses half the supply, as a ratio to IREF / 256"
    return pixel_bench("threshold", comment, cdet, f"{INPUT_CURRENT:g}", f"""{sweep_tolerance}dc Idet {high:g} {low:g} {-step:g}
let half = v(VDD)[0] / 2
meas dc crossing when v(OUT)=$&half fall=1
let ratio = crossing / {cell_defs.IREF / 256:g}
print ratio""")


def bandwidth_bench(cdet):
    return pixel_bench("bandwidth", "small-signal response from the detector current to the pixel's node A at 10 nA",
                       cdet, f"dc {INPUT_CURRENT:g} ac 1", """ac dec 100 1 100meg
let level = vdb(xpix.A)[0] - 3
meas ac f3db when vdb(xpix.A)=$&level fall=1
let f3db_khz = f3db / 1000
print f3db_khz""")


def supply_bench(cdet):
    return pixel_bench("supply", "current of the pixel's own VDD at 10 nA", cdet, f"{INPUT_CURRENT:g}", """op
let idd_ua = -i(VDD) * 1e6
print idd_ua""")


def dark_bench(cdet):
    return pixel_bench("dark", "no detector current: OUT must stay low, with node A below VREF by the margin printed",
                       cdet, "0", """op
let out_v = v(OUT)
let margin_mv = (v(VREF) - v(xpix.A)) * 1000
print out_v
print margin_mv""")


def pixel_gain_bench(cdet):
    low, high, step = VREF_SWEEP
    comment = ("OUT crosses half the supply where VREF, swept at the pixel's port, equals node A up to the "
               "comparator's offset\n* a second dap_load on VREF reads the load current at that voltage through "
               "a 0 V sense source")
    extra = "Vcurve VREF CURVE 0\nXcurve CURVE 0 dap_load\n"
    return pixel_bench("pixel_gain", comment, cdet, f"{INPUT_CURRENT:g}", f"""{SWEEP_TOLERANCE}dc Vsweep {low:g} {high:g} {step:g}
let half = v(VDD)[0] / 2
meas dc node_a when v(OUT)=$&half fall=1
meas dc load_current find i(Vcurve) when v(OUT)=$&half fall=1
let gain = load_current / {INPUT_CURRENT:g}
print gain""", reference=f"{low:g}", extra=extra)


def powerup_bench(cdet):
    ramp, settle = POWERUP
    lines = []
    for name, current in POWERUP_CURRENTS:
        lines += [f"alter Idet dc = {current:g}", f"tran {ramp / 100:g} {ramp + settle:g} 0 {ramp / 10:g}",
                  f"let {name} = i(Vsense)[length(i(Vsense)) - 1] / {current:g}", f"print {name}"]
    return f"""powerup bench, {STAMP}
* VDD ramped from 0 V in {ramp * 1e6:g} us with the detector current already flowing, and the gain read
* {settle * 1e6:g} us later, at {" and ".join(f"{current * 1e9:g} nA" for _, current in POWERUP_CURRENTS)}

VDD VDD 0 pwl(0 0 {ramp:g} {{vdd}})
{REFERENCE}
Xamp VDD 0 IN OUT VREF dap_amp
Vsense OUT A 0
Xload A 0 dap_load
Idet IN 0 {POWERUP_CURRENTS[0][1]:g}
Cdet IN 0 {cdet:.4g}

.control
option noinit
* At ss, 0.95 V and -40 C the time step collapses during the ramp with the default integration
option method=gear
{TOLERANCE}
{chr(10).join(lines)}
.endc
.end
"""


def loop_lines(suffix, current, first_plot, node="d4"):
    """Both runs of the Tian probe at one detector current, and the loop's figures printed with the suffix."""
    start, stop = LOOP_SWEEP
    driven, fed = f"ac{first_plot}", f"ac{first_plot + 1}"
    return f"""alter Idet dc = {current:g}
alter Vprobe acmag=1
alter Iprobe acmag=0
ac dec 100 {start:g} {stop:g}
alter Vprobe acmag=0
alter Iprobe acmag=1
ac dec 100 {start:g} {stop:g}
let a = {driven}.v({node})
let b = {driven}.i(Vprobe)
let c = {fed}.v({node})
let d = {fed}.i(Vprobe)
let q = 2 * (b * c - a * d) + a + d
let loop_gain = q / (1 - q)
let loop_mag = mag(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
let dc_gain_db_{suffix} = db(loop_mag[0])
if vecmax(loop_mag) lt 1
let ugf_{suffix} = 0
let phase_margin_{suffix} = 180
else
meas ac ugf_{suffix} when loop_mag=1 fall=1
meas ac phase_at_ugf_{suffix} find loop_phase at=ugf_{suffix}
let phase_margin_{suffix} = 180 + phase_at_ugf_{suffix}
end
let ugf_khz_{suffix} = ugf_{suffix} / 1000
print dc_gain_db_{suffix}
print ugf_khz_{suffix}
print phase_margin_{suffix}
"""


def loop_bench(name, cdet, probed, comment, follower_source, pair_drive, probe):
    """A Tian probe bench on the cells of dap_amp placed with its nets, with the loop broken where probe says."""
    runs = "".join(loop_lines(suffix, current, 2 * index + 1, probed)
                   for index, (suffix, current) in enumerate(LOOP_CURRENTS))
    currents = " and ".join(f"{current * 1e9:g} nA" for _, current in LOOP_CURRENTS)
    return f"""{name} bench, {STAMP}
{comment.format(currents=currents)}

VDD VDD 0 {{vdd}}
{REFERENCE}
Xx1 VDD IN n1 tail g1 vbf dap_mirror_p1
Xxf {follower_source} IN 0 dap_m1_follower
Xx2 0 n1 n2 d4 vcas y VREF vbf dap_mirror_n2
Xxpair tail n1 {pair_drive} vcas y dap_m2_pair
Xx3 VDD n2 OUT dap_mirror_p3
{probe}
Vsense OUT A 0
Xload A 0 dap_load
Idet IN 0 {LOOP_CURRENTS[0][1]:g}
Cdet IN 0 {cdet:.4g}

.control
{TOLERANCE}
{runs}.endc
.end
"""


def m2_loop_bench(cdet):
    comment = """* loop gain of the regulation in mirror 2 by the Tian probe at {currents}, the chain driven as in the gain bench
* The four cells of dap_amp are placed with its nets, except that the pair's gates on D4 are on d4_gate, and the
* probe sits between d4 and d4_gate. The loop is not broken at VCAS, because the VCAS port of dap_mirror_n2
* joins the output side of the amplifier load to the cascode gates, and the loop through Y would stay closed.
* A loop whose gain never reaches unity cannot oscillate. Its margin is then printed as 180 degrees and its
* unity-gain frequency as 0, and any other missing crossing leaves the figures unmeasured."""
    return loop_bench("m2_loop", cdet, "d4", comment, "g1", "d4_gate",
                      "Vprobe d4 d4_gate dc 0 ac 1\nIprobe 0 d4 dc 0 ac 0")


def m1_loop_bench(cdet):
    comment = """* loop gain of mirror 1's input by the Tian probe at {currents}, the chain driven as in the gain bench
* The cells of dap_amp are placed with its nets, except that the follower's source is on g1d, and the probe
* sits between g1d and the gate bus g1, which holds mirror 1's gates, its helpers and the follower's sources.
* A loop whose gain never reaches unity prints its margin as 180 degrees and its unity-gain frequency as 0."""
    return loop_bench("m1_loop", cdet, "g1d", comment, "g1d", "d4",
                      "Vprobe g1d g1 dc 0 ac 1\nIprobe 0 g1d dc 0 ac 0")


BENCHES = {"gain": gain_bench, "threshold": threshold_bench, "bandwidth": bandwidth_bench, "supply": supply_bench,
           "dark": dark_bench, "pixel_gain": pixel_gain_bench, "powerup": powerup_bench,
           "m2_loop": m2_loop_bench, "m1_loop": m1_loop_bench}


def write(cells, cdet, cells_dir, benches_dir):
    paths = netlist.write({f"{cell.name}.spice": cell_file(cell) for cell in cells.values()}, cells_dir)
    return paths + netlist.write({f"{name}.sp": bench(cdet) for name, bench in BENCHES.items()}, benches_dir)


def main(argv=None):
    """Writes under build/netlist; with --commit, into cells/ and benches/ as well."""
    argv = argv or []
    unknown = [arg for arg in argv if arg != "--commit"]
    if unknown:
        raise SystemExit(f"netlist: unknown argument {unknown[0]!r}")
    try:
        sizes = cell_defs.load_sizes()
        cdet = detector_cap(sizes)
    except (cell_defs.SizesError, detector.DetectorError, kit.KitError) as error:
        print(f"dapsim netlist: {error}", file=sys.stderr)
        return 1

    cells = cell_defs.all_cells(sizes)
    paths = write(cells, cdet, BUILT_DIR / "cells", BUILT_DIR / "benches")
    if "--commit" in argv:
        paths += write(cells, cdet, CELLS_DIR, BENCHES_DIR)
    for path in paths:
        print(path.relative_to(kit.ROOT) if path.is_relative_to(kit.ROOT) else path)
    return 0

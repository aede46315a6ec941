import math
from pathlib import Path

import numpy as np

from .. import netlist
from . import cells as ldo

STAMP = netlist.stamp("dapsim.ldo.benches")
PREFIX = "ldo_"

# BENCH POINTS
STEP_LOADS = (10e-6, 100e-6)          # A, load step
LINE = (1.2, 1.3)                      # V, line step
EDGE = 1e-6                            # s, both steps
DROPOUT_LOAD = 100e-6
DROPOUT_FALL = 0.02                    # output 2% below its regulated value
QUIESCENT_LOAD = 5e-6
PSRR_FREQUENCY = 10e3
# PSRR and the line step use the smallest rail capacitance, which filters least.
SMALL_CAP = 1e-12
LINE_LOAD = 5e-6
REFERENCE_STEP = 1e-3                  # V on VREF, for the step-response estimate of the loop
STEP_WINDOW = 100e-6
STEP_SAMPLE = 10e-9
STEP_AGREEMENT_DEG = 10.0              # step-response phase margin against the probe's
RAMPS = (1e-6, 100e-6)                 # s, VIN from 0 V at start-up
STARTUP_SETTLE = 50e-6                 # s, after the end of the VIN ramp
STARTUP_STOP = max(RAMPS) + STARTUP_SETTLE
RELEASE_SETTLE = 80e-6                 # s, after the release edge
SETTLE_BAND = 5e-3                     # V, release settling band


def supplies(bias):
    return f"""VIN VIN 0 {{vdd}}
VREF VREF 0 {ldo.VREF:g}
Ibias IBIAS 0 {bias["ibias"]:g}
"""


def whole(load, cap=None):
    lines = [f"Xldo VIN VOUT VREF IBIAS 0 {ldo.CELL}", f"Iload VOUT 0 {load}"]
    if cap is not None:
        lines.append(f"Cload VOUT 0 {cap}")
    return "\n".join(lines) + "\n"


# BENCHES
def dc_bench(bias):
    return f"""dc bench, {STAMP}
* output voltage and pass gate at the load current

{supplies(bias)}{whole("{iload}")}
.control
op
let vout = v(VOUT)
let gate_v = v(xldo.xcore.GATE)
print vout
print gate_v
.endc
.end
"""


def probe_lines(node, inner):
    """The Tian probe: a 0 V source from node to inner, which the loop is broken at, and a 0 A source into node."""
    return f"Vprobe {node} {inner} dc 0 ac 1\nIprobe 0 {node} dc 0 ac 0\n"


def loop_control(node, start=1, stop=1e9):
    """Two AC runs, the probe's source driven and then its current, and T with its margin at unity gain.

    A and B are v(node) and i(Vprobe) of the first run, C and D of the second, and the loop gain is
    T = Q / (1 - Q) with Q = 2 (B C - A D) + A + D, the same for either orientation of the probe.
    """
    return f"""ac dec 100 {start:g} {stop:g}
alter Vprobe acmag=0
alter Iprobe acmag=1
ac dec 100 {start:g} {stop:g}
let a = ac1.v({node})
let b = ac1.i(Vprobe)
let c = ac2.v({node})
let d = ac2.i(Vprobe)
let q = 2 * (b * c - a * d) + a + d
let loop_gain = q / (1 - q)
let loop_mag = mag(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac ugf when loop_mag=1 fall=1
meas ac phase_at_ugf find loop_phase at=ugf
let phase_margin_deg = 180 + phase_at_ugf
let ugf_khz = ugf / 1000
let dc_gain_db = db(loop_mag[0])
print phase_margin_deg
print ugf_khz
print dc_gain_db
"""


def loop_text(name, comment, bias, extra=""):
    """A loop bench: dap_ldo's two parts placed apart, with the Tian probe between the divider's FB and the
    core's, and any extra devices."""
    return f"""{name} bench, {STAMP}
{comment}

{supplies(bias)}Xcore VIN VOUT VREF FBCORE IBIAS 0 {ldo.CORE}
Xdivider VOUT FB 0 {ldo.DIVIDER}
{probe_lines("FB", "FBCORE")}{extra}Iload VOUT 0 {{iload}}
Cload VOUT 0 {{cload}}

.control
{loop_control("FB")}.endc
.end
"""


def loop_bench(bias):
    return loop_text("loop", "* loop gain at FB by the Tian probe, so the figure does not hang on which side drives "
                     "the break\n* dap_ldo's two parts are placed apart, with the probe between the divider's FB and "
                     "the core's", bias)


def loop_biased_bench(bias):
    comment = (f"* the loop bench with {bias['gate'] * 1e9:.1f} nA drawn out of the pass gate, the pull-up's "
               "quiescent current at\n* tt and 5 uA, so the output stage stands where its extra current begins: "
               "the pull-up carries that current on\n* top of what it leaves the sink, and the loop through it is "
               "at its fastest short of a transient")
    return loop_text("loop_biased", comment, bias, f"Igate xcore.GATE 0 {bias['gate']:g}\n")


def psrr_bench(bias):
    return f"""psrr bench, {STAMP}
* supply rejection from VIN to VOUT at {PSRR_FREQUENCY / 1e3:g} kHz, with {SMALL_CAP * 1e12:g} pF on the rail

VIN VIN 0 dc {{vdd}} ac 1
VREF VREF 0 {ldo.VREF:g}
Ibias IBIAS 0 {bias["ibias"]:g}
{whole("{iload}", f"{SMALL_CAP:g}")}
.control
ac dec 50 100 10meg
meas ac rail_db find vdb(VOUT) at={PSRR_FREQUENCY:g}
let psrr_db = -rail_db
print psrr_db
.endc
.end
"""


def dropout_bench(bias):
    return f"""dropout bench, {STAMP}
* VIN swept up at {DROPOUT_LOAD * 1e6:g} uA, and the dropout taken where VOUT reaches {DROPOUT_FALL:.0%} below its value
* at the corner's supply

{supplies(bias)}{whole(f"{DROPOUT_LOAD:g}")}
.control
op
let level = v(VOUT) * {1 - DROPOUT_FALL:g}
set level = "$&level"
dc VIN 0.8 1.3 1m
meas dc vin_at_level when v(VOUT)=$level rise=1
let dropout_mv = (vin_at_level - $level) * 1000
print dropout_mv
.endc
.end
"""


def load_step_bench(bias):
    low, high = STEP_LOADS
    start, width = 20e-6, 30e-6
    load = f"pulse({low:g} {high:g} {start:g} {EDGE:g} {EDGE:g} {width:g} 1)"
    return f"""load_step bench, {STAMP}
* load stepped from {low * 1e6:g} uA to {high * 1e6:g} uA and back with {EDGE * 1e6:g} us edges
* VOUT is least on the rising edge and greatest on the falling one, so the run's extremes are the figures

{supplies(bias)}{whole(load, "{cload}")}
.control
option noinit
tran 5n {start + width + 2 * EDGE + 20e-6:g}
meas tran before find v(VOUT) at={start - 0.1e-6:g}
let undershoot_mv = (before - vecmin(v(VOUT))) * 1000
let overshoot_mv = (vecmax(v(VOUT)) - before) * 1000
print undershoot_mv
print overshoot_mv
.endc
.end
"""


def line_step_bench(bias):
    low, high = LINE
    start, width = 20e-6, 30e-6
    back = start + EDGE + width
    stop = back + EDGE + 20e-6
    other = f"{{{low + high:g}-vdd}}"
    return f"""line_step bench, {STAMP}
* VIN stepped from the corner's supply to the other end of {low:g} V to {high:g} V and back,
* with {EDGE * 1e6:g} us edges, at {LINE_LOAD * 1e6:g} uA and {SMALL_CAP * 1e12:g} pF

VIN VIN 0 pwl(0 {{vdd}} {start:g} {{vdd}} {start + EDGE:g} {other} {back:g} {other} {back + EDGE:g} {{vdd}})
VREF VREF 0 {ldo.VREF:g}
Ibias IBIAS 0 {bias["ibias"]:g}
{whole(f"{LINE_LOAD:g}", f"{SMALL_CAP:g}")}
.control
option noinit
tran 5n {stop:g}
meas tran before find v(VOUT) at={start - 0.1e-6:g}
let rise = vecmax(v(VOUT)) - before
let drop = before - vecmin(v(VOUT))
if rise > drop
  let deviation_mv = rise * 1000
else
  let deviation_mv = drop * 1000
end
print deviation_mv
.endc
.end
"""


def startup_bench(bias):
    return f"""startup bench, {STAMP}
* VIN ramped from 0 V to the corner's supply in {{ramp}}, with VREF at {ldo.VREF:g} V from the start
* the figure is the peak of VOUT up to {STARTUP_STOP * 1e6:g} us, {STARTUP_SETTLE * 1e6:g} us past the longest ramp

VIN VIN 0 pwl(0 0 {{ramp}} {{vdd}})
VREF VREF 0 {ldo.VREF:g}
Ibias IBIAS 0 {bias["ibias"]:g}
{whole("{iload}", "{cload}")}
.control
option noinit
tran 5n {STARTUP_STOP:g}
let peak_v = vecmax(v(VOUT))
print peak_v
.endc
.end
"""


def release_bench(bias):
    low, high = STEP_LOADS
    start = 20e-6
    stop = start + EDGE + RELEASE_SETTLE
    return f"""release bench, {STAMP}
* load released from {high * 1e6:g} uA to {low * 1e6:g} uA with a {EDGE * 1e6:g} us edge
* the peak of VOUT and the time from the edge until VOUT stays within {SETTLE_BAND * 1e3:g} mV of its final value

{supplies(bias)}{whole(f"pwl(0 {high:g} {start:g} {high:g} {start + EDGE:g} {low:g})", "{cload}")}
.control
option noinit
tran 5n {stop:g}
let peak_v = vecmax(v(VOUT))
meas tran final find v(VOUT) at={stop:g}
let away = abs(v(VOUT) - final)
meas tran last_out when away={SETTLE_BAND:g} fall=LAST
let settle_us = (last_out - {start:g}) * 1e6
print peak_v
print settle_us
.endc
.end
"""


def quiescent_bench(bias):
    return f"""quiescent bench, {STAMP}
* input current less the {QUIESCENT_LOAD * 1e6:g} uA load, IBIAS included because it is drawn from VIN inside

{supplies(bias)}{whole(f"{QUIESCENT_LOAD:g}")}
.control
op
let iq_ua = (-i(VIN) - {QUIESCENT_LOAD:g}) * 1e6
print iq_ua
.endc
.end
"""


def step_bench(bias):
    """Closed-loop response of VOUT to a small VREF step, written out for the step-response estimate."""
    start = 5e-6
    return f"""step bench, {STAMP}
* VOUT after a {REFERENCE_STEP * 1e3:g} mV step on VREF, sampled every {STEP_SAMPLE * 1e9:g} ns into step.txt

VIN VIN 0 {{vdd}}
VREF VREF 0 pwl(0 {ldo.VREF:g} {start:g} {ldo.VREF:g} {start + 1e-9:g} {ldo.VREF + REFERENCE_STEP:g})
Ibias IBIAS 0 {bias["ibias"]:g}
{whole("{iload}", "{cload}")}
.control
option noinit
tran {STEP_SAMPLE:g} {start + STEP_WINDOW:g} 0 {STEP_SAMPLE:g}
linearize v(VOUT)
wrdata step.txt v(VOUT)
let step_start = {start + 0.5e-9:g}
print step_start
.endc
.end
"""


BENCHES = {"dc": dc_bench, "loop": loop_bench, "loop_biased": loop_biased_bench, "psrr": psrr_bench, "dropout": dropout_bench,
           "load_step": load_step_bench, "line_step": line_step_bench, "quiescent": quiescent_bench,
           "step": step_bench, "startup": startup_bench, "release": release_bench}


def check_bias(bias):
    """IBIAS and the current drawn out of the gate by the biased loop bench, both positive, in A."""
    if not isinstance(bias, dict) or set(bias) != {"ibias", "gate"}:
        raise ldo.LdoError(f"bench bias is not a table of ibias and gate: {bias!r}")
    for name, value in bias.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise ldo.LdoError(f"bench bias {name} = {value!r} is not a positive number")
    return bias


def write(bias, directory):
    check_bias(bias)
    return netlist.write({f"{PREFIX}{name}.sp": bench(bias) for name, bench in BENCHES.items()}, directory)


# STEP RESPONSE
class StepError(ValueError):
    pass


def read_step(path):
    """Times and VOUT from the step bench's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise StepError(f"step response {path} does not exist")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise StepError(f"step response {path} is garbled: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 100:
        raise StepError(f"step response {path} holds {data.shape[0]} rows of {data.shape[1]} columns, expected "
                        "at least 100 of time and VOUT")
    if not np.all(np.isfinite(data)):
        raise StepError(f"step response {path} holds values that are not finite numbers")
    return data[:, 0], data[:, 1]


def closed_loop(times, vout, start, step, frequencies, settled=0.01):
    """The closed-loop response VOUT/VREF at the given frequencies, from the response to a step at start.

    With y the response less its final value y_f, H(jw) = (y_f + jw Y(jw)) / step, integrated from the step
    on. The response must have settled to within settled of its change by the end of the record.
    """
    times, vout = np.asarray(times, dtype=float), np.asarray(vout, dtype=float)
    if times.shape != vout.shape or times.ndim != 1 or np.any(np.diff(times) <= 0):
        raise StepError("step response times must rise, one for each VOUT sample")
    before = times < start
    if before.sum() < 2 or (times >= start).sum() < 100:
        raise StepError(f"step response holds too few samples before or after the step at {start:g} s")
    base = float(vout[before][-1])
    t, y = times[~before] - start, vout[~before] - base
    tail = y[int(len(y) * 0.95):]
    final = float(tail.mean())
    if abs(final) < 0.1 * abs(step) or float(np.ptp(tail)) > settled * abs(final):
        raise StepError(f"VOUT has not settled after the step: it moves by {np.ptp(tail):.3g} V at the end of a "
                        f"{final:.3g} V change")
    error = y - final
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    transform = np.trapezoid(error[None, :] * np.exp(-1j * omega[:, None] * t[None, :]), t, axis=1)
    return (final + 1j * omega * transform) / step


def margin(frequencies, loop_gain):
    """Unity-gain frequency and phase margin (deg) of a loop gain that falls through 1 once."""
    frequencies = np.asarray(frequencies, dtype=float)
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    above = magnitude >= 1
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if not above[0] or len(crossings) != 1 or np.any(~above[:crossings[0] + 1]) or np.any(above[crossings[0] + 1:]):
        raise StepError(f"the loop gain falls through 1 {len(crossings)} times over "
                        f"{frequencies[0]:g} Hz to {frequencies[-1]:g} Hz, expected once")
    index = crossings[0]
    share = math.log(magnitude[index]) / math.log(magnitude[index] / magnitude[index + 1])
    log_f = math.log(frequencies[index]) + share * math.log(frequencies[index + 1] / frequencies[index])
    crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
    return math.exp(log_f), 180 + crossing_phase


def step_margin(times, vout, start, step, beta, frequencies):
    """Unity-gain frequency and phase margin from the step response, with T = beta H / (1 - beta H).

    beta is the divider's transfer from VOUT to FB, one value or one for each frequency. The feed-forward cmim
    makes it rise from a half towards one near the unity-gain frequency, so a fixed half reads the margin high.
    """
    beta = np.broadcast_to(np.asarray(beta, dtype=complex), np.shape(frequencies))
    response = beta * closed_loop(times, vout, start, step, frequencies)
    return margin(frequencies, response / (1 - response))


def step_disagreement(probe_margin, step_margin_deg, degrees=STEP_AGREEMENT_DEG):
    """The reason that the step-response phase margin stands too far from the probe's, or None."""
    for name, value in (("probe", probe_margin), ("step response", step_margin_deg)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StepError(f"{name} phase margin is {value!r}, not a finite number")
    gap = abs(probe_margin - step_margin_deg)
    if gap > degrees:
        return (f"phase margin {probe_margin:.1f} deg by the probe, {step_margin_deg:.1f} deg from the step "
                f"response: {gap:.1f} deg apart, over {degrees:g}")
    return None

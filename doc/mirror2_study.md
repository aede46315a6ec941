# Regulated mirror 2, first schematic runs

The pixel's gain leaves its 58.88 to 69.12 window at ff, 0.95 V and 85 C below 10 nA (87.08 at 1 nA after
extraction), because mirror 2's stacked cascode diode leaves saturation there. The plan's cure is a regulated
output cascode. These notes record the first schematic runs of that circuit, made before it was sized and drawn.
The signed-off pixel in `cells/` now has it, with the sizes that the sizing step chose (last section).

## Circuit

- M3 is a plain diode on n1. The four M4 units (3/10 um) have their gates on n1 and their drains on d4.
- Four output cascodes, each four 1/10 um units in series, carry d4 to n2 with their gates on vcas.
- A PMOS pair compares d4 with n1. The side on d4 drives vcas, so a rise of d4 pulls vcas down.
- The pair's NMOS mirror load is 0.5/10 um units in series on each side, with the diode side on the pair's
  other drain.
- The tail is four mirror 1 units (1/10 um) with their gates on mirror 1's gate node. It carries four times the
  detector current (40 nA at 10 nA).

The first study subcircuit, `stack4.sp`, was written by hand. The others are copies of it whose load stack or pair
was changed by one-off text edits, with no generator kept:

| File | Load units in series a side | Pair a side |
|---|---|---|
| `doc/mirror2_study/stack4.sp` | 4 | 2/10 um |
| `doc/mirror2_study/stack8.sp` | 8 | 2/10 um |
| `doc/mirror2_study/pair05.sp` | 8 | 0.5/10 um |
| `doc/mirror2_study/pair05x2.sp` | 8 | two 0.5/10 um units in series |

`doc/mirror2_study/run.sh STACK CORNER VDD TEMP` places a subcircuit between the committed mirror 1, mirror 3
and load cells. It reads the chain's gain through a sense source into dap_load, as the gain bench does, from
1 nA to 100 nA. It then ramps VDD from 0 V in 10 us with C_det on the input, and reads the gain 490 us later,
as the power-up bench does. `doc/mirror2_study/loop.sh` breaks the loop between the amplifier's output and the
cascode gates with a Tian probe, the LDO loop bench's method. It prints the loop gain at DC, the unity-gain
frequency and the phase margin.

## Gain

Gain of the chain on the schematic with no mismatch, from `run.sh` on build b0ae08a's cells:

| Load, pair | Case | 1 nA | 3 nA | 10 nA | 30 nA | 100 nA | 1 nA after power-up | 10 nA after power-up |
|---|---|---|---|---|---|---|---|---|
| 4, 2/10 | tt, 1.0 V, 27 C | 64.43 | 64.64 | 64.68 | 63.87 | 61.83 | 64.47 | 64.68 |
| 4, 2/10 | ss, 0.95 V, 85 C | 63.89 | 64.08 | 64.11 | 63.13 | 60.13 | 63.91 | 64.12 |
| 4, 2/10 | ff, 1.05 V, -40 C | 64.79 | 65.01 | 65.29 | 64.65 | 62.76 | 64.87 | 65.29 |
| 4, 2/10 | ss, 0.95 V, -40 C | 64.38 | 64.53 | 64.51 | 63.69 | 61.54 | 64.61 | 64.52 |
| 4, 2/10 | ff, 0.95 V, 85 C | 57.88 | 60.20 | 60.95 | 59.55 | 55.15 | 57.88 | 60.95 |
| 8, 2/10 | tt, 1.0 V, 27 C | 64.48 | 64.66 | 64.70 | 63.89 | 62.03 | 64.45 | 64.70 |
| 8, 2/10 | ss, 0.95 V, 85 C | 64.23 | 64.18 | 64.16 | 63.22 | 61.31 | 64.25 | 64.17 |
| 8, 2/10 | ff, 1.05 V, -40 C | 64.80 | 65.03 | 65.31 | 64.67 | 62.79 | stopped at 6.0 us | 65.31 |
| 8, 2/10 | ss, 0.95 V, -40 C | 64.39 | 64.55 | 64.54 | 63.71 | 61.55 | 64.43 | stopped at 5.0 us |
| 8, 2/10 | ff, 0.95 V, 85 C | 67.79 | 63.16 | 62.30 | 61.73 | 61.92 | 67.79 | 62.30 |
| 8, 0.5/10 | tt, 1.0 V, 27 C | 64.61 | 64.76 | 64.95 | 64.51 | 62.92 | 64.62 | 64.95 |
| 8, 0.5/10 | ss, 0.95 V, 85 C | 64.77 | 64.64 | 64.66 | 64.08 | 61.76 | 64.68 | 64.66 |
| 8, 0.5/10 | ff, 1.05 V, -40 C | 64.82 | 65.07 | 65.46 | 65.11 | 63.63 | 64.93 | 65.46 |
| 8, 0.5/10 | ss, 0.95 V, -40 C | 64.40 | 64.57 | 64.65 | 64.15 | 61.97 | 64.50 | 64.70 |
| 8, 0.5/10 | ff, 0.95 V, 85 C | 67.45 | 64.44 | 63.99 | 63.49 | 62.76 | 67.42 | 63.99 |
| 8, 2 x 0.5/10 | tt, 1.0 V, 27 C | 64.63 | 64.78 | 65.00 | 64.71 | 63.13 | 64.51 | 65.00 |
| 8, 2 x 0.5/10 | ss, 0.95 V, 85 C | 64.81 | 64.69 | 64.74 | 64.32 | 61.92 | 64.65 | 64.74 |
| 8, 2 x 0.5/10 | ff, 1.05 V, -40 C | 64.83 | 65.10 | 65.53 | 65.31 | 64.03 | stopped at 7.0 us | 65.54 |
| 8, 2 x 0.5/10 | ss, 0.95 V, -40 C | 64.41 | 64.58 | 64.67 | 64.25 | 62.06 | 64.36 | 64.64 |
| 8, 2 x 0.5/10 | ff, 0.95 V, 85 C | 67.40 | 64.79 | 64.57 | 64.21 | 62.68 | 67.36 | 64.57 |

- With the four-unit load, the hot crossing falls to 57.88 at 1 nA and 55.15 at 100 nA. The amplifier's
  output cannot rise far enough there. At 100 nA, vcas stops near 0.56 V and d4 sits 107 mV under n1.
- With eight load units a side, every case stays inside the window.
- Two power-up transients at -40 C stopped during the ramp on a time step too small for ngspice. They are
  simulator failures, not readings. The project's own power-up bench on the extracted pixel has not shown them.
- Where the transient ran to its end, the gain after power-up is the DC gain within 0.3.
- At 10 nA and tt, the chain with the four-unit load draws 0.897 uA from VDD, amplifier included. The landed
  chain draws 0.863 uA in the same bench, 34 nA less.

## Loop gain

| Pair | Case | 1 nA: DC gain, unity, margin | 10 nA: DC gain, unity, margin | 100 nA: DC gain |
|---|---|---|---|---|
| 2/10 | tt, 1.0 V, 27 C | 21.5 dB, 24.4 kHz, 67.4 deg | 6.3 dB, 126 kHz, 71.6 deg | -12.8 dB |
| 2/10 | ss, 0.95 V, 85 C | 17.8 dB, 16.0 kHz, 76.2 deg | 4.5 dB, 97.5 kHz, 82.0 deg | -16.1 dB |
| 2/10 | ff, 1.05 V, -40 C | 23.1 dB, 33.7 kHz, 63.1 deg | 6.5 dB, 155 kHz, 67.8 deg | -11.5 dB |
| 2/10 | ss, 0.95 V, -40 C | 31.3 dB, 35.0 kHz, 60.7 deg | 11.3 dB, 164 kHz, 60.3 deg | -14.2 dB |
| 2/10 | ff, 0.95 V, 85 C | 3.7 dB, 5.1 kHz, 125 deg | -0.1 dB, no crossing | -16.9 dB |
| 0.5/10 | tt, 1.0 V, 27 C | 35.8 dB, 23.5 kHz, 68.0 deg | 17.1 dB, 114 kHz, 68.3 deg | -3.8 dB |
| 0.5/10 | ss, 0.95 V, 85 C | 33.6 dB, 15.5 kHz, 72.7 deg | 16.5 dB, 93.0 kHz, 70.1 deg | -8.7 dB |
| 0.5/10 | ff, 1.05 V, -40 C | 33.3 dB, 32.2 kHz, 65.8 deg | 14.2 dB, 138 kHz, 69.7 deg | -2.9 dB |
| 0.5/10 | ss, 0.95 V, -40 C | 44.2 dB, 33.2 kHz, 64.7 deg | 24.1 dB, 143 kHz, 63.7 deg | -10.3 dB |
| 0.5/10 | ff, 0.95 V, 85 C | 10.1 dB, 6.1 kHz, 101 deg | 8.8 dB, 59.6 kHz, 88.8 deg | -7.0 dB |
| 2 x 0.5/10 | tt, 1.0 V, 27 C | 40.5 dB, 21.6 kHz, 65.6 deg | 22.9 dB, 95.6 kHz, 60.0 deg | -0.8 dB |
| 2 x 0.5/10 | ss, 0.95 V, 85 C | 38.0 dB, 14.4 kHz, 71.3 deg | 22.4 dB, 78.9 kHz, 62.1 deg | -6.9 dB |
| 2 x 0.5/10 | ff, 1.05 V, -40 C | 38.8 dB, 29.1 kHz, 62.3 deg | 19.9 dB, 115 kHz, 59.5 deg | 2.0 dB, 244 kHz, 108 deg |
| 2 x 0.5/10 | ss, 0.95 V, -40 C | 47.6 dB, 30.0 kHz, 61.6 deg | 29.8 dB, 118 kHz, 57.1 deg | -9.3 dB |
| 2 x 0.5/10 | ff, 0.95 V, 85 C | 11.8 dB, 5.7 kHz, 97.7 deg | 14.4 dB, 53.5 kHz, 76.3 deg | -3.0 dB |

Both pairs use the eight-unit load.

- With the 2/10 um pair the loop holds d4 only loosely. Its gain is 6 dB at 10 nA and tt, and no more than
  3.7 dB at the hot crossing.
  - The pair sits only n1 plus its own VSG above ground. The cascodes need vcas about 0.3 V above n1, so the
    drive side of the pair is left 2 UT to 3 UT from its source.
  - An 8/10 um pair has less VSG and made the loop gain worse: 8.7 dB at 1 nA and tt, and under unity at the
    hot crossing.
- The narrow 0.5/10 um pair raises the pair's VSG. It lifts the loop gain by 6 dB to 16 dB, and keeps
  every case inside the window with the least span of the three (61.76 to 67.45).
- Where the loop crosses unity its margin is 60 degrees or more.
- At 100 nA the amplifier runs out of output range and the loop gain falls under unity at every corner, so
  there is no crossing to take a margin from. D4 then sits under n1 (53 mV at tt with the 0.5/10 um pair), as
  the plan expects.

## Cascode width

Wider cascode units lower vcas, which gives the pair's drive side more room. But they push the amplifier's
load into the low-voltage trap at the hot crossing. With the pair at 1/10 um a side and the eight-unit load:

| Cascode unit (4 in series) | Least and greatest gain, 1 nA to 100 nA, tt, ss, ff and ss at -40 C | ff, 0.95 V, 85 C, 1 nA | vcas there |
|---|---|---|---|
| 1/10 um (pair 2/10 um) | 61.31 to 65.31 | 67.79 | 0.112 V |
| 2/10 um | 63.01 to 65.57 | 74.86 | 0.091 V |
| 4/10 um | 63.48 to 65.61 | 85.16 | 0.068 V |

So the cascode must stay at 1/10 um. The tables hold no width under 1 um, so they were extended to 0.5 um for
the load and the pair. With a load of eight 1/10 um units the same runs read 61.30 at 1 nA and 55.50 at 100 nA
at the hot crossing (vcas 0.563 V, and d4 106 mV under n1 at 100 nA).

## Mismatch

`doc/mirror2_study/mismatch.sh STACK CORNER VDD TEMP` runs the chain on the kit's mismatch models with seeds
1001 to 1040. It prints the mean gain, the sigma over the mean and the spread at 1 nA and 10 nA. These are
schematic runs of the chain alone. The gain_mismatch row holds 5% at 10 nA over the whole extracted pixel.

| Pair | Case | 1 nA: mean, sigma/mean, spread | 10 nA: mean, sigma/mean, spread |
|---|---|---|---|
| 2/10 | ff, 1.05 V, -40 C | 65.16, 4.52%, 58.58 to 70.59 | 65.65, 3.67%, 60.15 to 70.17 |
| 2/10 | ff, 0.95 V, 85 C | 67.50, 3.69%, 62.58 to 72.88 | 62.40, 2.33%, 59.11 to 64.94 |
| 0.5/10 | tt, 1.0 V, 27 C | 64.80, 3.57%, 59.58 to 68.97 | 65.18, 2.90%, 60.82 to 68.67 |
| 0.5/10 | ff, 1.05 V, -40 C | 65.16, 4.54%, 58.59 to 70.60 | 65.79, 3.69%, 60.26 to 70.34 |
| 0.5/10 | ff, 0.95 V, 85 C | 66.62, 6.14%, 57.70 to 76.59 | 64.06, 2.53%, 60.54 to 67.10 |
| 2 x 0.5/10 | ff, 1.05 V, -40 C | 64.80, 4.14%, 56.95 to 71.05 | 65.56, 3.44%, 58.87 to 70.91 |
| 2 x 0.5/10 | ff, 0.95 V, 85 C | 67.15, 4.58%, 59.99 to 72.44 | 64.51, 2.38%, 59.80 to 67.83 |

At the hot crossing and 1 nA, the narrow pair's offset shows. Sigma is 6.14% against 3.69% with the 2/10 um
pair, because d4 sits only about 20 mV above ground there and mirror 2's ratio moves by several percent per
millivolt of offset. The narrow pair buys loop gain with its VSG and loses matching with its area. Two 0.5/10 um units in series
a side keep the narrow width at twice the area.
- They raise the loop gain again, to 22.9 dB at 10 nA and tt and 11.8 dB at 1 nA at the hot crossing.
- They keep every margin at 57 degrees or more, and every gain between 61.92 and 67.40.
- They bring the hot 1 nA sigma back to 4.58%.

This arrangement is the best of the runs so far, and the one to size and draw first.

## Sized and drawn

The sizing step (`python3 -m dapsim size`, report in `doc/sizing.md`) now solves the amplifier's operating point
from the tables. The tail current splits between the drive side and the sense side so that the load's output
sinks the drive side's current at VCAS, and D4 follows a cascode VGS under VCAS. This reproduces the trends of
the runs above. A four-unit cascode of 0.5/10 um units loses the gain at 100 nA hot, one of 2/10 um units gains
too much at 1 nA hot, and a load of 1/10 um units falls short at 1 nA hot. The step holds the gain at the ends
of the range, at 1 nA and 100 nA at ff, 0.95 V and 85 C, and at 100 nA at ff and -40 C within 5% of 64, and
every amplifier device beyond 2 / (gm/ID) at 1 nA hot.

The step kept the study's amplifier: cascodes of four 1/10 um units in series, the pair of two 0.5/10 um units
a side and the load of eight 0.5/10 um units a side. Its search moved mirror 1 to 2/8 um and mirror 3 to 4/3 um,
because with the four tail units at 1/10 um the predicted gain sigma at ff was 4.10%, over the 4% target. The
model reads 64.30 at 1 nA hot, where the schematic gives 68.79. It does not hold that point closely, so the
benches and the crossing runs do.

The study decks under `doc/mirror2_study/` place the study's own subcircuit, not the committed cells, and
were not rerun on the drawn design.

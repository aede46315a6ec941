# Regulated mirror 2, first schematic runs

The pixel's gain leaves its 58.88 to 69.12 window at ff, 0.95 V and 85 C below 10 nA (87.08 at 1 nA after
extraction), because mirror 2's stacked cascode diode leaves saturation there. The cure in the plan is a
regulated output cascode. These notes record the first schematic runs of that circuit. They are not the
design that is signed off: the sizing, the layout and the benches of the regulated mirror are not built yet,
and the pixel in `cells/` still has the stacked diode.

## Circuit

- M3 is a plain diode on n1, and the four M4 units (3/10 um) have their gates on n1 and their drains on d4.
- Four output cascodes, each four 1/10 um units in series, carry d4 to n2 with their gates on vcas.
- A PMOS pair (2/10 um a side) compares d4 with n1. The side on d4 drives vcas, so a rise of d4 pulls vcas
  down. Its NMOS mirror load is 0.5/10 um units in series on each side, the diode side on the pair's other
  drain.
- The tail is four mirror 1 units (1/10 um) with their gates on mirror 1's gate node, so it carries four times
  the detector current (40 nA at 10 nA).

The subcircuits are `doc/mirror2_study/stack4.sp` and `stack8.sp` (four and eight load units in series a
side), written by hand. `doc/mirror2_study/run.sh STACK CORNER VDD TEMP` puts them between the committed
mirror 1, mirror 3 and load cells and reads the gain of the chain through a sense source into dap_load, as the
gain bench does, from 1 nA to 100 nA. It then ramps VDD from 0 V in 10 us and reads the gain 490 us later, as
the power-up bench does.

## Results

Gain of the chain on the schematic, with the kit's typical passives and no mismatch, from the runs of
`run.sh` on build b0ae08a:

| Load stack | Case | 1 nA | 3 nA | 10 nA | 30 nA | 100 nA | 1 nA after power-up | 10 nA after power-up |
|---|---|---|---|---|---|---|---|---|
| 4 | tt, 1.0 V, 27 C | 64.43 | 64.64 | 64.68 | 63.87 | 61.83 | 64.43 | 64.68 |
| 4 | ss, 0.95 V, 85 C | 63.89 | 64.08 | 64.11 | 63.13 | 60.13 | 63.89 | 64.11 |
| 4 | ff, 1.05 V, -40 C | 64.79 | 65.01 | 65.29 | 64.65 | 62.76 | 65.04 | 65.29 |
| 4 | ss, 0.95 V, -40 C | 64.38 | 64.53 | 64.51 | 63.69 | 61.54 | 63.79 | 64.52 |
| 4 | ff, 0.95 V, 85 C | 57.88 | 60.20 | 60.95 | 59.55 | 55.15 | 57.89 | 60.95 |
| 8 | tt, 1.0 V, 27 C | 64.48 | 64.66 | 64.70 | 63.89 | 62.03 | 64.48 | 64.70 |
| 8 | ss, 0.95 V, 85 C | 64.23 | 64.18 | 64.16 | 63.22 | 61.31 | 64.23 | 64.16 |
| 8 | ff, 1.05 V, -40 C | 64.80 | 65.03 | 65.31 | 64.67 | 62.79 | 65.05 | 65.31 |
| 8 | ss, 0.95 V, -40 C | 64.39 | 64.55 | 64.54 | 63.71 | 61.55 | 63.81 | 64.54 |
| 8 | ff, 0.95 V, 85 C | 67.79 | 63.16 | 62.30 | 61.73 | 61.92 | 67.79 | 62.30 |

With eight load units a side every case stays inside the window from 1 nA to 100 nA, from 61.31 to 67.79.
With four, the hot crossing falls to 57.88 at 1 nA and 55.15 at 100 nA. The amplifier's output there cannot
rise far enough: at 100 nA vcas stops near 0.56 V, and d4 sits 107 mV under n1. The longer load raises the
amplifier's output side and its gain. At 1 nA hot the eight-unit load holds d4 within 0.5 mV of n1 (20.3 mV
against 19.8 mV), but the gain there is still 67.79, 2% under the row's upper limit, so that point must be
read with the amplifier's offset. After power-up every case settles to its DC gain within 0.1, except ss at
-40 C and 1 nA, which reads 0.6 lower 490 us after the ramp and may need a longer wait.

Wider cascode units lower vcas, which gives the pair's drive side more room but pushes the amplifier's load
into the low-voltage trap at the hot crossing. With the pair at 1/10 um a side and the eight-unit load, the same
runs read:

| Cascode unit (4 in series) | Least and greatest gain, 1 nA to 100 nA, tt, ss, ff and ss at -40 C | ff, 0.95 V, 85 C, 1 nA | vcas there |
|---|---|---|---|
| 1/10 um (pair 2/10 um) | 61.31 to 65.31 | 67.79 | 0.112 V |
| 2/10 um | 63.01 to 65.57 | 74.86 | 0.091 V |
| 4/10 um | 63.48 to 65.61 | 85.16 | 0.068 V |

So the cascode must stay at 1/10 um. The table-based margins then leave the pair's drive side 2 UT to 3 UT from
its source at 10 nA instead of 4 UT, and the loop still holds d4 within 10 mV of n1 at tt. Whether that is an
acceptable margin is for the loop probe and the mismatch run to show.

At 10 nA and tt the chain with the regulated mirror and the four-unit load draws 0.897 uA from VDD, amplifier
included, and the landed chain 0.863 uA in the same bench, 34 nA less.

## Loop gain of the regulation

`doc/mirror2_study/loop.sh STACK CORNER VDD TEMP` breaks the loop between the amplifier's output and the
cascode gates with a Tian probe (the LDO loop bench's method) and prints the loop gain at DC, its unity-gain
frequency and the phase margin. With the eight-unit load, on build b0ae08a's cells:

| Case | 1 nA: DC gain, unity, margin | 10 nA: DC gain, unity, margin | 100 nA: DC gain |
|---|---|---|---|
| tt, 1.0 V, 27 C | 21.5 dB, 24.4 kHz, 67.4 deg | 6.3 dB, 126 kHz, 71.6 deg | -12.8 dB |
| ss, 0.95 V, 85 C | 17.8 dB, 16.0 kHz, 76.2 deg | 4.5 dB, 97.5 kHz, 82.0 deg | -16.1 dB |
| ff, 1.05 V, -40 C | 23.1 dB, 33.7 kHz, 63.1 deg | 6.5 dB, 155 kHz, 67.8 deg | -11.5 dB |
| ss, 0.95 V, -40 C | 31.3 dB, 35.0 kHz, 60.7 deg | 11.3 dB, 164 kHz, 60.3 deg | -14.2 dB |
| ff, 0.95 V, 85 C | 3.7 dB, 5.1 kHz, 125 deg | -0.1 dB, no crossing | -16.9 dB |

Where the loop crosses unity its margin is 60 degrees or more. But the loop gain is small: 6 dB at 10 nA and
tt, under unity at 100 nA everywhere, and only 3.7 dB at 1 nA at the hot crossing. So the amplifier holds d4
only loosely, and much of the gain figures above comes from the long cascodes alone. This agrees with the
table-based margins, which put the pair's drive side 2 UT to 3 UT from its source. The amplifier needs more
gain, for example a longer or cascoded load or a pair biased further into weak inversion, before the circuit
is sized and drawn.

## Not run yet

- Mismatch. A 40-sample run at ff, 0.95 V and 85 C is the proof that the plan asks for, because mirror 2's
  ratio moves with the amplifier's offset.
- The sizing of these units from the tables. A first attempt to read the amplifier's operating point from the
  gm/ID tables put vcas 50 mV to 60 mV under these runs, because it treated the pair's output as saturated.
- The tables hold no width under 1 um, and a load of eight 1/10 um units in series a side does not serve. The
  same runs with it read 61.30 at 1 nA and 55.50 at 100 nA at ff, 0.95 V and 85 C (vcas 0.563 V and d4 106 mV
  under n1 at 100 nA), while tt, ss and ff stay between 60.13 and 65.30. The tables now reach 0.5 um for
  this load.
- The layout. The regulated mirror 2 holds 63 devices against 14 today.

A first sizing pass from the tables, with the amplifier's offset counted in the gain sigma through the gds/ID of
M4 at its drain voltage, picked other units for mirrors 1 and 2 and the load and predicted a gain sigma of 4.68%
at ff, over the sizing's 4% target. That pass was not kept, so the offset share and the target must be worked
out together with the 40-sample run.

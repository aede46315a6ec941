# Bandwidth study

The pixel's bandwidth at 10 nA is 59.1 kHz at tt, 51.4 kHz at ss and 70.6 kHz at ff after extraction
(`signoff run signoff/pixel.toml` on commit 6c194d4), against the 30 kHz row and the 300 kHz stretch row. On
the schematic the same benches read 59.8, 52.3 and 71.1 kHz. The first pole is PD, where mirror 1's diode gm
meets C_det (262.5 fF in the benches) and the gates of mirror 1's nine units (470 fF to 540 fF). The next poles
are mirror 2's diode node n1 (320 kHz to 470 kHz) and mirror 3's (about 2 MHz).

We made three families of attempts on the schematic, each with two variants. Each attempt's new devices were
sized from the gm/ID tables by a script beside its note, and each was run through the gain, bandwidth, supply,
threshold, power-up and mirror 2 loop benches of the landed build at tt, ss and ff, with 40 mismatch samples
(seeds 1001 to 1040) and an ngspice noise analysis from the detector current to node A. The notes, scripts and
raw figures are in the folders below, and each folder's `run.sh` regenerates its figures from the landed build.

| Attempt | Folder |
|---|---|
| Regulated input | `doc/bandwidth/regulated_input/` |
| Mirror gates driven by followers | `doc/bandwidth/buffered_gates/` |
| Mirror units no larger than the matching rows need | `doc/bandwidth/smaller_units/` |

## Results

Schematic figures at 10 nA, tt / ss / ff. Gains are the least and greatest from 1 nA to 100 nA at the locked
corners. The hot point is 1 nA at ff, 0.95 V and 85 C, and the cold point 100 nA at ss, 0.95 V and -40 C.

| Attempt | Bandwidth (kHz) | Supply (uA) | Gain | Hot / cold point | Gain sigma (ff) | Threshold sigma (ff) | Rows |
|---|---|---|---|---|---|---|---|
| Landed pixel | 59.8 / 52.3 / 71.1 | 1.13 to 1.17 | 61.7 to 65.6 | 68.79 / not run | 4.39% extracted | 4.95% extracted | met |
| Regulated input, amplifier load on VBP | 56.4 / 51.6 / 72.0 | 1.22 to 1.24 | 61.70 to 65.64 | not run | 4.85% | 5.86% | met, no gain |
| Regulated input, mirror 1 at 2/6 um | 64.0 / 58.3 / 84.5 | 1.22 to 1.24 | 61.79 to 65.71 | not run | 5.14% | 6.10% | gain sigma missed |
| Followers on mirrors 1 and 2 | 192.7 / 164.0 / 239.2 | 1.32 to 1.37 | 59.44 to 65.14 | 75.58 / 55.97 | 4.30% | 5.24% | gain missed at both points |
| Followers, smaller units | 194.6 / 165.9 / 239.7 | 1.32 to 1.37 | 59.13 to 65.14 | 76.83 / 55.20 | 4.82% | 5.62% | gain missed at both points |
| Follower on mirror 1 only | 186.0 / 158.6 / 223.5 | 1.24 to 1.29 | 61.41 to 65.31 | 66.84 / 61.29 | 3.84% | 5.35% | met |
| Smaller units, mirror 1 at 2/6 um | 79.2 / 67.3 / 97.4 | 1.13 to 1.17 | 62.1 to 65.5 | 69.48 / not run | 4.42% | 4.91% | gain missed at hot |
| Smaller units, mirror 1 at 1/8 um | 77.1 / 66.8 / 92.1 | 1.13 to 1.17 | 61.9 to 65.5 | 67.36 / not run | 4.56% | 5.03% | met |

- The regulated input holds PD, but the bandwidth bench holds the detector at the threshold, where the
  comparator runs linear and moves VBP. Its amplifier's PMOS load turns that into a current that cancels the
  regulation above a few kHz. On a bias line of its own the same input reached 79.6 kHz at ss, and mirror 1's
  gate node (about 90 kHz at tt) then set the bandwidth.
- A PMOS follower from PD to mirror 1's gate bus, biased by one VBP unit with one extra mirror 1 unit as a diode
  on the bus for damping, triples the bandwidth and keeps every row on the schematic. Its loop keeps 52 degrees
  or more at 100 nA. PD then moves down to 0.36 V to 0.45 V, where C_det is larger than the benches' value, so
  about 10% less bandwidth is expected once the detector step is rerun.
- A follower on mirror 2's gate bus fails the gain at both ends of the range, because at 1 nA and 85 C n1 sits
  at 7 mV and at 100 nA and -40 C the follower's VGS takes mirror 2's amplifier out of headroom.
- Smaller units alone give 28% more bandwidth and spend most of the gain sigma margin. A mirror 1 unit shorter
  than 8 um lifts the gain at the hot point past 69.12.

In every attempt the noise density at 1 kHz stays at 123 fA/sqrt(Hz) to 135 fA/sqrt(Hz), within 9% of the
landed pixel's, and the mirror 2 regulation loop keeps 65 degrees or more at 1 nA.

## Where 300 kHz stands

The best attempt, the follower on mirror 1, reaches 158.6 kHz at ss on the schematic. Its dominant pole is now
PD itself, the input unit's gm against C_det alone (154 kHz at tt), which no unit size moves. The next step
would combine it with a regulated input on a bias that the comparator cannot disturb, for example a second
diode in the shared bias cell, so that PD is held as well. Both loops then need their margins at 1 nA and
100 nA again.

The follower on mirror 1 is not yet adopted. Adopting it means a follower cell in a well of its own, a VBP port
on dap_amp and in every bench that places it, the sizing of the follower and its bias in the sizing step, the
layout, the rows after extraction and the crossings. None of that is built, so the pixel keeps its landed input
and signoff/pending keeps dapsim:stretch:bandwidth with the study's best figure.

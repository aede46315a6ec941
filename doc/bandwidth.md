# Bandwidth study

Before this study the pixel's bandwidth at 10 nA was 59.1 kHz at tt, 51.4 kHz at ss and 70.6 kHz at ff after extraction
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

## Adopted design

The pixel now carries the follower on mirror 1, with two changes against the study's attempt.

- Mirror 1's input unit has its drain on PD and its gate on the bus g1. The follower (2/0.5 um, chosen by the
  sizing step from its tables) has its gate on PD, its source and well on g1 and its drain on VSS.
- Two mirror 1 units are diodes on g1, one either side of the input unit, so the row stays symmetric. They
  damp the loop at 100 nA and keep a margin of about 67 degrees there, against 53 degrees with one.
- The follower's bias no longer comes from VBP. With a VBP unit as its source, the bandwidth bench peaked by
  4.8 dB at tt and 5.5 dB at ss near 100 kHz, and by none with VBP held by a 1 nF capacitor. The bench holds
  the detector at the threshold, where the comparator runs linear, and its VBP units carry OUT's swing onto VBP
  and from there into g1. A load unit with its gate on VREF now pulls a bias diode, and two copies of that
  diode feed g1, about 110 nA each. VREF is driven by dap_vref's four diodes at IREF, so it is a far stiffer
  node than VBP, and the response no longer peaks at any locked corner.

PD now sits one follower VSG below g1, at 0.30 V to 0.40 V at 10 nA, so the detector step's C_det grows from
262.5 fF to 312.8 fF (ss). The sizing step books the input unit's gm times the follower's gain against C_det as
the PD pole (110 kHz at ss), and holds the gate bus pole at twice that (1.47 MHz at ss).

| Figure at 10 nA | Landed pixel, extracted | Adopted, schematic | Adopted, extracted |
|---|---|---|---|
| Bandwidth, tt / ss / ff (kHz) | 59.1 / 51.4 / 70.6 | 134.2 / 108.2 / 170.3 | 129.4 / 104.3 / 163.8 |
| Supply current, tt / ss / ff (uA) | 1.13 to 1.16 | 1.52 / 1.51 / 1.55 | 1.51 / 1.50 / 1.54 |
| Mirror 1 loop margin at 1 nA / 100 nA (degrees, least) | | 89.2 / 67.4 | 89.0 / 67.1 |

The schematic figures come from `signoff sim signoff/pixel.toml ... --schematic` and the extracted ones from
`signoff run signoff/pixel.toml`. The supply grows by about 0.4 uA, the follower's bias branch and its two
sources.

## Where 300 kHz stands

The 300 kHz stretch row is out of reach after three recorded attempts. The dominant pole is now PD itself, the
input unit's gm against C_det alone. At ss and 10 nA the input unit runs near gm/ID = 23, so its gm is about
230 nS, and C_det at PD is 313 fF. Even a follower of unity gain leaves that pole at about 120 kHz, which no
unit size moves. Beyond it, only holding PD fixed would help, and the study's regulated input reached 80 kHz on
its own because mirror 1's gate node then set the bandwidth. A regulated input combined with the follower,
each on a bias that the comparator cannot disturb, is the remaining direction. Both loops would then need their
margins at 1 nA and 100 nA again.

# Smaller mirror units for bandwidth

## Design

At 10 nA the bandwidth of the pixel is set by one node, PD. The PD pole is gm of mirror 1's diode against C_det (262.5 fF) plus the gates of mirror 1's nine units (diode, four outputs, four amplifier tail units). The landed pixel spends 470 fF to 540 fF on those gates, twice C_det. The next pole, at n1, is 6 to 7 times higher. So the gate area worth removing is mirror 1's, and the mismatch that a smaller mirror 1 adds is paid back in mirror 3, whose node sat 35 times above the bandwidth on the landed pixel.

The units were chosen with the sizing's own prediction (`dapsim.pixel.sizing.evaluate`, `amplifier_checks` and `feasible` on the landed tables and Pelgrom fit, run from `predict.py` without changes to the project). Three findings set the choice:

- Mirror 2 cannot shrink usefully. Its node n1 is at 320 kHz to 470 kHz, and a smaller mirror 2 unit (2/10 um) costs 0.4 points of gain sigma at ff that mirror 1 needs more. A wider unit (6/10 um, 8/8 um) lowers the diode voltage, and the 1 nA hot check of mirror 2's amplifier then fails (predicted gain 70 to 92). Every variant keeps mirror 2 at 3/10 um.
- Two amplifier tail units instead of four take 2 of the 9 gates off PD, but the predicted gain at 1 nA hot falls to 55.5 to 59.5 and at 100 nA hot to about 59.3 on the candidates tried, both outside the sizing's 5% window, so the tail stays at four units (not simulated).
- Mirror 1's length is bound by the gain at 1 nA at ff, 0.95 V and 85 C, not only by matching. There mirror 2's outputs sit about 20 mV above ground, and a shorter mirror 1 unit raises the gain. The schematic gave 68.8 with the landed 2/8 um unit, 69.5 at 2/6 um and 73.5 at 3/4 um, against 69.12. The sizing's prediction of this point reads low (67.4 at 3/4 um).

Mirror 3 moves from 4/3 um to 8/4 um in every variant (1.30% of sigma at ff instead of 1.94%). Its node drops from 2.0 MHz to 0.9 MHz, still 12 times above the bandwidth.

| Unit (W/L, um) | Landed | Moderate | Limit | Narrow |
|---|---|---|---|---|
| p1 (mirror 1 and 4 tail units) | 2/8 | 2/6 | 3/4 | 1/8 |
| n2 (mirror 2) | 3/10 | 3/10 | 3/10 | 3/10 |
| p3 (mirror 3) | 4/3 | 8/4 | 8/4 | 8/4 |
| every other unit | landed | landed | landed | landed |

The moderate variant keeps the landed sizing's targets (predicted gain sigma at most 4.0% and threshold sigma at most 5.1%). The limit variant spends more of the margin (4.10% and 5.13% predicted). The narrow variant is a moderate one at the landed length of 8 um. It was added after the moderate variant missed the hot 1 nA gain, and it is the one we propose.

## Margin kept

The 40-sample sigma scatters by about 11%, and extraction added about 0.3 points on the landed pixel. On the landed pixel the 40 seeds measured 1.15 times the predicted gain sigma at ff, and on these variants 1.11 times. We keep the predicted gain sigma at ff at 4.1% at most. Then 4.1% x 1.11 + 0.3 = 4.85% is expected after extraction, which leaves about one point of the 11% scatter below the 5% row. The threshold is held at the landed 5.1% target (5.13% on the limit variant), because its prediction matched the 40 samples within 0.15 point, and 6.67% / 1.3 still holds. The limit variant has no margin left for an unlucky seed set after extraction, so we do not propose it.

## Figures

All figures are on the schematic, with the cells from `dapsim.pixel.cells.all_cells` of each variant's sizes in the landed benches and the kit's models. The landed rows are the same runs on the landed sizes, for comparison with the extracted figures of the pixel datasheet. Each figure comes from `run.sh`, which calls `predict.py` (prediction), `simulate.py nominal` (bandwidth, poles, noise, supply, gain, loop, power-up), `simulate.py mismatch` (40 samples) and `tables.py` (figures/tables.md). The JSON of every figure is in figures/.

### Bandwidth, poles, supply and noise at 10 nA

The poles are gm plus gds of each node's diode over the node capacitance from the operating point (cgg of gates, cdd and drain junction of drains, and the combined charge terms of the diode). The node list is NODES in `simulate.py`. The bandwidth is the -3 dB point from Idet to node A of the bandwidth bench. The PD node column is the -3 dB point of v(PD) in the same AC run, which measures the PD pole directly and checks the computed one. They agree within 6% on the landed and narrow variants, 7% on the moderate and 12% on the limit variant, so a factor of 2 error would show.

Noise is the ngspice noise analysis from Idet to node A of the bandwidth bench, input-referred. The density is at 1 kHz, and the RMS is integrated from 1 Hz to that corner's measured bandwidth. Idet is ideal, so the detector's own shot noise (57 fA/rtHz at 10 nA) is not included.

| Variant | Corner | f3db (kHz) | PD pole (kHz) | PD node, measured (kHz) | n1 (kHz) | n2 (kHz) | A (kHz) | Supply (uA) | Noise at 1 kHz (fA/rtHz) | Noise RMS, 1 Hz to f3db (pA) |
|---|---|---|---|---|---|---|---|---|---|---|
| landed | tt | 59.8 | 58.1 | 55.2 | 384 | 2054 | 3430 | 1.147 | 125 | 24.6 |
| landed | ss | 52.3 | 50.6 | 48.1 | 325 | 1863 | 3004 | 1.168 | 123 | 23.5 |
| landed | ff | 71.1 | 69.0 | 65.6 | 469 | 2314 | 3986 | 1.126 | 127 | 27.2 |
| moderate | tt | 79.2 | 75.5 | 70.6 | 384 | 923 | 3391 | 1.152 | 124 | 27.3 |
| moderate | ss | 67.3 | 65.0 | 60.9 | 325 | 833 | 2967 | 1.170 | 123 | 26.1 |
| moderate | ff | 97.4 | 91.3 | 85.3 | 469 | 1045 | 3945 | 1.130 | 127 | 30.3 |
| limit | tt | 89.7 | 88.7 | 79.4 | 383 | 923 | 3392 | 1.151 | 128 | 31.2 |
| limit | ss | 74.1 | 74.8 | 67.3 | 324 | 833 | 2968 | 1.169 | 125 | 27.9 |
| limit | ff | 114.3 | 110.7 | 98.6 | 468 | 1045 | 3944 | 1.130 | 131 | 34.6 |
| narrow | tt | 77.1 | 71.5 | 69.0 | 385 | 923 | 3392 | 1.151 | 125 | 26.7 |
| narrow | ss | 66.8 | 62.7 | 60.4 | 325 | 833 | 2966 | 1.171 | 124 | 25.5 |
| narrow | ff | 92.1 | 84.4 | 81.4 | 470 | 1046 | 3947 | 1.129 | 127 | 29.4 |

| Variant | Corner | C at PD (fF) | gm at PD (nS) | C at n1 (fF) | gm at n1 (nS) | C at n2 (fF) | gm at n2 (nS) | C at A (fF) | gm at A (nS) |
|---|---|---|---|---|---|---|---|---|---|
| landed | tt | 759 | 277 | 473 | 1141 | 283 | 3651 | 458 | 9863 |
| landed | ss | 734 | 234 | 470 | 957 | 267 | 3124 | 432 | 8163 |
| landed | ff | 806 | 350 | 494 | 1454 | 309 | 4485 | 498 | 12476 |
| moderate | tt | 605 | 287 | 473 | 1141 | 682 | 3956 | 462 | 9852 |
| moderate | ss | 589 | 241 | 470 | 958 | 643 | 3365 | 438 | 8158 |
| moderate | ff | 634 | 364 | 494 | 1455 | 747 | 4908 | 502 | 12452 |
| limit | tt | 546 | 304 | 474 | 1142 | 682 | 3956 | 462 | 9853 |
| limit | ss | 540 | 254 | 471 | 959 | 643 | 3367 | 438 | 8161 |
| limit | ff | 563 | 391 | 495 | 1455 | 747 | 4907 | 502 | 12449 |
| narrow | tt | 560 | 252 | 472 | 1142 | 682 | 3957 | 462 | 9854 |
| narrow | ss | 543 | 214 | 468 | 958 | 643 | 3365 | 438 | 8157 |
| narrow | ff | 589 | 313 | 493 | 1456 | 747 | 4911 | 502 | 12457 |

### Gain over the input range and after power-up

Gain bench at 1, 3, 10, 30 and 100 nA, and the power-up bench (10 us VDD ramp, gain read 490 us later). The ff_hot rows are the ff models at 0.95 V and 85 C. Values outside 58.88 to 69.12 are in bold.

| Variant | Corner | 1 nA | 3 nA | 10 nA | 30 nA | 100 nA | Power-up 1 nA | Power-up 10 nA |
|---|---|---|---|---|---|---|---|---|
| landed | tt | 64.79 | 64.91 | 65.08 | 64.72 | 63.15 | 64.80 | 65.08 |
| landed | ss | 65.09 | 64.83 | 64.80 | 64.30 | 61.70 | 65.09 | 64.80 |
| landed | ff | 65.09 | 65.30 | 65.64 | 65.33 | 64.05 | 65.10 | 65.64 |
| landed | ff_hot | 68.79 | 65.25 | 64.75 | 64.25 | 62.84 | 68.80 | 64.75 |
| moderate | tt | 64.75 | 64.78 | 64.97 | 64.76 | 63.40 | 64.75 | 64.96 |
| moderate | ss | 65.11 | 64.76 | 64.73 | 64.37 | 62.12 | 65.11 | 64.73 |
| moderate | ff | 65.00 | 65.07 | 65.45 | 65.35 | 64.28 | 65.00 | 65.45 |
| moderate | ff_hot | **69.48** | 65.27 | 64.65 | 64.28 | 63.13 | **69.48** | 64.65 |
| limit | tt | 64.94 | 64.85 | 64.97 | 64.80 | 63.60 | 64.94 | 64.97 |
| limit | ss | 65.52 | 64.90 | 64.78 | 64.42 | 62.28 | 65.52 | 64.78 |
| limit | ff | 65.26 | 65.13 | 65.43 | 65.41 | 64.55 | 65.26 | 65.43 |
| limit | ff_hot | **73.50** | 66.20 | 64.84 | 64.37 | 63.40 | **73.50** | 64.84 |
| narrow | tt | 64.63 | 64.78 | 64.98 | 64.67 | 63.16 | 64.63 | 64.98 |
| narrow | ss | 64.79 | 64.68 | 64.72 | 64.29 | 61.93 | 64.79 | 64.72 |
| narrow | ff | 64.84 | 65.10 | 65.49 | 65.23 | 63.99 | 64.84 | 65.49 |
| narrow | ff_hot | 67.36 | 64.79 | 64.56 | 64.17 | 62.74 | 67.36 | 64.56 |

### Mirror 2's regulation loop

m2_loop bench (Tian probe). At 100 nA at tt and ss the loop gain never reaches unity, and the bench then prints a margin of 180 degrees and no crossing. The mirror 1 and 3 units move the margins by 2.4 degrees at most.

| Variant | Corner | Phase margin at 1 nA (deg) | Unity gain at 1 nA (kHz) | Phase margin at 100 nA (deg) | Unity gain at 100 nA (kHz) |
|---|---|---|---|---|---|
| landed | tt | 67.6 | 21.4 | no crossing | no crossing |
| landed | ss | 72.3 | 14.3 | no crossing | no crossing |
| landed | ff | 65.1 | 28.7 | 105.9 | 238.9 |
| moderate | tt | 67.6 | 21.4 | no crossing | no crossing |
| moderate | ss | 72.4 | 14.4 | no crossing | no crossing |
| moderate | ff | 65.1 | 28.8 | 105.7 | 239.2 |
| limit | tt | 67.7 | 21.4 | no crossing | no crossing |
| limit | ss | 72.4 | 14.4 | no crossing | no crossing |
| limit | ff | 65.1 | 28.9 | 105.9 | 238.2 |
| narrow | tt | 67.6 | 21.3 | no crossing | no crossing |
| narrow | ss | 72.3 | 14.3 | no crossing | no crossing |
| narrow | ff | 65.1 | 28.7 | 108.1 | 237.4 |

### Mismatch at 10 nA

40 samples, seeds 1001 to 1040, with the kit's mismatch models: the gain bench at 10 nA (gain) and the threshold bench (ratio). The prediction is the sizing's, from `predict.py`. The landed sizes were not run again here. The "Prediction against 40 Monte Carlo runs" section of the "Pixel sizing" note gives 3.71%, 3.17% and 4.59% for the gain and 4.07%, 3.44% and 5.09% for the threshold on the schematic at tt, ss and ff, against 3.48% to 4.39% and 3.19% to 4.95% after extraction in the "dap_pixel datasheet".

| Variant | Corner | Gain sigma/mean | Predicted | Threshold sigma/mean | Predicted |
|---|---|---|---|---|---|
| moderate | tt | 3.54% | 3.14% | 3.90% | 3.96% |
| moderate | ss | 3.01% | 2.64% | 3.28% | 3.30% |
| moderate | ff | 4.42% | 3.98% | 4.91% | 5.03% |
| limit | tt | 3.61% | 3.22% | 3.97% | 4.02% |
| limit | ss | 3.05% | 2.69% | 3.33% | 3.34% |
| limit | ff | 4.54% | 4.10% | 5.03% | 5.13% |
| narrow | tt | 3.71% | 3.26% | 4.03% | 4.06% |
| narrow | ss | 3.20% | 2.76% | 3.42% | 3.40% |
| narrow | ff | 4.56% | 4.09% | 5.03% | 5.12% |

Every variant meets both rows on the schematic. With the 0.3 points of extraction, the narrow variant would sit near 4.9% at ff, inside the margin stated above.

## What limits the bandwidth now

- PD still sets the bandwidth. The bandwidth from Idet to node A is within 10% of the PD pole on every variant, and the other nodes are at least 4.8 times higher.
- C_det is now half of the PD node (262.5 fF of 540 fF to 590 fF on the narrow variant). With no gate at all, gm of mirror 1's diode against C_det alone gives 130 kHz to 210 kHz, so smaller units cannot reach the 300 kHz stretch row, as the "Bandwidth budget" section of "Dapsim architecture" says.
- Mirror 1's area is set by the gain sigma row and its length by the 1 nA hot gain, so the narrow variant is close to what this topology allows. More bandwidth at ss needs an input that holds PD at a fixed voltage.
- The 1 nA hot gain rises as mirror 1 gets shorter, because the drains of its outputs sit 0.9 V away from its diode while mirror 2 is regulating from 20 mV above ground. The sizing's prediction of this point reads 1 to 6 units low, so a mirror 1 length below 8 um must be checked by simulation.

## Not run

- No variant was laid out or extracted. On the landed pixel extraction added about 0.3 points of sigma and took 1% to 2% off the bandwidth (59.8 kHz on the schematic against 59.1 kHz extracted at tt).
- The supply, noise and bandwidth were run at the three locked corners only. The gain at ff, 0.95 V and 85 C was run nominally, without mismatch.
- The crossings outside the locked corners and the pixel_gain, dark and nominal threshold benches were not run for the variants.
- The landed sizes were not run with mismatch here.
- Two amplifier tail units were evaluated only by the sizing's prediction, which fails its 1 nA hot check, and were not simulated.
- Noise does not include the detector's shot noise, and no transient noise was run.

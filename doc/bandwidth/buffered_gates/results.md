# Buffered mirror gates

We drive the gate buses of mirror 1 and mirror 2 from a low impedance instead of from the diode-connected input units. Each input unit keeps its drain on the input node (PD for mirror 1, n1 for mirror 2), a follower from that node drives the shared gate bus (g1, g2), and the input node sees only the follower's gate. Mirror 2's amplifier tail units stay on g1, so the tail still carries four times the detector current. Every figure below is from the schematic at the locked corners. Nothing here has been extracted.

## Design

### Mirror 1: PMOS follower on a VBP current

- Follower M1f is a PMOS of 4/0.5 um with gate on PD, source on g1 and drain on VSS. Its n-well is tied to its source to remove the body effect, so its gain is close to 1.
- M1f is biased from VBP by one comparator bias unit (M1s, 2/10 um, about 100 nA). A constant bias keeps the follower's gain near 1 at every input current. A bias taken from a diode on g1 would load g1 with a conductance equal to the follower's gm, halve the follower gain and halve the PD pole with it.
- A PMOS follower puts PD one follower VSG below g1. PD moves down from 0.64 V to 0.69 V today to 0.36 V to 0.45 V at 10 nA. An NMOS follower would raise PD above g1 by its VGS. With its source near 0.7 V and its body at VSS, that VGS is larger than mirror 1's VSG, so M1a would leave saturation.
- One extra mirror 1 unit is placed as a diode on g1 (M1h1, the helper). With the constant bias alone, the g1 pole stays near 500 kHz to 600 kHz while the PD loop's crossing grows with the detector current, and the loop margin at 100 nA was 33 degrees. The helper adds the unit's gm to g1 and lowers the follower's gain at high current. This brings the margin at 100 nA to 52 degrees or more, for 2% of bandwidth at 10 nA and one detector current of supply.

### Mirror 2: NMOS follower into a diode sink

- Follower M3f is an NMOS of 8/1 um with gate on n1, source on g2 and drain on VDD.
- g2 sits at the NMOS diode voltage of mirror 2, which is 20 mV at 1 nA and 85 C. A current source from g2 to VSS cannot be saturated there, and a PMOS follower would need n1 below ground. The follower current is therefore sunk by two mirror 2 units connected as diodes on g2 (M3s1, M3s2). This makes the bias a multiple of the detector current (80 nA at 10 nA input, 8 nA at 1 nA, 800 nA at 100 nA).
- The diode sink halves the follower's gain, and n1 carries almost no capacitance of its own. The n1 loop then crosses above the g2 pole. A 9 um by 9 um MIM capacitor (cap_cmim, about 120 fF at the nominal 1.5 fF/um2) on n1 sets the crossing below the g2 pole.

### Attempt 2: smaller units

Buffering removes the unit capacitance from the PD and n1 poles, so the unit size now matters only for the g1 and g2 poles and the loop margins. The mismatch rows leave little room. With the landed sizes the 40-sample gain sigma/mean at ff is 4.30% against the 5% row. A scan at ff over the same 40 seeds gave the following (`scan_sizes.py`, with the command in `run.sh`). The scan was run before the final loop checks, with the helper unit in place.

| Mirror 1 unit | Mirror 2 unit | Gain sigma/mean at ff |
|---|---|---|
| 2/8 | 3/10 | 4.30% |
| 2/6 | 3/10 | 4.55% |
| 1/6 | 3/10 | 5.09% |
| 2/8 | 3/8 | 4.59% |
| 2/8 | 2/8 | 5.00% |
| 2/6 | 3/8 | 4.82% |

Attempt 2 uses 2/6 um for mirror 1 and 3/8 um for mirror 2. This is the smallest pair that stays under both rows. Its margin is 3.6% to the gain row (4.82% against 5%) and 16% to the threshold row (5.62% against 6.67%), both at ff. A 40-sample sigma scatters by about 11%, so the gain margin is inside the sampling error, and another seed set may fail the row.

### Circuit

Attempt 1, as run (attempt 2 changes only the unit sizes of mirror 1 to w=2u l=6u, including the helper, and of mirror 2 to w=3u l=8u, including the sink). The rest of dap_mirror_n2 (cascodes, amplifier load) and every other cell are the landed netlists.

```
.subckt dap_mirror_p1_buf VDD VSS IN OUT TAIL VBP GD G
Xm1d1 VDD VDD VDD VDD sg13_lv_pmos w=2u l=8u ng=1
Xm1b1 OUT G VDD VDD sg13_lv_pmos w=2u l=8u ng=1
Xm1t1 TAIL G VDD VDD sg13_lv_pmos w=2u l=8u ng=1
Xm1b2 OUT G VDD VDD sg13_lv_pmos w=2u l=8u ng=1
Xm1t2 TAIL G VDD VDD sg13_lv_pmos w=2u l=8u ng=1
Xm1a IN G VDD VDD sg13_lv_pmos w=2u l=8u ng=1
Xm1b3 OUT G VDD VDD sg13_lv_pmos w=2u l=8u ng=1
Xm1t3 TAIL G VDD VDD sg13_lv_pmos w=2u l=8u ng=1
Xm1b4 OUT G VDD VDD sg13_lv_pmos w=2u l=8u ng=1
Xm1t4 TAIL G VDD VDD sg13_lv_pmos w=2u l=8u ng=1
Xm1d2 VDD VDD VDD VDD sg13_lv_pmos w=2u l=8u ng=1
Xm1f VSS IN GD GD sg13_lv_pmos w=4u l=0.5u ng=1
Xm1s GD VBP VDD VDD sg13_lv_pmos w=2u l=10u ng=1
Xm1h1 GD GD VDD VDD sg13_lv_pmos w=2u l=8u ng=1
.ends dap_mirror_p1_buf

.subckt dap_mirror_n2_buf VSS VDD IN OUT D4 VCAS Y GD G
Xm3d1 VSS VSS VSS VSS sg13_lv_nmos w=3u l=10u ng=1
Xm3b1 D4 G VSS VSS sg13_lv_nmos w=3u l=10u ng=1
Xm3b2 D4 G VSS VSS sg13_lv_nmos w=3u l=10u ng=1
Xm3a IN G VSS VSS sg13_lv_nmos w=3u l=10u ng=1
Xm3b3 D4 G VSS VSS sg13_lv_nmos w=3u l=10u ng=1
Xm3b4 D4 G VSS VSS sg13_lv_nmos w=3u l=10u ng=1
Xm3d2 VSS VSS VSS VSS sg13_lv_nmos w=3u l=10u ng=1
Xm3s1 GD GD VSS VSS sg13_lv_nmos w=3u l=10u ng=1
Xm3s2 GD GD VSS VSS sg13_lv_nmos w=3u l=10u ng=1
Xm3f VDD IN GD VSS sg13_lv_nmos w=8u l=1u ng=1
Xcn IN VSS cap_cmim w=9u l=9u m=1
* cascodes and amplifier load: the landed lines of dap_mirror_n2, unchanged
.ends dap_mirror_n2_buf

.subckt dap_amp_buf VDD VSS IN OUT VBP
Xx1 VDD VSS IN n1 tail VBP g1 g1 dap_mirror_p1_buf
Xx2 VSS VDD n1 n2 d4 vcas y g2 g2 dap_mirror_n2_buf
Xxpair tail n1 d4 vcas y dap_m2_pair
Xx3 VDD n2 OUT dap_mirror_p3
.ends dap_amp_buf
```

dap_pixel_buf is dap_pixel with dap_amp_buf in place of dap_amp and VBP passed to it. The GD and G ports are separate only so that the loop benches can place a Tian probe between the driver and the gates. The gain runs at the hot and cold points showed that mirror 2's buffer costs the gain window (see below), so one more configuration was run. It is attempt 1 with mirror 2 left as landed (labelled "mirror 1 only").

## Results

Commands: `run.sh` regenerates everything. `size_followers.py` prints the table sizing (`sizing.txt`). `buffered.py` writes and runs the decks (into /tmp/bw_buffered_gates/runs) and stores the figures in `results.json` and `results_mc.json`. `summarize.py` computes the poles, noise and sigmas and prints `summary.txt`. The benches copy the landed gain, bandwidth, supply, threshold, powerup and m2_loop benches. Every bench that holds dap_amp_buf alone adds the shared bias cell (dap_bias, IBIAS = 100 nA) to supply VBP, and the power-up bench ramps that cell with VDD. The "landed" column is the landed schematic, run through the same scripts.

### Bandwidth, supply and noise at 10 nA

| Figure | Corner | Landed | Attempt 1 | Attempt 2 | Mirror 1 only |
|---|---|---|---|---|---|
| -3 dB bandwidth (kHz) | tt | 59.8 | 192.7 | 194.6 | 186.0 |
| | ss | 52.3 | 164.0 | 165.9 | 158.6 |
| | ff | 71.1 | 239.2 | 239.7 | 223.5 |
| Supply current (uA) | tt | not run | 1.346 | 1.345 | 1.266 |
| | ss | not run | 1.366 | 1.365 | 1.286 |
| | ff | not run | 1.319 | 1.318 | 1.241 |
| Input noise at 1 kHz (fA/rtHz) | tt | 124.7 | 124.8 | 131.5 | 124.9 |
| | ss | 123.4 | 123.4 | 129.6 | 123.5 |
| | ff | 126.5 | 126.7 | 134.4 | 126.8 |
| Input noise, RMS from 1 Hz to the bandwidth (pA) | tt | 24.6 | 43.8 | 44.5 | 42.5 |
| | ss | 23.2 | 40.4 | 41.1 | 40.4 |
| | ff | 26.6 | 46.4 | 47.3 | 45.1 |

The noise is ngspice's input-referred spectrum (inoise_spectrum, A/rtHz) of a noise analysis from Idet to node A on the bandwidth bench. The RMS integrates it from 1 Hz to each column's own measured bandwidth, so most of the rise in RMS comes from the wider band. The density at 1 kHz is the same as the landed cell's within 0.2% in attempt 1, so the followers add little noise there. Attempt 2's smaller units raise it by about 5%. The noise sources were not split by device.

### Poles by node at 10 nA

Each pole is the operating-point conductance over the node capacitance summed from the devices' operating-point capacitances (gate, drain and junction terms of every device on the node), with C_det = 262.5 fF on PD and the MIM capacitor counted at its nominal 120 fF. For a buffered input node the conductance is the input unit's gm times the follower's gain, and the figure is that loop's crossing. Node A is left out. Its capacitance is mostly the comparator's gates, which the script does not read.

| Node | Corner | Landed | Attempt 1 | Attempt 2 | Mirror 1 only |
|---|---|---|---|---|---|
| PD (kHz) | tt | 57 (277 nS, 769 fF) | 154 (255 nS, 263 fF) | 159 | 154 |
| | ss | 50 | 130 | 134 | 130 |
| | ff | 68 | 195 | 202 | 195 |
| g1 (kHz) | tt | | 1000 (3.54 uS, 563 fF) | 1458 (387 fF) | 1000 |
| | ss | | 888 | 1286 | 888 |
| | ff | | 1159 | 1703 | 1159 |
| n1 (kHz) | tt | 451 (1.12 uS, 394 fF) | 712 (559 nS, 125 fF) | 721 | 450 |
| | ss | 375 | 592 | 600 | 374 |
| | ff | 556 | 915 | 928 | 554 |
| g2 (kHz) | tt | | 1427 (4.77 uS, 532 fF) | 1926 (396 fF) | |
| | ss | | 1214 | 1635 | |
| | ff | | 1724 | 2336 | |
| n2, mirror 3 diode (kHz) | tt | 2058 (3.64 uS, 282 fF) | 2052 | 2053 | 2054 |
| | ss | 1869 | 1864 | 1865 | 1865 |
| | ff | 2315 | 2307 | 2307 | 2310 |
| Chain -3 dB from these poles (kHz) | tt | 56.4 | 180.0 | 174.6 | 159.7 |
| | ss | 49.1 | 150.1 | 145.5 | 133.1 |
| | ff | 66.9 | 231.1 | 224.3 | 202.9 |
| Measured -3 dB (kHz) | tt | 59.8 | 192.7 | 194.6 | 186.0 |
| | ss | 52.3 | 164.0 | 165.9 | 158.6 |
| | ff | 71.1 | 239.2 | 239.7 | 223.5 |

The chain estimate treats each buffered stage as a two-pole loop and the others as single poles. It lands 4% to 16% below the measured value.

As a cross-check of one pole, we compare the first stage on its own. The PD loop with the g1 pole predicts a -3 dB of 181.6 kHz at tt for attempt 1. The measured -3 dB of the g1 voltage in the same AC run is 204.0 kHz (151.4 against 174.4 kHz at ss, 232.7 against 255.4 kHz at ff), so the estimate is 11% to 13% low. A factor of 2 in C_det or in gm would show at once. The remaining gap is consistent with the peaking of the two-pole loop, which the estimate models only through the g1 pole.

### Gain

| Input | Corner | Landed | Attempt 1 | Attempt 2 | Mirror 1 only |
|---|---|---|---|---|---|
| 1 nA | tt, ss, ff | 64.79, 65.09, 65.09 | 64.63, 64.76, 64.83 | 64.64, 64.78, 64.84 | 64.58, 64.73, 64.80 |
| 3 nA | tt, ss, ff | 64.91, 64.83, 65.30 | 64.73, 64.63, 65.03 | 64.74, 64.64, 65.04 | 64.75, 64.61, 65.09 |
| 10 nA | tt, ss, ff | 65.08, 64.80, 65.64 | 64.74, 64.51, 65.14 | 64.74, 64.51, 65.14 | 64.84, 64.57, 65.31 |
| 30 nA | tt, ss, ff | 64.72, 64.30, 65.33 | 64.15, 63.74, 64.55 | 64.13, 63.72, 64.54 | 64.38, 64.01, 64.87 |
| 100 nA | tt, ss, ff | 63.15, 61.70, 64.05 | 61.23, 59.44, 62.68 | 61.06, 59.13, 62.59 | 62.80, 61.41, 63.57 |
| 1 nA | ff, 0.95 V, 85 C | 68.79 | **75.58** | **76.83** | 66.84 |
| 100 nA | ss, 0.95 V, -40 C | 61.76 | **55.97** | **55.20** | 61.29 |

Bold figures are outside the 58.88 to 69.12 window. At the locked corners every gain is inside the window, but attempt 2 at ss and 100 nA keeps only 0.25 of margin.

### Mismatch, 40 samples at 10 nA (seeds 1001 to 1040)

| Figure | Corner | Attempt 1 | Attempt 2 | Mirror 1 only | Limit |
|---|---|---|---|---|---|
| Gain sigma/mean | tt | 3.42% | 3.82% | 3.06% | 5% |
| | ss | 2.89% | 3.22% | 2.58% | |
| | ff | 4.30% | 4.82% | 3.84% | |
| Threshold sigma/mean | tt | 4.15% | 4.45% | 4.23% | 6.67% |
| | ss | 3.48% | 3.73% | 3.53% | |
| | ff | 5.24% | 5.62% | 5.35% | |

### Loop margins (Tian probe, degrees, with the unity-gain frequency)

| Loop | Corner | Attempt 1, 1 nA | Attempt 1, 100 nA | Attempt 2, 1 nA | Attempt 2, 100 nA | Mirror 1 only, 1 nA | Mirror 1 only, 100 nA |
|---|---|---|---|---|---|---|---|
| g1 follower | tt | 88.6 (18.7 kHz) | 53.1 (629 kHz) | 89.0 | 59.8 (716 kHz) | 88.7 | 53.2 (639 kHz) |
| | ss | 88.7 | 54.1 | 89.1 | 60.9 | 88.7 | 53.7 |
| | ff | 88.5 | 52.1 | 88.9 | 58.8 | 88.5 | 53.6 |
| g2 follower | tt | 84.4 (51 kHz) | 72.2 (2.4 MHz) | 87.4 | 77.2 | | |
| | ss | 135.5 | 71.4 | 144.9 | 76.2 | | |
| | ff | 83.2 | 73.3 | 86.1 | 79.4 | | |
| Mirror 2 regulation | tt | 66.7 | no crossing | 66.9 | no crossing | 67.7 | no crossing |
| | ss | 73.9 | no crossing | 74.4 | no crossing | 72.4 | no crossing |
| | ff | 65.2 | no crossing | 65.3 | no crossing | 65.3 | 105.9 |

"No crossing" means that the loop gain never reaches 1 (printed as 180 degrees by the bench). At 100 nA the regulation's DC loop gain drops to -7 dB to -26 dB with the mirror 2 buffer, against -9 dB to +2 dB without it, because the raised n1 pushes the amplifier out of its range.

### Power-up (10 us VDD ramp, gain 490 us later)

| Input | Corner | Attempt 1 | Attempt 2 | Mirror 1 only |
|---|---|---|---|---|
| 1 nA | tt, ss, ff | 64.63, 64.76, 64.83 | 64.64, 64.78, 64.84 | 64.58, 64.73, 64.80 |
| 10 nA | tt, ss, ff | 64.74, 64.51, 65.14 | 64.74, 64.51, 65.14 | 64.84, 64.57, 65.31 |

Every run settles to the DC operating point of the gain bench.

### Headroom

`summary.txt` lists every device whose VDS is below the model's saturation voltage (vdss) at 1 nA (ff, 0.95 V, 85 C) and at 100 nA (ss, 0.95 V, -40 C). The inner devices of the stacked cascodes and the amplifier load are below vdss in every configuration, as they are in the landed cell. The new failures are:

- At 1 nA hot, the 8/1 follower's VGS is slightly negative, so n1 sits at 7 mV, below g2 (53 mV). M3a and M4 run at 7 mV to 9 mV of VDS, where a 2 mV difference moves the ratio by several percent. This is the cause of the 75.6 gain. The diode sink units (53 mV) are also below vdss. Without the mirror 2 buffer, n1 is at the diode voltage as in the landed cell, and the gain is 66.8.
- At 100 nA cold, the follower lifts n1 by its VGS at 800 nA. Mirror 2's amplifier then holds no headroom. Its tail units (on g1) are 104 mV to 111 mV below vdss, and the drive side is out of range, so d4 no longer tracks n1.
- M1s, the VBP source of mirror 1's follower, is 42 mV (attempt 2: 53 mV) below vdss at 1 nA hot. It carries 0.12 V across it there, because g1 is only mirror 1's VSG below VDD. It still supplies most of its current, and the g1 loop keeps its margin.

## What limits the bandwidth now

- PD is now the dominant pole in every configuration. It is gm of the input unit at 10 nA against C_det alone (255 nS and 263 fF at tt), and no unit size can move it. Attempt 2's smaller units raise the g1 and g2 poles by 35% to 45% but the bandwidth by only 1%.
- The 300 kHz stretch row is missed. The best figure at ss is 165.9 kHz (attempt 2), 55% of the row, and PD at 130 kHz to 134 kHz at ss is the limit.
- The mirror 2 buffer adds only 4% to 7% of bandwidth over buffering mirror 1 alone, and it fails the gain window at both ends of the input range. It is not worth keeping in this form.
- C_det here is the bench's 262.5 fF. The PMOS follower lowers PD from about 0.65 V to 0.36 V to 0.45 V at 10 nA, where the ddnwpsub junction is larger (371 fF at 0 V and 273 fF at 0.55 V, Dapsim architecture, section Pixel). We expect roughly 10% less bandwidth on that account. C_det was not recomputed.

The next step is the regulated input that holds PD at a fixed voltage (a common-gate device between PD and mirror 1's input with a local amplifier), kept together with the mirror 1 follower. With PD held, the PD pole is multiplied by the local loop gain, and the g1 pole near 900 kHz at ss is the next limit. Mirror 2 should stay unbuffered until it has a follower whose level shift is near zero over temperature, or until its amplifier compares d4 with g2 rather than n1.

## Not run

- Layout, extraction and signoff. Every figure is from the schematic, and the extracted bandwidth of the landed pixel is 1% to 2% below its schematic bandwidth.
- The landed schematic's supply current (the datasheet gives 1.13 uA to 1.16 uA extracted).
- Mismatch runs at 1 nA, at 100 nA and at the hot and cold points. The 40-sample runs are at 10 nA only.
- The n-well of the mirror 1 follower (tied to g1) and the well-to-substrate capacitances in general, which the schematic omits.
- The MIM capacitor's actual value. The pole table counts it at its nominal 120 fF.
- The array supply under uniform light. Each pixel now draws 100 nA more from VBP's source in the dark (80 nA more for the mirror 2 sink at 10 nA), which lowers the 25-pixel limit of 42 nA per pixel.

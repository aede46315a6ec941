# Regulated input

## Design

A common-gate NMOS (mcas) now sits between mirror 1's diode and PD, with its source on PD and its drain on a new node g1. Mirror 1's diode, its four outputs and the four tail units of mirror 2's amplifier keep their gates on g1, so the tail still tracks the detector current. A local common-source NMOS (mamp) with its gate on PD drives the gate of mcas (node vg) against a PMOS current source (msource) on VBP, and holds PD near the amplifier's own gate voltage. The gates of mirror 1 leave PD, which now sees C_det and about 1 fF of the two new devices.

```
.subckt dap_amp VDD VSS IN OUT VBP
Xin VDD VSS IN g1 VBP dap_input
Xx1 VDD g1 n1 tail dap_mirror_p1
Xx2 VSS n1 n2 d4 vcas y dap_mirror_n2
Xxpair tail n1 d4 vcas y dap_m2_pair
Xx3 VDD n2 OUT dap_mirror_p3
.ends dap_amp
.subckt dap_input VDD VSS PD G1 VBP
Xmcas G1 vg PD VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
Xmamp vg PD vs VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xrdeg vs VSS VSS rhigh w=0.5u l=340u b=0 m=1
Xmsource vg VBP VDD VDD sg13_lv_pmos w=0.5u l=3.5u ng=1
.ends dap_input
```

dap_pixel passes its VBP port on to dap_amp (`Xxamp VDD VSS PD A VBP dap_amp`). The gain, power-up and loop testbenches have no VBP of their own, so the study adds the pixel testbenches' bias stimulus to them (dap_bias on a 1.0 V shared supply, 100 nA drawn out of VBP).

| Attempt | Mirror 1 unit (um) | mcas (um) | mamp (um) | msource (um) | Degeneration |
|---|---|---|---|---|---|
| first | 2/8 (landed) | 0.5/0.5 | 0.5/0.13 | 0.5/3.5 on VBP | rhigh 0.5/340 um, about 1.0 Mohm |
| second | 2/6 | 0.5/0.5 | 0.5/0.13 | 0.5/3.5 on VBP | rhigh 0.5/340 um |

We bias the amplifier from VBP and not from a multiple of the detector current. With a current that follows the detector, mamp's gate voltage (which is PD) moves by n UT per e-fold of detector current, exactly as mirror 1's diode did, so C_det would again be charged by the full swing and the loop would only defer the pole. A fixed current keeps PD within a few mV of its bias. The source carries 81.6 nA at tt, 76.2 nA at ss and 92.8 nA at ff (operating point at 10 nA).

mamp is as short as the kit allows, because the loop must stay stable while the PD pole (gm of mcas against C_det) moves over two decades with the detector current. Its intrinsic gain at L = 0.13 um is still about 20. Without degeneration (an earlier run of `run.py` with the resistor left out) the input loop had a phase margin of 33 degrees at 100 nA (tt), where the PD pole (about 2 MHz) comes within a factor of 5 of the vg pole. The 1 Mohm rhigh resistor in mamp's source raises its output resistance and so lowers the vg pole until it dominates at 100 nA. The margin rose to 44 degrees with 0.7 Mohm and to 56 degrees at 1.0 Mohm. It costs 82 mV on PD (PD sits near 0.45 V by the table estimate) and about 170 um2 of poly, folded.

`size.py` sizes the devices from the gm/ID tables and prints gm/ID, VGS, gm, the table capacitances and the poles it expects, at 1, 10 and 100 nA and every corner (its output is in `size.txt`). Note that the tables hold intrinsic capacitance only, so its vg capacitance (0.3 fF) is about a sixth of the operating-point value (1.9 fF) that includes overlaps and junctions.

## Results

Every figure is from the schematic at the locked corners (tt 1.0 V 27 C, ss 0.95 V 85 C, ff 1.05 V -40 C) with C_det = 262.5 fF. `run.sh` regenerates all of them. It takes the landed tt decks from `python3 -m dapsim deck BENCH --corner tt`, rewrites them for each attempt and corner in `run.py`, runs ngspice three at a time and writes `results.json`, which `tables.py` prints as the tables below. The landed rows are the same decks without the change.

### Bandwidth, supply and noise at 10 nA

The bandwidth is the bandwidth testbench (detector current to node A, -3 dB). "Own bias line" is the same testbench with msource's gate on a second dap_bias instead of VBP (see below). Noise is an ngspice noise analysis from Idet to node A in the bandwidth testbench, given as the input-referred current density at 1 kHz and as the RMS integrated from 1 Hz to the measured bandwidth on VBP. The supply is the supply testbench at each corner's own supply, and again at 1.0 V as the specification row states.

| Attempt | Corner | Bandwidth (kHz) | Own bias line (kHz) | Supply (uA) | Supply at 1.0 V (uA) | Noise at 1 kHz (fA/rtHz) | Noise RMS (pA) |
|---|---|---|---|---|---|---|---|
| landed | tt | 59.8 | | 1.147 | 1.147 | 124.7 | 24.7 |
| landed | ss | 52.3 | | 1.168 | 1.165 | 123.4 | 23.3 |
| landed | ff | 71.1 | | 1.126 | 1.128 | 126.5 | 26.7 |
| first | tt | 56.4 | 93.1 | 1.229 | 1.229 | 124.7 | 24.4 |
| first | ss | 51.6 | 79.6 | 1.244 | 1.242 | 123.4 | 23.4 |
| first | ff | 72.0 | 110.4 | 1.219 | 1.220 | 126.6 | 27.5 |
| second | tt | 64.0 | 122.9 | 1.227 | 1.227 | 130.7 | 26.5 |
| second | ss | 58.3 | 101.9 | 1.242 | 1.241 | 128.8 | 25.3 |
| second | ff | 84.5 | 149.6 | 1.218 | 1.219 | 133.4 | 30.8 |

### Poles by node

Each pole is a node's conductance over its capacitance, both from the operating point at 10 nA (`run.py` sums gm, gds, gmb, the intrinsic capacitance matrix, overlaps, fringes and junctions of every device on the node, plus C_det on PD). The PD row of an attempt is the open-loop pole of mcas against PD. The local loop lifts it well beyond the table, as the probe below shows. The estimate combines the input loop's response with one pole at each of g1, n1, n2 and A.

| Node | landed tt / ss / ff (kHz) | first tt / ss / ff (kHz) | second tt / ss / ff (kHz) |
|---|---|---|---|
| PD | 56.6 / 49.3 / 67.3 (779 fF, 277 nS at tt) | 223 / 194 / 276 (264 fF, 369 nS) | 223 / 194 / 276 |
| vg | | 8930 / 7930 / 10350 (1.9 fF, 108 nS) | 8940 / 7940 / 10360 |
| g1 | | 90.3 / 81.3 / 103.0 (517 fF, 293 nS) | 133.0 / 118.4 / 153.8 (362 fF, 303 nS) |
| n1, mirror 2 diode | 366 / 310 / 447 (497 fF, 1.14 uS) | same | same |
| n2, mirror 3 diode | 1940 / 1760 / 2190 | same | same |
| A | 3300 / 2890 / 3840 (477 fF, 9.9 uS) | same | same |
| Estimate of the -3 dB | 55.3 / 48.2 / 65.9 | 85.7 / 76.4 / 98.4 | 119.4 / 105.4 / 139.7 |
| Measured, own bias line | | 93.1 / 79.6 / 110.4 | 122.9 / 101.9 / 149.6 |
| Measured, on VBP | 59.8 / 52.3 / 71.1 | 56.4 / 51.6 / 72.0 | 64.0 / 58.3 / 84.5 |

Cross-check of one pole. The -3 dB frequency of v(g1) in the testbench with its own bias line is 81.9, 72.6 and 94.6 kHz for the first attempt against the g1 pole of 90.3, 81.3 and 103.0 kHz, and 121.0, 106.3 and 141.5 kHz for the second against 133.0, 118.4 and 153.8 kHz. On the landed pixel, v(PD) falls 3 dB at 55.2, 48.1 and 65.6 kHz against its pole of 56.6, 49.3 and 67.3 kHz. Every pair agrees within 12%, so a factor of 2 in the capacitance or the conductance would show.

### Gain over the input range and after power-up

Gain testbench at 1 to 100 nA, and power-up testbench (VDD ramped from 0 V in 10 us, gain read at 500 us) at 1 and 10 nA. The window is 58.88 to 69.12.

| Attempt | Corner | 1 nA | 3 nA | 10 nA | 30 nA | 100 nA | Power-up 1 nA | Power-up 10 nA |
|---|---|---|---|---|---|---|---|---|
| first | tt | 64.80 | 64.91 | 65.08 | 64.72 | 63.15 | 64.80 | 65.08 |
| first | ss | 65.09 | 64.83 | 64.80 | 64.30 | 61.70 | 65.09 | 64.80 |
| first | ff | 65.09 | 65.30 | 65.64 | 65.33 | 64.05 | 65.10 | 65.64 |
| second | tt | 64.85 | 64.96 | 65.13 | 64.81 | 63.28 | 64.85 | 65.13 |
| second | ss | 65.15 | 64.87 | 64.84 | 64.36 | 61.79 | 65.15 | 64.84 |
| second | ff | 65.17 | 65.35 | 65.71 | 65.46 | 64.23 | 65.17 | 65.71 |

The first attempt's gains match the landed ones to within 0.01, as they should, because the cascode passes the detector current unchanged at DC.

### Loops and mismatch

The input loop is probed by Tian's method between mamp's drain (vg) and mcas's gate, in the m2_loop testbench with the input devices placed by hand (`local_loop` in `run.py`). The mirror 2 loop is the m2_loop testbench itself. The mismatch figures are 40 samples (seeds 1001 to 1040) of the gain and threshold testbenches at 10 nA with the kit's mismatch models, all 40 converged at every corner.

| Attempt | Corner | Input loop PM, 1 nA (deg) | Input loop PM, 100 nA (deg) | Input loop UGF, 1 / 100 nA (kHz) | Mirror 2 PM, 1 / 100 nA (deg) | Gain sigma/mean | Threshold sigma/mean |
|---|---|---|---|---|---|---|---|
| first | tt | 88.7 | 56.4 | 317 / 9220 | 67.7 / 180 | 3.86% | 4.61% |
| first | ss | 90.1 | 59.6 | 270 / 7700 | 72.4 / 180 | 3.25% | 3.84% |
| first | ff | 85.3 | 62.6 | 428 / 10950 | 65.2 / 106.0 | 4.85% | 5.86% |
| second | tt | 88.8 | 56.6 | 317 / 9230 | 67.8 / 180 | 4.08% | 4.79% |
| second | ss | 90.1 | 58.4 | 270 / 7860 | 72.5 / 180 | 3.43% | 3.99% |
| second | ff | 85.4 | 62.8 | 427 / 10970 | 65.2 / 106.2 | 5.14% | 6.10% |

A mirror 2 margin of 180 means that its loop gain never reaches unity at 100 nA, as in the landed m2_loop testbench. The regulated input leaves mirror 2's loop where it was (landed 67.6, 72.3, 65.1 degrees at 1 nA).

The second attempt misses the gain-mismatch row. Its 2/6 um units (12 um2, three quarters of the landed area) give 5.14% at ff against the 5% limit, while the threshold error keeps a margin of 8.5% (6.10% against 6.67%). On the same seeds the first attempt, with the landed 2/8 um units, already gives 4.85% at ff, a margin of only 3%. On this seed set mirror 1 has no area to give, and the second attempt is not a valid sizing.

## What limits the bandwidth

- The input loop fails as built, because VBP is not a quiet bias. The bandwidth testbench holds the detector at the threshold (IREF / 256 = 10 nA), so the comparator sits in its linear region, and its output couples into VBP (v(VBP) moves by about 16 kohm times the detector current at DC and by more above a few hundred Hz). We did not trace the path. msource turns that into current at vg, which cancels mamp's drive from a few kHz up. On VBP the first attempt is slower than the landed pixel at tt (56.4 against 59.8 kHz). With msource on a bias line of its own the same circuit reaches 93.1, 79.6 and 110.4 kHz. Note that the degeneration makes this worse, because it divides mamp's gm by about 3.5 while msource's gm on VBP stays as it was.
- With a quiet bias, g1 sets the bandwidth. mirror 1's nine gates (517 fF for 2/8 um units) meet the diode's gm there, so the input pole moves from PD to g1 but hardly rises (90 kHz at tt against 57 kHz). The next pole, mirror 2's diode at 310 to 450 kHz, is far enough away that the cascade follows g1 within about 10%.
- Mirror 1 cannot shrink to raise the g1 pole, because the gain-mismatch row binds at ff.

The next step is a bias for msource that the comparator cannot disturb, either a separate bias line from a second diode in the shared bias cell (one more array port) or a local RC filter on msource's gate. g1 then needs a low-impedance drive as well, and the Dapsim architecture (Bandwidth budget) has that third lever: the gates of mirror 1 driven from a follower or from the local amplifier. The stretch row (300 kHz) stays out of reach with this input alone, because even with its own bias line the second attempt, with smaller units than the matching rows allow, reaches 102 kHz at ss.

## Not run

- The layout and extraction of dap_input. Every figure is on the schematic, so they compare with the landed schematic rows, not with the datasheet's extracted 59.1, 51.4 and 70.6 kHz.
- The power-up testbench with the bias cell ramping with VDD. The shared bias stays on a fixed 1.0 V supply (SHARED) as in the pixel testbenches.
- The dark testbench, the pixel_gain testbench, the crossings (ss at -40 C, ff at 0.95 V and 85 C) and a power-up at ff, 0.95 V and 85 C.
- The mismatch runs of the landed decks (the sizing report gives the landed 40-sample figures) and any run with C_det at the new PD voltage. PD now sits near 0.45 V instead of 0.64 V to 0.75 V, where the window's junction capacitance is higher (about 300 fF by the Dapsim architecture's 371 fF at 0 V and 273 fF at 0.55 V). The regulated input makes the bandwidth much less sensitive to C_det, but the loop margin at 100 nA falls slightly as C_det rises, and it was not rerun.
- A second sizing of mirror 1 between 2/6 and 2/8 um. It was not run because the 2/8 um units already leave only 3% margin.
- ngspice warns that the voltage on rhigh's internal nodes exceeds the model's vmax in the gain testbench. The resistor's value was not checked against a hand calculation at that point.

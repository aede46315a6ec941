# LDO undershoot and supply rejection

The LDO's amplifier now has a class-AB output. The pair drives NMOS loads whose gates sit at the middle of two
1.5 Mohm rppd strings between the pair's drains, so a difference current swings the two drains apart while
their common mode stays at the loads' VGS. The sink on the pass gate is driven from one drain. The pull-up is
driven from the other through a turn device and a PMOS diode with 660 kohm of rppd in its source, which expands
the pull-up a second time. Both currents grow exponentially with the error in weak inversion and fall back to
about 50 nA at balance. A follower from VIN limits the pull-down, a 2 pF cmim across the divider's upper string
hands FB the whole of a fast move of VOUT, and a 250 kohm string holds a 4 uA standing load on VOUT. The sizes
are in the LDO sizing report.

These notes record how the class-AB output meets the start-up and release rows, and the attempts on the two
stretch rows that it leaves open: the undershoot on a 10 uA to 100 uA load step (50 mV) and the supply
rejection at 10 kHz (40 dB).

## Signed-off design

Figures from `signoff run signoff/ldo.toml` on commit daf9c0e, on the schematic (the LDO has no layout yet).
The cells have not changed since.

| Corner | Undershoot 1 pF / 50 pF (mV) | Overshoot 1 pF / 50 pF (mV) | PSRR 5 uA / 100 uA (dB) | Quiescent (uA) | Least phase margin (deg) | Least margin, stage biased (deg) |
|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 34.7 / 35.2 | 22.8 / 22.0 | 30.0 / 29.5 | 6.41 | 83.4 | 72.1 |
| ss, 1.2 V, 85 C | 52.4 / 53.5 | 31.7 / 30.3 | 25.4 / 24.8 | 5.89 | 96.0 | 84.4 |
| ff, 1.3 V, -40 C | 19.1 / 19.6 | 13.6 / 13.1 | 36.7 / 36.5 | 7.06 | 62.9 | 54.6 |

The least phase margin at ff, 1.3 V, 85 C and 5 uA is 87.7 degrees. Each margin is the least over 5 uA and
100 uA, 1 pF and 50 pF, and the least of all is 62.9 degrees at ff, 5 uA and 50 pF. The biased margin is taken
with 49.7 nA drawn out of the pass gate, the pull-up's quiescent current at tt and 5 uA, so the pull-up stands
where its extra current begins. The dropout is 26.4 mV at ss.

The crossings run outside CI. `signoff sim signoff/crossings/ldo.toml dc loop loop_biased release --schematic`
at ff with slow passives, ss with fast passives and ss at -40 C, on commit 01819ef, gave a least margin of
55.4 degrees and a least biased margin of 46.7 degrees, both at ff with slow passives, 5 uA and 50 pF. The
release peak reached 1.0403 V at ss with fast passives, and 1.0468 V over 20 mismatch samples there at 85 C.
These are the thinnest margins of the design. The start-up bench was not run at the crossings.

At tt, 5 uA and 50 pF the loop bench gives 83.4 degrees at 506 kHz. The closed-loop response to a 1 mV step on
VREF gives 89.9 degrees at 482 kHz when read through the divider's transfer with its cmim, and the sizing model
predicts 88.3 degrees at 492 kHz. Read through a fixed half, the step response gives 100.1 degrees, which is why
the estimate now uses the divider's transfer.

### Start-up and release

| Corner | Start-up peak (V) | Release peak 1 pF / 50 pF (V) | Release settling to 5 mV, 1 pF / 50 pF (us) |
|---|---|---|---|
| tt, 1.2 V, 27 C | 1.0230 | 1.0212 / 1.0203 | 2.33 / 2.26 |
| ss, 1.2 V, 85 C | 1.0314 | 1.0312 / 1.0297 | 3.50 / 3.39 |
| ff, 1.3 V, -40 C | 1.0143 | 1.0105 / 1.0100 | 1.42 / 1.47 |
| ff, 1.3 V, 85 C | 1.0337 | 1.0349 / 1.0328 | not run |

The start-up peak is the greatest over 1 us and 100 us ramps, 5 uA and 100 uA, 1 pF and 50 pF. It is always
set by the 100 us ramp at 5 uA, where the gate must climb from the limit to near VIN. Over 20 mismatch samples
at ss and at ff, 1.3 V and 85 C, the start-up peak reaches 1.0404 V and the release peak 1.0416 V (1 pF), both
at ff, 1.3 V and 85 C. Against the landed design (1.0887 V and 1.1086 V) the gate no longer climbs on the tail
current. In dropout at VIN = 1.0 V and 100 uA the limit holds the gate at a VSG of 0.754 V at tt, 0.770 V at ss
and 0.734 V at ff, against 0.563 V at ss in regulation at 100 uA with the six-finger pass device.

The class-AB output gets its strength from the exponential of weak inversion, so its small-signal gain falls
about as 1/T^2 and the loop is fastest at ff and -40 C. That corner sets C_c, and the release at 85 C is the
tightest row. We traded the two by the load strings' resistance, the source string and C_c, and kept every
margin above 54 degrees.

## How the attempts were run

Every attempt edits the committed core and divider of commit 93bdd41 (the class-AB output with a 1 pF cmim and
no standing load) and keeps C_c at 3.683 pF and R_z at 118.8 kohm. `doc/ldo_study/variant.py` holds the edits,
and `doc/ldo_study/run.sh 93bdd41 VARIANT OUT` runs the psrr, load_step, quiescent, loop, loop_biased, dc and
dropout benches on the schematic at the three locked corners and at ff, 1.3 V and 85 C. The figures below come
from those runs. The doublet_3m run was repeated through the script, and it gave the same figures.

| Variant | Circuit |
|---|---|
| none | commit 93bdd41 as it stands |
| standing_load | 2 rppd of 0.5 x 245.3 um from VOUT to VSS, 250 kohm, 4 uA |
| feed_forward | cmim across the divider's upper string grown from 1 pF to 2 pF (36.5 um square) |
| standing_load_feed_forward | both of the above |
| adaptive_short | a 0.5/0.26 um PMOS from VIN into the tail with its gate on the pass gate |
| adaptive_long | the same with a 0.5/0.5 um PMOS |
| doublet_3m | each load string grows by 3 Mohm on its cm side, bypassed by a 2.65 pF cmim (42 um square) |
| doublet_6m | the same with 6 Mohm |

## Undershoot

| Variant | tt 1 pF / 50 pF (mV) | ss 1 pF / 50 pF (mV) | ff 1 pF / 50 pF (mV) | Quiescent tt / ss / ff (uA) | Least phase margin (deg) | Biased (deg) |
|---|---|---|---|---|---|---|
| none | 37.4 / 38.0 | 54.7 / 55.6 | 20.9 / 21.3 | 2.41 / 2.29 / 2.59 | 66.0 | 57.0 |
| standing_load | 34.8 / 35.4 | 50.6 / 51.2 | 19.1 / 19.4 | 6.42 / 5.89 / 7.07 | 65.9 | 55.2 |
| feed_forward | 33.5 / 34.0 | 49.9 / 50.7 | 18.5 / 18.9 | 2.41 / 2.29 / 2.59 | 57.1 | 48.8 |
| standing_load_feed_forward | 31.2 / 31.6 | 46.1 / 46.7 | 17.0 / 17.3 | 6.42 / 5.89 / 7.07 | 57.2 | 47.6 |

Every least margin is at ff, 5 uA and 50 pF. The undershoot is worst at ss and 85 C, where the pull-down is
weakest. Unlike the pull-up, the sink has no second expansion, and the swing of its drive is held to the
loads' headroom below cm, about 0.1 V at 85 C. The standing load narrows the ratio of the pass current across
the step, so the gate has less to travel. The larger cmim brings more of the step's error to the pair.

The two together met the row (46.7 mV at ss and 50 pF), but only with the C_c of commit 93bdd41. With them in
the generator, the sizing holds its 60 degrees of predicted margin by growing C_c to 3.910 pF and moving R_z to
70.2 kohm, and the undershoot returns to 53.5 mV at ss and 50 pF. Meeting the row would take the biased margin
to about 47 degrees, 2 degrees above its row, before extraction. We do not trade phase margin for a stretch row,
so the undershoot is out of reach after three recorded attempts. A stronger pull-down would need the sink
expanded a second time as the pull-up is, with another string and diode.

## Supply rejection

| Variant | tt 5 uA / 100 uA (dB) | ss 5 uA / 100 uA (dB) | ff 5 uA / 100 uA (dB) | Quiescent tt / ss / ff (uA) | Least phase margin (deg) | Biased (deg) |
|---|---|---|---|---|---|---|
| none | 30.6 / 30.0 | 26.0 / 25.3 | 37.3 / 37.0 | 2.41 / 2.29 / 2.59 | 66.0 | 57.0 |
| standing_load | 30.6 / 30.0 | 26.0 / 25.3 | 37.3 / 37.0 | 6.42 / 5.89 / 7.07 | 65.9 | 55.2 |
| adaptive_short | 32.3 / 42.1 | 28.4 / 39.1 | 38.7 / 47.5 | 2.58 / 2.51 / 2.74 | -290.8 | -313.9 |
| adaptive_long | 32.2 / 40.2 | 28.0 / 36.6 | 38.8 / 46.4 | 2.56 / 2.47 / 2.75 | -21.6 | -26.3 |
| doublet_3m | 35.4 / 34.8 | 30.5 / 29.8 | 42.2 / 41.9 | 2.42 / 2.29 / 2.59 | 66.3 | 57.3 |
| doublet_6m | 36.4 / 35.8 | 31.3 / 30.6 | 43.4 / 43.1 | 2.42 / 2.29 / 2.59 | 66.3 | 57.3 |

The PSRR at 10 kHz is the loop gain there. It is least at ss and 85 C, where the class-AB output's small-signal
gain is lowest, and 40 dB at that corner would need a unity-gain frequency near 1 MHz. The loop at ff and -40 C
is already near 1 MHz at 5 uA and 50 pF, above the output pole, and the same circuit carries about three times
more gain there.

- The standing load moved nothing, because it raises the output pole but not the loop gain at 10 kHz.
- The adaptive bias feeds the tail in proportion to the load. It lifted the PSRR at 100 uA by 9 dB to 14 dB,
  but the loop at 100 uA became unstable (negative margins) with either device, and the load step rang. A
  weaker device would give back the gain it adds.
- The doublet raises each load string from 1.5 Mohm to 4.5 Mohm or 7.5 Mohm below about 20 kHz and leaves it
  as it was near the unity-gain frequency. It gave 4.5 dB and 5.3 dB at ss with the margins unchanged, but it
  costs two 2.65 pF cmims and 6 Mohm to 12 Mohm of rppd. A doublet this low also settles with its own time
  constant (about 8 us for 3 Mohm and 2.65 pF), which no row measures.

The best figure is 30.6 dB at ss and 100 uA (doublet_6m), against 40 dB, so the PSRR is out of reach after
three recorded attempts. None of the supply-rejection attempts was adopted.

## Adopted

The standing load and the 2 pF cmim are in the generator, because they lower the start-up and release peaks
over mismatch by about 3 mV (1.0424 V and 1.0446 V before, 1.0404 V and 1.0416 V after) and keep every
binding row. They raise the quiescent current from 2.6 uA to 7.1 uA at ff, inside the 10 uA row, and lower the
least margins from 66.0 and 57.0 degrees to 62.9 and 54.6 degrees.

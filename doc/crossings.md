# Gain chain at the crossings

The gain bench (`benches/gain.sp`, dap_amp into dap_load at 10 nA) was run once outside CI at two crossings of
process, supply and temperature that the locked corners do not hold. The runs used the extracted netlists
(`parasitics = "rc"`) of this build's layouts and sizes, with these commands:

```
signoff sim signoff/pixel.toml gain --corner ss --at temp=-40
signoff sim signoff/pixel.toml gain --corner ff --at vdd=0.95 --at temp=85
signoff sim signoff/pixel.toml gain
```

The mismatch sigma is signoff's own 40-sample run with its fixed seeds. The gain row allows 58.88 to 69.12, and
the gain_mismatch row allows a sigma of 5% of the mean.

| Case | Process | VDD (V) | Temp (C) | Gain | Sigma/mean | Result |
|---|---|---|---|---|---|---|
| locked tt | tt | 1.00 | 27 | 64.69 | 2.5% | met |
| locked ss | ss | 0.95 | 85 | 64.51 | 2.1% | met |
| locked ff | ff | 1.05 | -40 | 65.03 | 3.2% | met |
| crossing, ss cold | ss | 0.95 | -40 | 63.95 | 3.1% | met |
| crossing, ff hot at low supply | ff | 0.95 | 85 | 65.98 | 2.0% | met |

These figures are from the sizes of the width-axis tables (mirror 2's cascode unit 1/10 um). The sizes of the 1 um
tables (a 2/10 um cascode) gave 64.74, 64.58, 65.07, 64.01 and 66.24 with the same commands.

## The first cut missed at ff, 0.95 V and 85 C

The architecture's first-cut sizes (cascodes of 4/4 um) were run on the schematic at the same crossing before the
sizing step existed (`signoff sim signoff/pixel.toml gain --schematic --corner ff --at vdd=0.95 --at temp=85`).
The gain was 69.35, just above the 69.12 limit.

A run of the chain with current probes between the stages showed the cause. At ff and 85 C the NMOS threshold is
so low that the diode of mirror 2 sits at 69 mV and the stacked 4/4 cascode diode above it at only 58 mV. That is
under 4 UT (123 mV), so the cascode diode leaves saturation. Its gate-source voltage then exceeds that of the
saturated output cascodes, the output drains of mirror 2 sit 15 mV above the diode's drain, and mirror 2's stage
ratio rises to 4.25.

The sizing now holds the stacked diode at 6 UT or more at every locked corner. On the 1 um tables it picked a 2/10
um cascode unit, and mirror 2's stage ratio at ff, 0.95 V and 85 C fell to 4.08 on the schematic. On the
width-axis tables it picks 1/10 um, whose diode sits at 7.3 UT to 12.0 UT over the locked corners, and the extracted
gain at the crossing is the 65.98 in the table above.

The dark pixel at ff and 85 C waits for the pixel layout and is still on the pending list.

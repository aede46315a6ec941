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

# Pixel parts at the crossings

The gain and threshold benches (dap_amp, dap_load and dap_comp with dap_vref and dap_bias, extracted with "rc")
were run once outside CI at the crossings below. `signoff/crossings/pixel.toml` includes the pixel configuration
and adds the sf and fs corners at 1.0 V and 27 C. CI does not run it. The commands were:

```
signoff sim signoff/crossings/pixel.toml gain threshold --corner ss --at temp=-40
signoff sim signoff/crossings/pixel.toml gain threshold --corner ff --at vdd=0.95 --at temp=85
signoff sim signoff/crossings/pixel.toml gain threshold --corner sf,fs
signoff sim signoff/crossings/pixel.toml dark --corner ff --at vdd=0.95 --at temp=85
```

The threshold sigma is signoff's own 40-sample run with every device mismatched. The gain rows allow 58.88 to
69.12, the threshold_error row 6.67% of the mean, and the dark_out row 0.1 V.

| Case | Process | VDD (V) | Temp (C) | Gain at 3 nA | Gain at 10 nA | Gain at 30 nA | Threshold sigma | Result |
|---|---|---|---|---|---|---|---|---|
| ss cold | ss | 0.95 | -40 | 64.48 | 64.33 | 63.76 | 4.52% | met |
| ff hot at low supply | ff | 0.95 | 85 | 71.21 | 66.72 | 65.42 | 3.09% | gain at 3 nA missed |
| sf | sf | 1.00 | 27 | 65.08 | 65.18 | 64.86 | 3.58% | met |
| fs | fs | 1.00 | 27 | 65.16 | 65.11 | 64.80 | 3.66% | met |

The dark pixel at ff, 0.95 V and 85 C holds OUT at 2.5 mV, with node A 159 mV below VREF (a schematic run of
`python3 -m dapsim deck dark --corner ff` with the temperature and supply edited gave the margin). CI holds the same
case at every process through the dark_out row.

## The gain at 3 nA misses at ff, 0.95 V and 85 C

A schematic run of the gain deck at that crossing, with probes on the first unit of each mirror, gave these stage
ratios and mirror 2 nodes:

| Input | Gain | Mirror 1 | Mirror 2 | Mirror 3 | Diode g3 (mV) | Outputs d4 (mV) | Cascode diode (mV) |
|---|---|---|---|---|---|---|---|
| 1 nA | 87.3 | 4.04 | 5.32 | 4.06 | 20 | 30 | 47 |
| 3 nA | 71.3 | 4.02 | 4.38 | 4.05 | 43 | 52 | 87 |
| 10 nA | 66.7 | 4.02 | 4.09 | 4.05 | 83 | 90 | 145 |
| 30 nA | 65.4 | 4.02 | 4.02 | 4.05 | 130 | 136 | 213 |

The NMOS threshold is so low at ff and 85 C that mirror 2's diode sits at 43 mV (1.4 UT) at 3 nA, out of
saturation, and the stacked cascode diode at 87 mV (2.8 UT) no longer holds the outputs at the diode's drain
voltage. The outputs sit 9 mV higher, and in this region that is 8% more current. Mirror 2's unit (3/10 um) and
its cascode unit (1/10 um, already the narrowest and longest unit of the tables) would both have to be longer
than 10 um to raise these voltages, and a narrower mirror 2 unit would raise its mismatch above the gain sigma
target. The case is listed on the pending list under dapsim:crossings with its figure.

# Whole pixel at the crossings

Once dap_pixel was laid out, the threshold and dark benches hold the extracted pixel whole, and the gain bench
still holds dap_amp into dap_load, because the chain's current reaches no port of the pixel. The same commands as
above were run once more on the extracted dap_pixel, without the sf and fs corners:

```
signoff sim signoff/crossings/pixel.toml gain threshold --corner ss --at temp=-40
signoff sim signoff/crossings/pixel.toml gain threshold --corner ff --at vdd=0.95 --at temp=85
signoff sim signoff/crossings/pixel.toml dark --corner ff --at vdd=0.95 --at temp=85
```

| Case | Process | VDD (V) | Temp (C) | Threshold sigma (whole pixel) | Threshold range of 40 samples | Dark OUT | Result |
|---|---|---|---|---|---|---|---|
| ss cold | ss | 0.95 | -40 | 4.57% | 0.898 to 1.111 | | met |
| ff hot at low supply | ff | 0.95 | 85 | 3.16% | 0.910 to 1.050 | 2.5 mV | met |

The gain figures are those of the table above. The gain bench holds the laid-out dap_amp, whose three mirror cells
are the ones that dap_pixel places, with other wiring between them. The gain at 3 nA still misses at ff, 0.95 V
and 85 C.

# LDO at the crossings

The dc and loop benches of dap_ldo were run once outside CI, on the schematic (the LDO has no layout yet), with the
resistor and capacitor corners against the opposite transistor corner and at ss cold. `signoff/crossings/ldo.toml`
includes the LDO configuration and adds the three corners. The command was:

```
signoff sim signoff/crossings/ldo.toml dc loop --corner ff_slow_passives,ss_fast_passives,ss_cold --schematic
```

| Case | Process | Res, cap | VIN (V) | Temp (C) | vout, 5 uA and 100 uA (V) | Least phase margin (deg) | Result |
|---|---|---|---|---|---|---|---|
| ff, slow passives | ff | wcs, wcs | 1.3 | -40 | 1.0006 and 0.9958 | 98.2 (5 uA, 50 pF) | met |
| ss, fast passives | ss | bcs, bcs | 1.2 | 85 | 1.0006 and 0.9914 | 85.4 (5 uA, 50 pF) | met |
| ss cold | ss | typical | 1.2 | -40 | 0.9991 and 0.9928 | 94.8 (5 uA, 50 pF) | met |

The vout row holds from 0.9914 V to 1.0006 V over the six points, and the phase_margin row from 85.4 to 126.2
degrees over the twelve. The hot-light rows, which the crossing configuration runs at all three corners at 1.3 V
and 85 C, gave vout of 1.0008 V to 1.0025 V and phase margins of 85.4 to 113.3 degrees.


Design review
=============

The first round of findings came from reading the plan against the specification and from small ngspice runs on
the kit models, before any design work. A second round of cases came later from reading the plan alone. The
tables hold every finding, what we did about it, and the test or run that covers it. A run named here is one that
the project makes in CI or one recorded in a report under ``doc/``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - An uncascoded mirror 2 (4/10 um at 40 nA) carries 25% more current at its output drain (0.58 V) than at
       its diode (0.15 V). The chain gain is then about 81 at every corner, outside 58.88 to 69.12, and the
       dropped_finger fault would read inside the window.
     - serious
     - Mirror 2 is cascoded: a stacked diode (m3ca, 4/4) over the diode unit biases four cascode units over
       the outputs, so both sides of the mirror see the same drain voltage. No extra current.
     - The gain row after extraction at tt, ss and ff (``signoff run signoff/pixel.toml``). The crossing runs
       in ``doc/crossings.md``, where the first-cut 4/4 um cascode missed at ff, 0.95 V and 85 C and the sized
       cascode meets the row. The stage-ratio test in ``tests/test_lookup.py``, which holds the tables'
       prediction to a simulation in both the cascoded and the uncascoded form. The dropped_finger fault, which
       cuts one output unit of mirror 2 off in the netlist and the layout alike, reads about 49 at ss and fails
       the gain row.
   * - 2
     - A 1 MHz LDO loop gives about 21 degrees of phase margin at ss, 5 uA to 11 uA and 50 pF, because the
       output pole falls to about 380 kHz.
     - serious
     - The loop is set from the phase-margin row, with the unity-gain frequency near half of the lowest
       output pole (150 kHz to 200 kHz). The binding rows cover 5 uA as well as 100 uA.
     - The phase_margin row on the LDO's schematic (``signoff run signoff/ldo.toml``) at 5 uA and 100 uA with
       1 pF and 50 pF at every corner, 89 to 122 degrees, with unity-gain frequencies of 115 kHz to 269 kHz.
       The row stays pending until the LDO has a layout.
   * - 3
     - The mean of 40 Monte Carlo samples scatters by about 0.6%, so judging a 1% to 2% systematic error from
       it within a factor of 1.5 is decided by the seed.
     - serious
     - The prediction is held to the 40-sample sigma and RMS gain error, which scatter by about 11%. The
       systematic error is held to a mismatch-free run. The mean is printed with its standard error, and an
       undecided case is listed.
     - The prediction check (``make prediction``, ``tests/test_prediction.py``) and its table in
       ``doc/sizing.md``. Sigma, RMS error and the mismatch-free systematic error pass at tt, ss and ff. The
       sample mean is undecided at all three corners and is listed (``dapsim:prediction``).
   * - 4
     - A whole copy of the locked pending list fails ``signoff run``, because signoff refuses a row under which
       nothing fails.
     - serious
     - ``signoff/pending`` holds exactly the rows that fail now, and each row is dropped when it is met.
     - ``signoff run signoff/pixel.toml`` in CI at every landing.
   * - 5
     - The threshold budget used a 16 um2 load in one place and 40 um2 in another, and the weak-inversion slope
       (25 mV) where the 640 nA load is in moderate inversion (about 41 mV at ff for 4/4 um).
     - minor
     - The sizing takes the load's area and slope from the tables. A run on the first-cut 4/10 um load gives
       74 mV per e-fold at tt and 27 C (640 nA to 1.74 uA), so its slope is larger still.
     - The sizing's slope test against a simulation of the load at tt (``tests/test_sizing.py``), and the
       threshold_error row after extraction with the prediction check beside it (see R1).
   * - 6
     - The kit draws an absolute width and length deviation (4 nm and 2 nm) on every instance, not scaled by
       area. A current-factor fit held to ``factuo`` alone reads 34% (NMOS) and 68% (PMOS) high.
     - minor
     - The Pelgrom fit is compared with the kit's full current-factor model.
     - ``tests/test_pelgrom.py``: the fitted current-factor term lies within 5% of the full model at both
       device types, and more than 15% above ``factuo`` alone.
   * - 7
     - At ff, 1.3 V and -40 C the pass device needs its gate near 0.8 V at 6 uA, above what a five-transistor
       amplifier with a PMOS pair can reach, so VOUT would rise toward 1.3 V.
     - minor
     - Bounds on the pair's Vsg, or a second stage that drives the gate. See also case 1 of the second review.
     - The LDO's amplifier is a current-mirror OTA, and the vout row holds 0.991 V to 1.001 V on the schematic
       at every corner and load (see S1).
   * - 8
     - Node A is not logarithmic at 640 nA. Its slope grows from 35 mV to 68 mV per e-fold between 0.1 uA and
       2.2 uA, so a logarithmic model fitted at 10 nA is 34% off across the range.
     - minor
     - The Verilog-A load uses an EKV form and is held at 3 nA, 10 nA and 30 nA.
     - The model_gain and model_threshold rows at tt (``benches/model.sp``, the Verilog-A model beside the
       extracted pixel), with worst errors of 1.66% and 1.64% against 10% in ``signoff run signoff/pixel.toml``.
   * - 9
     - At 1 nA of input the diode unit of mirror 2 sits at 74 mV, under 4 UT, and an uncascoded output set a
       floor of up to 179 nA at node A at ff and 85 C.
     - minor
     - The cascode of finding 1 holds the outputs at the diode's drain voltage. The pixel is characterised
       from 1 nA to 100 nA.
     - The crossing run at ff, 0.95 V and 85 C in ``doc/crossings.md``, which also showed that the stacked
       cascode diode itself must stay above 4 UT. The dark_out row holds OUT low with no input at 85 C and
       0.95 V at every process (2.5 mV at ff). At 3 nA and ff, 0.95 V and 85 C mirror 2 leaves saturation and the
       gain reads 71.2, a listed miss (``dapsim:crossings``).

Second review
-------------

Both cases were raised by reading the plan. We ran the shortest simulation that shows each, on the kit models.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - The LDO amplifier must turn the pass device down at light load when hot. A 2.1/0.13 um pass device
       with 1.3 V at its source and 1.0 V at its drain needs its gate at 0.836 V for 6 uA at ff and -40 C,
       and at 0.922 V at ff and 85 C. A five-transistor amplifier with a PMOS pair at a 0.5 V common mode
       stops near 0.82 V at 85 C, so the case holds for the plan.
     - serious
     - The LDO amplifier must reach the pass gate at ff, 85 C, 1.3 V and 5 uA as well as at the locked ff
       corner. The amplifier is a current-mirror OTA, whose output swings to within about 0.1 V of the input
       rail, and the sizing reads the pass device at that point.
     - The vout_hot_light and phase_margin_hot_light rows of the LDO configuration, on the schematic: 1.0025 V
       with the pass gate at 1.006 V, and 87.8 degrees at 50 pF. They stay pending until the LDO has a layout.
   * - S2
     - Nothing in the array makes the VREF that the threshold bench assumes. With VREF fixed at the value
       for a 10 nA threshold at tt and 27 C, the first-cut 4/10 um load moves node A by 30 mV at -40 C and by
       -29 mV at 85 C, so the threshold moves to 6.1 nA and 13.9 nA. That is outside the 20% threshold row.
     - serious
     - A shared VREF cell in the array: four parallel copies of the load device fed by an external 2.56 uA
       reference, used with mismatch in the threshold and page_read benches. The array is the later release.
     - Not built yet. The rule is in the reason of the ``dapsim:array`` row on the pending list.

Review of the landed gain chain
-------------------------------

These cases came from reading the changed plan and the landed sizing, layout and tests against simulations on the
kit models.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - With every part mismatched (chain, load, reference cell and comparator), 40 samples at ff, 1.05 V and
       -40 C gave a threshold sigma of 7.48% of the mean against the row's 6.67%. The sizing's 5.49% left the
       reference cell out, and a 40-sample sigma itself scatters by about 11%.
     - serious
     - The threshold prediction holds the reference cell's share (half the load's, from its four units), and
       the sizing must predict 5.1% or less at the worst corner. Each side of the comparator's pair and mirror
       load is two units, in A B B A. The sizing landed at 5.01% at ff.
     - The threshold_error row after extraction at tt, ss and ff (``signoff run signoff/pixel.toml``), where
       signoff's 40 samples gave 3.07% to 4.57% of the mean, worst at ff. The prediction check (``make prediction``) holds the predicted threshold sigma to 40 samples of the
       schematic with every part mismatched within a factor of 1.5: 3.97%, 3.33% and 5.01% predicted against
       4.11%, 3.45% and 5.18% measured at tt, ss and ff (``doc/sizing.md``).
   * - R2
     - The LDO output node is loaded by the pass device's own output conductance and the divider, not by its
       gm. At 6 uA and 50 pF its pole is near 20 kHz to 25 kHz, so a gate-dominant loop at 150 kHz keeps only
       about 8 degrees.
     - serious
     - Miller compensation from the pass gate to the output with a nulling resistor, both kit passives, sized
       from the split poles at every load current and rail capacitance.
     - The phase_margin row by the Tian loop-gain probe on the schematic (89.0 degrees worst over the locked
       corners, at ss, 5 uA and 50 pF). ``tests/test_ldo.py`` holds the sizing's predicted unity-gain frequency
       and phase margin to the probe at tt, 5 uA and 50 pF (168 kHz and 93.0 degrees predicted, 160 kHz and
       90.5 degrees simulated), and the step-response estimate to the probe within 10 degrees. The crossings
       with the resistor and capacitor corners are in ``doc/crossings.md``.
   * - R3
     - A pixel at 100 nA draws about 8.4 uA at tt, so a brightly lit 5 x 5 array draws about 210 uA, twice the
       LDO's rated load. The planned pass device reaches that current only with its output near 0.69 V.
     - serious
     - The datasheet states the array's input range under uniform light. The page-read bench stays at 20 nA.
     - ``doc/pixel_datasheet.md``: supply runs of the pixel schematic at 10, 20 and 40 nA at tt, ss and ff,
       fitted by a line, keep 25 pixels within the LDO's 100 uA up to 44 nA per pixel (44.1 nA at ff, the least).
       The array itself is not built yet (``dapsim:array``).
   * - R4
     - The gain leaves its window at the ends of the input range. At ss and 100 nA mirror 2's outputs keep
       0.10 V and the gain is 53.6. At 1 nA the stacked cascode diode sits at 2.7 UT and the gain rises to
       68.5 at ss and 96 at ff, 85 C and 0.95 V.
     - serious
     - The sizing holds every mirror output's headroom at 1 nA and 100 nA as well as at 10 nA, which widened
       mirror 3's unit to 8/3 um. The configuration holds the gain at 3 nA and 30 nA at every corner as rows of
       its own (gain_3n, gain_30n). The stacked cascode diode cannot reach 6 UT at 1 nA with the narrowest and
       longest unit of the tables (1/10 um): it sits at 3.7 UT at ss and 5.4 UT at tt, where the predicted gain
       is 67.8 and 65.5. That case is a listed miss.
     - The gain_3n and gain_30n rows after extraction (65.07 to 65.68 at 3 nA and 64.46 to 65.45 at 30 nA over
       tt, ss and ff). The sizing's ends table in ``doc/sizing.md``. The strict-xfail case for 6 UT at 1 nA in
       ``tests/test_sizing.py``.
   * - R5
     - The centroid test reads which unit is the diode from the cell description, and the ring test only checks
       that the Activ ring closes. A router that wired an end unit as the diode would pass both, and so would a
       ring on the wrong implant.
     - serious
     - The layout check (``python3 -m dapsim check``) extracts the drawn connectivity with KLayout's
       LayoutToNetlist and takes every role from the drawing: a diode unit is one whose gate is on its own drain,
       a dummy one whose terminals share a net. It holds the centroids of the diode and output units of every
       mirror, of the comparator pair and of dap_vref's units to 0.05 um in both axes, and each ring to one
       closed Activ loop on its implant and well, tied to the body net of the devices inside.
     - ``tests/test_layout_check.py``, with an end unit wired as the diode, rings open, missing, on the wrong
       implant or net, and a centroid just past the tolerance in both axes. The check runs on every built layout
       in CI (``make test``), and the ring_removed fault fails it.
   * - R6
     - The tables were swept at W = 1 um. The kit's lv devices carry more current per um as they widen (about
       twice as much at 8 um as at 1 um in weak inversion at L = 10 um), so node voltages in the sizing were 10
       mV to 20 mV off and the uncascoded mirror 2 stage ratio was 1.4% to 1.5% off.
     - minor
     - The tables hold a width axis (1, 2, 4 and 8 um, one finger), interpolated on log W, and every lookup
       names the width of its unit.
     - ``tests/test_lookup.py``: ID and gm/ID at unit widths of 2 um and 6 um agree with direct ngspice operating
       points within 1% at tt and ff for both devices (worst 0.17% on ID), and mirror 2's stage ratio agrees
       with a simulation within 1% in both the cascoded and the uncascoded form at tt, ss and ff (worst 0.03%).
   * - R7
     - The routing inside the mirrors is not symmetric, and dap_amp leaves about 12 x 27 um unused.
     - minor
     - The pixel floorplan places the seven single-well cells afresh around the window, and the router takes
       the comparator's matched nets x and y first, as straight drops between pads on the same vertical lines.
       The comparator inputs (node A and VREF) are not matched in length, and the routing inside the mirrors is
       unchanged.
     - The width and height rows after extraction (99.5 x 95.0 um against 128 x 113 um). The cell less the
       window and its cells' bounding boxes leaves 3413 um2 (36%) unused, of which 697 um2 is the rail channel.

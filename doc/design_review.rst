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
       prediction to a simulation in both the regulated form of T6 and the uncascoded form. The dropped_finger
       fault, which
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
       tt, ss and ff). The sizing's ends table in ``doc/sizing.md``. The stacked diode went with T6, and with it
       its strict-xfail case for 6 UT at 1 nA. The gain_1n and gain_100n rows now hold the ends.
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
       with a simulation within 1% in both the regulated and the uncascoded form at tt, ss and ff (worst 0.12%,
       regulated at ss).
   * - R7
     - The routing inside the mirrors is not symmetric, and dap_amp leaves about 12 x 27 um unused.
     - minor
     - The pixel floorplan places the seven single-well cells afresh around the window, and the router takes
       the comparator's matched nets x and y first, as straight drops between pads on the same vertical lines.
       The comparator inputs (node A and VREF) are not matched in length, and the routing inside the mirrors is
       unchanged.
     - The width and height rows after extraction (99.5 x 95.0 um against 128 x 113 um). The cell less the
       window and its cells' bounding boxes leaves 3413 um2 (36%) unused, of which 697 um2 is the rail channel.

Review of the signed-off pixel
------------------------------

These cases came from running the signed-off pixel and the LDO on its schematic outside CI: the kit's filler on
the pixel, an independent loop-gain probe and transients of the LDO, the gain chain from 1 nA to 100 nA at the
crossings, and the bandwidth pole by pole.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1
     - ``.ci/run`` started as a background job of a non-interactive shell passes SIGINT on as ignored, and the
       interrupt test found the step and its ngspice runs alive after the signal.
     - serious
     - The test starts its step with the default SIGINT disposition. The step keeps the usual meaning of an
       ignored signal.
     - ``test_interrupt_test_passes_with_sigint_ignored`` in ``tests/test_spice.py`` runs the SIGINT case from a
       pytest that is such a background job, and fails on the test as it was. ``.ci/run`` was run both ways on a
       clean clone (closing note of issue 15).
   * - T2
     - The committed model bench differed from the rebuilt one by chance (f1 = 79299 against 79299.1), because
       Magic numbers the pieces of an rc net in another order from run to run and hangs a coupling capacitor on
       another piece of the same net.
     - serious
     - The fit reads the extracted netlists with each net's pieces joined and the lines sorted
       (``dapsim/extracted.py``), and writes five significant digits.
     - ``test_fit_does_not_depend_on_the_numbering_of_the_extraction`` in ``tests/test_model.py`` fits twice, from
       the extraction and from a copy with every piece renamed, every coupling capacitor moved to a random piece
       of its net and the lines shuffled, and compares the sweeps and the written bench byte for byte. It fails
       when the fit reads the netlists as Magic wrote them. Two extractions of this build joined to the same text.
   * - T3
     - The hand-over model's load is fitted at tt, while VREF comes from a real dap_vref at the simulated corner,
       so its threshold is off by 11% at ss and 36% at ff.
     - serious
     - The model is fitted at tt, ss and ff, each at -40 C, 27 C and 85 C, and its wrapper interpolates the fits
       at the kit's own corner parameters. The gain is read with a sense source on both sides.
     - The model_gain and model_threshold rows at tt, ss and ff in ``signoff run signoff/pixel.toml``, with the
       gain and threshold at 1 nA and 100 nA printed beside them.
   * - T4
     - The kit's filler covered 81% of the detector window once the pixel was wrapped in a seal ring.
     - serious
     - The window carries the nofill layers (datatype 23) of Activ, GatPoly, Metal1 to Metal5, TopMetal1 and
       TopMetal2 over its whole area.
     - The layout check on every built layout fails where a nofill layer leaves part of a window uncovered
       (``tests/test_layout_check.py``, with one layer missing). ``scripts/window_fill.py`` wraps the pixel in the
       kit's seal ring and runs the kit's filler: 90.0% of the window lay under fill of some layer on the build
       before the change (commit 3587755), and 0.0% on this one, while the filler still fills around the pixel.
   * - T5
     - The LDO's output peaks at 1.094 V at start-up and 1.108 V on load release, over the pixel rail's 1.05 V.
     - serious
     - The error amplifier's output stage is class AB. Its loads carry local common-mode feedback, so the sink
       and the pull-up on the pass gate grow exponentially with the error and fall back to about 50 nA at
       balance. A follower from VIN limits the pull-down, and a 2 pF cmim across the divider's upper string hands
       FB a fast move of VOUT whole.
     - The startup_peak, release_peak and their hot-light rows, and 20 mismatch samples at 85 C, in ``signoff run
       signoff/ldo.toml`` on the schematic: start-up 1.0314 V at most (1.0887 V before), release 1.0349 V at most
       (1.1086 V before), and over mismatch 1.0404 V and 1.0416 V. The crossing runs add the start-up and release
       benches with the passives against the opposite transistor corner (``doc/crossings.md``). The rows stay in
       ``signoff/pending`` only because the LDO has no layout yet.
   * - T6
     - The gain leaves its window below 10 nA at ff, 0.95 V and 85 C (71.2 at 3 nA), because mirror 2's stacked
       cascode diode leaves saturation.
     - serious
     - Mirror 2's output cascode is regulated. A PMOS-pair amplifier, whose tail is four mirror 1 units, holds the
       output drains at the diode's voltage. Its NMOS load is a stack of eight 0.5/10 um units a side, so it keeps
       out of the same low-voltage trap. The first schematic runs are in ``doc/mirror2_study.md``, and the sizing
       in ``doc/sizing.md``.
     - The crossing runs of ``python3 -m dapsim crossings`` in ``doc/crossings.md``: at ff, 0.95 V and 85 C the
       extracted pixel reads 68.14 at 1 nA (87.08 before) and 65.09 at 3 nA (71.22 before), 68.15 after
       power-up, and a 40-sample gain sigma of 4.87% of the mean at 1 nA. The powerup_1n_hot row holds that point
       in CI. The crossing runs also hold the 1 nA sigma at the other cases. At ss, 0.95 V and -40 C it was 5.25%,
       a listed miss, and it reads 4.55% with the follower on mirror 1 (crossing runs of b6e4955).
   * - T7
     - 300 kHz needs a regulated input and low-impedance mirror gates together, not a regulated input alone.
     - minor
     - The bandwidth study records three families of attempts on the schematic (a regulated input, followers on
       the mirror gates, smaller units). The best, a follower on mirror 1's gates, is adopted: the follower drives
       the gate bus from PD, two mirror 1 units damp the bus, and the follower's bias comes from VREF.
     - ``doc/bandwidth.md``, the m1_loop bench with its margin rows, and ``dapsim:stretch:bandwidth`` in
       ``signoff/pending`` with the bandwidth row's figure after extraction, 104.3 kHz at ss (51.4 kHz before).
   * - T8
     - The layout check passed a mirror row drawn B B A B B, and metal covered matched gates unevenly.
     - minor
     - The layout check requires a same-size dummy at both ends of every matched row, and reports the metal
       over each matched group. The routes now keep off gates where a cell allows it, and the Metal4 rails keep off
       the pixel's children: 12 of the pixel's 52 gates lie partly under metal, against 46 before, and none under
       Metal3 or Metal4. What is left is in the comparator: Metal2 over 0.3%, 3.4%, 3.8% and 2.1% of the input
       pair's units, and Metal1 over 2.1%, 2.0%, 2.0% and 0.7% of its load mirror's (``build/check/report.txt``).
     - ``tests/test_layout_check.py``, with a row without dummies and a row with a dummy at one end only.
   * - T9
     - The LDO's PSRR at 10 kHz is its loop gain there, and 40 dB needs a unity-gain frequency near 1 MHz.
     - minor
     - Three recorded attempts (a standing load, adaptive biasing and a pole-zero doublet) in the LDO undershoot
       and supply rejection note. The best, a doublet in the load strings, reached 30.6 dB, and adaptive biasing
       made the loop unstable at 100 uA. The row is out of reach after three attempts.
     - ``dapsim:stretch:psrr`` in ``signoff/pending`` with the psrr row's figure, 24.8 dB at ss and 100 uA on the
       schematic.
   * - T10
     - The gain rows hold dap_amp into dap_load, not the drawn pixel.
     - minor
     - The pixel_gain bench holds the whole extracted dap_pixel. It sweeps VREF at the ports until OUT crosses
       half the supply and reads that voltage through the current-voltage curve of a second dap_load.
     - The gain_pixel row at tt, ss and ff. ``tests/test_benches.py`` compares the method with a sense source on
       the pixel's own load on the schematic at tt (64.99 against 65.14), and fails it with the sense swapped or
       a second load on the curve.
   * - T11
     - The LDO's passives were typical in every signed-off run.
     - minor
     - The locked ss corner sets res and cap at wcs, and ff at bcs. The crossings put the passives against the
       opposite transistor corner at -40 C and 85 C.
     - ``signoff run signoff/ldo.toml`` on the schematic of the class-AB design: vout 0.9968 V to 0.9995 V, least
       phase margin 62.9 degrees (ff, 5 uA, 50 pF) and 87.7 degrees for the hot-light row. The crossing runs in
       ``doc/crossings.md``.
   * - T12
     - The model cannot stand in for the pixel, and the LEF let a router cross the window.
     - minor
     - The LEF covers the window with an obstruction on every metal, less the PD pin on Metal1, and the four
       Metal4 straps are pins. The wrapper ``views/dap_pixel_model.spice`` has the pixel's six ports in order,
       draws the pixel's supply current and keeps C_det in the bench.
     - ``tests/test_views.py`` on the committed LEF and on drawn cases. The model_supply and model_bandwidth rows,
       and ``test_wrapper_drops_into_the_threshold_bench_by_name`` in ``tests/test_model.py``.
   * - P1
     - Holding d4 at the top of the stacked cascode diode gave a gain of 74 at every corner.
     - serious
     - The stacked diode is gone. M3 is a plain diode on n1, and the amplifier compares d4 with n1.
     - The gain rows from 1 nA to 100 nA after extraction (``signoff run signoff/pixel.toml``): 64.75 to 65.07
       at 1 nA and 61.70 to 64.06 at 100 nA over tt, ss and ff, and 64.80 to 65.65 at 10 nA. The dropped_finger
       fault still fails the gain row.
   * - P2
     - The amplifier's four tail gates load PD, which the bandwidth budget did not count.
     - serious
     - The tail gates sit on mirror 1's gate node, which is PD while the input is a plain diode. The sizing books
       mirror 1's five units and the four tail units in the PD pole and holds it at 45 kHz (49.6 kHz predicted at
       ss). Its search moved mirror 1 to 2/8 um and mirror 3 to 4/3 um.
     - The bandwidth row after extraction: 59.1 kHz at tt, 51.4 kHz at ss and 70.6 kHz at ff, against 30 kHz
       (69.7, 60.9 and 82.7 kHz before). With the follower on mirror 1 the tail gates hang on the driven gate bus
       and no longer load PD.
   * - P3
     - A triggered pull-up on the LDO's gate comes too late or stands at several microamperes.
     - serious
     - No triggered device. The class-AB stage's pull-up grows with the error from the amplifier's own balance,
       so the amplifier's offset moves its wake-up point, and the peak rows run over mismatch samples.
     - The startup_peak_mismatch and release_peak_mismatch rows, 20 samples at ss and at ff, 1.3 V and 85 C:
       1.0404 V and 1.0416 V at most against 1.05 V on the schematic.
   * - P4
     - A fast pull-up closes a fast loop that the phase-margin row cannot see.
     - serious
     - The loop is also probed with 49.7 nA drawn out of the pass gate, the pull-up's quiescent current at tt and
       5 uA, so the pull-up stands where its extra current begins. The release bench prints its settling to 5 mV.
     - The release_phase_margin row at 1 pF and 50 pF, 5 uA and 100 uA: 54.6 degrees at least (ff, 5 uA, 50 pF)
       against 45, and release_settling printed at 1.42 us to 3.50 us (``signoff run signoff/ldo.toml``).
   * - P6
     - With the amplifier the pixel's slope is about 89 A/A, and 25 pixels reach the LDO's 100 uA near 41 nA.
     - minor
     - The datasheet's array input range counts the amplifier's tail.
     - ``doc/pixel_datasheet.md``, from the supply runs of the pixel schematic at 10, 20 and 40 nA at tt, ss and
       ff. The supply_current row after extraction reads 1.13 uA to 1.16 uA at 10 nA, 40 nA more than before.
       The page-read and bias items of P6 belong to the array, issue 22.
   * - P7
     - A follower biased from VBP let the comparator's kick on VBP into mirror 1's gate bus.
     - serious
     - With the detector at the threshold, the comparator runs linear and its VBP units carry OUT's swing onto
       VBP. Through a VBP source into the gate bus, the bandwidth bench peaked by 4.8 dB at tt and 5.5 dB at ss,
       and by none with VBP held. The follower's sources now mirror a load unit on VREF, which dap_vref holds at a
       far lower impedance.
     - ``test_bandwidth_agrees_with_the_pd_pole`` in ``tests/test_benches.py``, which also requires less
       than 0.1 dB of peaking at tt and failed with the sources fed from VBP (1.1 dB).
   * - P8
     - The datasheet gave no IBIAS, although the supply current rises with it.
     - minor
     - The VBP port row states the benches' 100 nA.
     - ``doc/pixel_datasheet.md``, rebuilt and compared by ``make test``.

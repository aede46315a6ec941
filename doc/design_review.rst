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
       2/10 um cascode meets the row. The table-level stage-ratio test in ``tests/test_lookup.py`` (cascoded
       form met, uncascoded form a listed miss). The dropped_finger fault is not entered yet and stays pending.
   * - 2
     - A 1 MHz LDO loop gives about 21 degrees of phase margin at ss, 5 uA to 11 uA and 50 pF, because the
       output pole falls to about 380 kHz.
     - serious
     - The loop is set from the phase-margin row, with the unity-gain frequency near half of the lowest
       output pole (150 kHz to 200 kHz). The binding rows cover 5 uA as well as 100 uA.
     - Not built yet. The LDO loop bench at 5 uA and 100 uA with 1 pF and 50 pF is on the pending list.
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
     - The sizing's slope test against a simulation of the load at tt (``tests/test_sizing.py``). The
       threshold_error row waits for the threshold bench and is on the pending list.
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
     - Not built yet (``dapsim:ldo_sizing``). The vout row at ff will cover it.
   * - 8
     - Node A is not logarithmic at 640 nA. Its slope grows from 35 mV to 68 mV per e-fold between 0.1 uA and
       2.2 uA, so a logarithmic model fitted at 10 nA is 34% off across the range.
     - minor
     - The Verilog-A load uses an EKV form and is held at 3 nA, 10 nA and 30 nA.
     - Not built yet. The model rows are on the pending list.
   * - 9
     - At 1 nA of input the diode unit of mirror 2 sits at 74 mV, under 4 UT, and an uncascoded output set a
       floor of up to 179 nA at node A at ff and 85 C.
     - minor
     - The cascode of finding 1 holds the outputs at the diode's drain voltage. The pixel is characterised
       from 1 nA to 100 nA.
     - The crossing run at ff, 0.95 V and 85 C in ``doc/crossings.md``, which also showed that the stacked
       cascode diode itself must stay above 4 UT. The dark-pixel crossing waits for the pixel and stays on the
       pending list (``dapsim:crossings``).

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
       corner. A current-mirror OTA, whose output swings to within about 0.1 V of the input rail, is the
       planned first choice. The LDO is not built yet.
     - Not built yet. The rule is in the reason of the ``dapsim:ldo_sizing`` row on the pending list, and the
       LDO configuration will carry the case as a row of its own.
   * - S2
     - Nothing in the array makes the VREF that the threshold bench assumes. With VREF fixed at the value
       for a 10 nA threshold at tt and 27 C, the first-cut 4/10 um load moves node A by 30 mV at -40 C and by
       -29 mV at 85 C, so the threshold moves to 6.1 nA and 13.9 nA. That is outside the 20% threshold row.
     - serious
     - A shared VREF cell in the array: four parallel copies of the load device fed by an external 2.56 uA
       reference, used with mismatch in the threshold and page_read benches. The array is the later release.
     - Not built yet. The rule is in the reason of the ``dapsim:array`` row on the pending list.

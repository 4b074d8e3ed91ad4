Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the locked
limits and the plan. They worked cases by hand and reported only faults that they could show. A
second review of the plan followed. This page keeps each finding, its fix, and the test or run that
covers it now. Where the covering test is not built yet, the row says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R1
     - The +3d replica carries 4 to 7 times the null current, so 20 um units draw 3.2 to 3.7 mA
       and push linearity-mode power to 22 to 24 mW.
     - serious
     - Replica units of two 5 um fingers. The quad draws about 2 mA at typical.
     - ``power`` at tt prints the core, quad, follower and total currents in each mode.
   * - R2
     - At -30 dBm per tone the products lie 60 to 70 dB under the tones, near the numerical floor
       of default tolerances and linear resampling.
     - serious
     - reltol 1e-5, 5 ps maximum step, two levels and an IM3 slope check of 3 +/- 0.5 dB/dB.
       The post script also rejects any step above 5.05 ps.
     - ``tests/test_measure_twotone.py`` (a linear passive reads below -100 dBc, a cubic of known
       IIP3 reads it within 0.1 dB). ``make halfstep`` reruns ``iip3_linear`` at 2.5 ps.
   * - R3
     - Outside the clamp window the servo has no restoring error, and a dead-supply start can
       stall.
     - serious
     - Changed with the second review: the OTA drives vg directly and a follower from ``vclamp``
       holds vg up. In place of an upper clamp on vg, low-VT diodes hold ``sa`` and ``sb`` within
       about 0.65 V of vdd, so the OTA stays in its input range and its error keeps pointing vg
       down.
     - The sign-off rows ``servo_window_null``, ``start_from_upper_rail``,
       ``start_from_lower_rail`` and ``start_after_mode_switch``, and ``function``, each at every
       corner. ``make window`` and ``make starts`` record the same runs in ``runs/``.
   * - R4
     - The model's second-order term through the source coil alone misses the gate branch's
       return path and errs by 4.4 dB at the null.
     - serious
     - The model will take the whole input network's impedance at 2f and at the tone spacing from
       an .ac of that network.
     - Not built yet. The model, its closed-form test and the ``model`` bench are listed in
       ``signoff/pending``.
   * - R5
     - At ss_hot Ct detunes the input while gm falls, so linearity-mode S11 reaches -7.1 dB.
     - serious
     - Ls 4.5 nH, Lg 11 nH and Ct near 2 pF put the resonance near 906 MHz.
     - ``ac_gain`` and ``ac_linear`` at every corner, on the schematic with estimated wire loads.
       The extracted core is not drawn yet.
   * - R6
     - The plan's noise budget used a gamma near 0.4, where the kit gives 1 to 1.4.
     - moderate
     - Budget with the kit's gamma. M1 keeps 3.0 mA in gain mode.
     - ``noise`` at every corner. The one-device gamma run is not built yet.
   * - R7
     - Ladder halves fed by separate sources differ, which moves the null by 5 to 6 mV per 1 %.
     - moderate
     - The OTA now drives vg, so the top source and the bottom sink of the string must match.
       Both are long, wide mirrors of one current.
     - Not covered yet. The mismatch run will show the spread.
   * - R8
     - The null error was budgeted at one sigma, and short RA/RB segments mismatch by about 1 %.
     - moderate
     - Budget at 2.7 sigma. RA and RB are eight parallel 2.4 kOhm segments each.
     - Not built yet (``mismatch`` bench, listed in ``signoff/pending``).
   * - R9
     - The servo's slope factor spans 14 dB over the corners, so a loop compensated at tt loses
       margin at ss_cold.
     - moderate
     - The OTA is compensated for at least 55 degrees at a feedback factor of 1.5.
     - ``servo_loop`` at every corner.
   * - R10
     - A failed operating point silently becomes a transient one and can leave the servo in a
       dead state that the benches accept.
     - moderate
     - ``.nodeset`` on vg. The ``ac_linear``, ``iip3_linear`` and ``servo_loop`` post scripts fail
       on the transient fallback, on vg outside the window and on ``sa - sb`` above 1 mV, and
       ``function`` fails on ``sa - sb`` above 1 mV before its tone. The ``power`` bench fails on
       the transient fallback only, so that it still reports the power of a servo in a wrong
       state. The planted fault with the OTA's inputs swapped is caught there, at 50 mW.
     - ``tests/test_measure_servo.py`` and ``tests/test_measure_scripts.py``, with real ngspice
       logs of a failed operating point.
   * - R11
     - One reference finger against 24 input fingers sets 2.4 mA, not 3.0 mA.
     - moderate
     - A 5:4 copy of iref plus half a unit to make up for the source coil's DC drop.
     - ``power`` at tt prints the gain-mode core current (6.0 mA for both sides).
   * - R12
     - The follower's body effect caps its gain near 0.72.
     - moderate
     - Budgeted. The follower is 100 um of nfet_01v8_lvt with a 1.75 mA sink.
     - ``ac_gain`` at every corner.

Second review
-------------

Both cases held for the plan as it stood, so the servo was changed before it was built.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - S1
     - With the clamp on the centre tap of a string driven from its top, switching from gain mode
       leaves the clamp feeding the ladder. The OTA then settles with its output at vg - 3d, where
       the taps pair up and ``sa = sb``, a stable false null 170 to 240 mV below the true one.
     - serious
     - The OTA drives vg itself, a pMOS source feeds the top of the string and one nMOS sink draws
       the same current at the bottom, so clamping vg keeps the tap spacing.
     - The row ``servo_window_null`` (one sign change across the window) and the three start rows,
       each at every corner.
   * - S2
     - The user's input coupling capacitors load the tap vg through the feed resistors, which puts
       a pole below the servo's crossover with the wrong sign of error above it.
     - serious
     - The OTA drives vg directly, with low impedance in band. The port table allows coupling
       capacitors up to 1 nF.
     - ``servo_loop`` runs with 1 nF coupling capacitors at every corner. ``function`` runs with
       100 pF.

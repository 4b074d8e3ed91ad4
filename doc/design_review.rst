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
     - ``power`` at tt prints the core current (read in the source coils), the follower current,
       the quad with the bias, and the total in each mode.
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
     - Lg 16 nH, Ls 3.2 nH and Ct near 1.65 pF put the resonance near 900 MHz (changed for
       noise with D2 below).
     - ``ac_gain`` and ``ac_linear`` at every corner on the extracted core, and at the crossings
       in ``make crossings``.
   * - R6
     - The plan's noise budget used a gamma near 0.4, where the kit gives 1 to 1.4.
     - moderate
     - Budget with the kit's gamma, which the one-device run reads at 1.9 to 2.0 at 3 mA. M1 keeps
       3.0 mA in gain mode.
     - ``noise`` at every corner. ``make noise-record`` runs the one-device gamma bench and the
       noise summary (``runs/noise.txt``).
   * - R7
     - Ladder halves fed by separate sources differ, which moves the null by 5 to 6 mV per 1 %.
     - moderate
     - The OTA now drives vg, so the top source and the bottom sink of the string must match.
       Both are long, wide mirrors of one current.
     - ``make ladder`` prints each step around vg at every corner (``runs/ladder.txt``). The
       30-seed run of ``make mismatch`` prints the spread of the steps.
   * - R8
     - The null error was budgeted at one sigma, and short RA/RB segments mismatch by about 1 %.
     - moderate
     - Budget at 2.7 sigma. RA and RB are eight parallel 2.4 kOhm segments each.
     - ``make mismatch`` reads each seed's servo point against that seed's own input-pair null,
       with the loop opened in the same run (``runs/mismatch.txt``). The model's mismatch bench
       is not built yet and is listed in ``signoff/pending``. Raising RA by 1 % has not been
       run.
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
     - ``power`` at tt prints the gain-mode core current, read in the source coils (6.17 mA for
       both sides on the extracted core, with the lower DC resistance of the 3.2 nH coils).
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

Review of the first circuit
---------------------------

The first transistor-level circuit was run at corners outside the five (the crossings of the
ranges) and over 30 mismatch seeds, and its netlists were read.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - D1
     - At ss, -40 C, 1.71 V with res and cap low, the servo started from the lower rail settled
       with vg at 0.51 V, every replica off, ``sa`` = ``sb`` = vdd and a tone gain of -49.9 dB.
       The floor was a res_high_po drop against a low-VT gate-source voltage, and the 1 mV null
       check accepted the state.
     - serious
     - The clamp now senses vg with a 10 um finger of the input device against 25 uA of the bias
       block and lifts vg where that finger starves, so the floor tracks the input device and
       leans on no resistor. It was reviewed before it was built (C1 to C3 below). Every
       linearity-mode check also fails when ``vdd - sa`` or ``vdd - sb`` is under 50 mV.
     - ``start_vg_low`` at ``ss_cold_low_rc`` in ``make crossings`` (``runs/crossings.txt``), and
       the start rows at every corner. ``tests/test_measure_servo.py`` and
       ``tests/test_measure_function.py`` hold the starved-replica check with either sum starved.
   * - D2
     - Gain-mode NF was 5.02 dB at ss_hot and 5.23 dB at ff, 85 C, 1.71 V with passives high.
     - serious
     - The noise summary showed the input devices at about 60 % of F - 1 at the worst points, and
       the one-device run reads the kit's gamma near 1.9. The input device's share grows with
       Ct squared, so the gate-source MIM went from 33 to 28 um square, with Lg 16 nH and Ls
       3.2 nH. More gain-mode current with a smaller load was tried first and changed nothing.
     - ``noise`` at every corner on the extracted core. ``make noise-record``
       (``runs/noise.txt``) and ``make crossings``.
   * - D3
     - Over 30 seeds the 1 mV bound on ``sa - sb`` voided 8 samples, because at equilibrium
       ``sa - sb`` is the OTA's own offset, then about 0.9 mV sigma.
     - moderate
     - The OTA's load mirror dominated its offset. It is now degenerated by poly, and the input
       pair is four times larger, for 0.23 mV sigma. The bound stays at 1 mV.
     - ``make mismatch`` (``runs/mismatch.txt``) reads ``sb - sa`` of every seed against the same
       bound.

Review of the clamp change
--------------------------

The new clamp was reviewed before it was built by a reviewer who had only the specification and
the changed plan. The reviewer ran small ngspice decks of the clamp with the kit's models, with an
ideal 15 uA sink in place of the OTA.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - C1
     - The plan took the floor from a sweep at a drain voltage of 0.45 V, but the sense device's
       drain sits at vg plus the pull-up's gate-source voltage, 1.0 to 1.4 V. Drain-induced barrier
       lowering puts the floor 30 to 47 mV lower, up to 321 mV below vg_mirror at ff, 85 C,
       outside the window of the open-loop sweep.
     - minor
     - The sense finger was halved to 10 um, so the floor sits where it carries 2.5 uA/um. The
       block bench reads the floor with the OTA's 15 uA drawn at 163 to 205 mV below vg_mirror
       over the five corners, inside the 300 mV window.
     - ``mode_switch_dc`` (``floor_mv``) in ``make blocks``, and ``servo_window`` at every corner
       (one sign change over vg_mirror - 0.3 V to vg_mirror + 0.3 V).
   * - C2
     - Starting from the floor, ``sb`` sits within 13 to 38 mV of vdd, above the OTA's stated input
       range at 1.8 V and higher, and nothing in the plan showed that the OTA still drives vg up
       there.
     - moderate
     - No change to the circuit. The open-loop sweep and the start benches at 1.89 V show that
       the OTA drives vg up from the floor, where the stencil's error is tens of mV.
     - ``servo_window`` at ff_cold and ff_hot (1.89 V), where the net current into vg changes
       sign once with at least 47 uA of push below the null. ``start_vg_low`` and
       ``start_mode_switch`` at every corner and at ``ss_hot_1v89`` and ``ff_cold_high_rc``.
   * - C3
     - The clamp's own loop has 22 to 37 degrees of margin with 1 to 3 pF at vg while it holds the
       floor in linearity mode.
     - minor
     - A 1 pF MIM from ``iclamp`` to vg, which the reviewer found to give at least 50 degrees with
       1 to 3 pF at vg. The servo loop keeps 76 to 85 degrees with it.
     - The start benches at every corner and crossing, which settle without ringing. The clamp's
       own loop gain is not measured by any bench, because its sense gate and its pull-up share
       vg inside the mode switch.

The reviewer found no fault in the clamp's headroom (25 uA delivered at ss, -40 C, 1.71 V),
its starts from a dead supply and from either rail, its state at the servo's operating point, and
the separation of the 50 mV check between good operating points (212 mV or more) and a servo at
the floor.

Review of the model change
--------------------------

The first model took only the input device, and it read 3.5 dB (linearity mode) and 4.7 dB (gain
mode) above the two-tone IIP3 at the output at tt, while it agreed within 0.7 dB with the IIP3 at
the core's drains. The changed plan adds each side's output stage as a second weakly nonlinear
device, with a 2 x 2 matrix of responses between the devices from .ac runs. It was reviewed before
it was built by a reviewer who had only the specification and the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - M1
     - The follower fitted against its gate and source voltages from ground, cubic in the source
       voltage, cannot hold the terms of (vg - vs)^n. On a 100 um follower with a 1.75 mA sink the
       fitted second- and third-order forms came out 12 dB and 40 dB high.
     - serious
     - The output stage's controls are the follower's gate-source voltage and the output level,
       swept over +/-150 mV, and the fit is of total degree 6 and of degree 4 in the output level.
     - ``model`` at tt (``model_gain_mode``, ``model_linearity_mode``).
   * - M2
     - The 1.75 mA sink is a third nonlinear device on the output node, of the same size as the
       follower's own terms.
     - serious
     - The output stage's current is read at the output node's forcing source, so the fit holds
       the follower, the sink and the linear 2 kOhm together.
     - ``model`` at tt.
   * - M3
     - The input device's body swing is left out. Its source moves about 0.43 times vgs, worth
       0.3 to 0.8 dB of IIP3.
     - minor
     - No change. The model agrees with the transistors within 0.4 dB in both modes at tt, and the
       body swing stays listed as not modelled in the datasheet.
     - ``model`` at tt.
   * - M4
     - A sample's draw changes with ``reset``, with plain ngspice settings, and with a MOS
       instance added ahead of the circuit.
     - minor
     - The point deck adds no MOS instance, uses no ``reset``, and runs under signoff's own
       ngspice settings. Plain settings gave vg = 0.7976 V at seed 21, where the two-tone record
       has 0.8324 V.
     - ``make mismatch``, whose 30 servo points from the model's bench equal those of the
       two-tone bench (vg 0.78392 to 0.8353 V in both).
   * - M5
     - Eq. (5) has no vgs^2 vds term, which at the gm3 null outweighs gm3 sevenfold, and
       eq. (7) is the single-tone intercept, 4.8 dB above the two-tone one.
     - minor
     - The printed device figures carry the equation in their names (``hd3_eq5_dbc``,
       ``vip3_eq7_v``), and the amplifier's IIP3 comes from the nonlinear-current analysis with
       every cross term.
     - ``tests/test_model_device.py`` and ``tests/test_model_intercept.py``.

The reviewer's harmonic-balance solution of a random network of two devices with two controls each
agreed with the plan's third-order expression within 0.01 dB. The reviewer did not open the CISNA
netlist, and did not check the cascode's own nonlinearity, capacitance nonlinearity or the
res_high_po loads.


Review of the drawn core
------------------------

With every locked row met on the extracted core, the netlists, benches, layout script, drawn core
and datasheet were read again, and the core was also extracted with wire resistance for that
review alone. Each finding is a case that was run or computed. The core was then redrawn, and the
records below were made on the redrawn core.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - E1
     - The device row was ``a b`` (eight replica units) ``b a``: common centroid, but the replicas
       were not interleaved with the input pair, so a gradient reached the pair and its replicas
       unequally.
     - serious
     - One row of 32 identical units, 12 a side and the eight replicas, mirrored about the centre.
       Side a, side b and the two sums sit at the centre. The single +3d and -3d units sit half a
       pitch either side of it (-2.01 and +2.01 um), and the -d and +d groups at +0.67 and
       -0.67 um. The tap lines run the whole row, so each gate strap crosses each tap once.
     - ``layout/lna_core.tcl`` prints the centroids, and ``make parasitics`` records them with
       each tap's coupling to ``gp`` and ``gn`` (``runs/parasitics.txt``).
   * - E2
     - Each replica unit was an isolated two-finger cell and each input half a 12-finger cell. With
       the kit's stress terms the unit needed 24 mV more gate voltage than the input half at equal
       current density, and no netlist passed ``sa``, ``sb`` or ``sd``.
     - serious
     - Every input and replica unit is the same strip of four 2.5 um fingers with a dummy gate at
       each end, and the schematic passes the drawn ``sa`` and ``sb`` (0.79 um) and ``sd``
       (0.33 um) on each. Magic's extraction carries none of them, so the signed-off runs see no
       stress. The bias reference and the clamp's sense device moved to the same 2.5 um fingers.
     - ``lna_core_null`` on the schematic and on the extracted core, which also reads the input
       pair's own null at fixed VDS (``replica_above_pair_mv``), and ``make ladder`` on the
       schematic.
   * - E3
     - The ``sa`` and ``sb`` load segments sat on opposite halves under one met2 vdd bus fed from
       its left end, and wire resistance moved the null by 22 mV.
     - serious
     - RA and RB segments interleaved in common centroid under a 5 um met4 vdd bus fed at the
       centre. The script estimates 0.362 and 0.365 mV of drop at the two sums' load tops.
     - ``make parasitics`` (``runs/parasitics.txt``).
   * - E4
     - Each 5 um input finger was contacted at one end, about 29 Ohm of gate resistance a side,
       which the models and a capacitance-only extraction never see.
     - serious
     - 2.5 um fingers contacted at both ends through poly heads, estimated at 3.5 Ohm a side with
       the straps and the bus, and written beside the devices.
     - ``make parasitics``, noise at tt and ss_hot with wire and gate resistance.
   * - E5
     - Source, gate and drain buses were 1 um met2 fed from the left end, about 5 Ohm from port to
       fingers and 4.9 mA/um at the vdd feed.
     - serious
     - met4 buses sized from their currents with the ports at the row's centre (vdd 5 um, vss
       4 um, sources, drains and sums 3 um, gates 2 um), each with its estimated drop.
     - ``make parasitics``.
   * - E6
     - The followers set the linearity-mode IIP3 and compress early, and no compression point was
       published.
     - moderate
     - Recorded and published. The followers are not changed here.
     - ``make compression`` (``runs/compression.txt``), the datasheet's tables.
   * - E7
     - The datasheet quoted a gain from the available source power where the bench measures a
       voltage gain, one output level for both modes, vg alone for the settling after a mode
       change, and the corners' supplies wrongly.
     - moderate
     - Each corrected. The gates settle behind about 36 kOhm in common mode, not 21 kOhm, because
       both share the 11.4 kOhm filter resistor.
     - ``make gate-settling`` (``runs/gate_settling.txt``), the ``power`` bench's output levels,
       the datasheet.
   * - E8
     - Estimated wire loads sat on four nets only, while each 0.1 pF on a gate moves the input
       resonance by about 27 MHz.
     - moderate
     - Estimated loads on every net that leaves the core and on the internal nets of each
       schematic block, each with its estimate. After the redraw the MIMs were cut to 26.8 um square against the
       added gate wiring. The worst S11 reaches -7 dB with 0.40 pF more on each gate in
       linearity mode and 0.64 pF in gain mode, at ss_hot.
     - ``make match-margin`` (``runs/match_margin.txt``).
   * - E9
     - No bench measured the OTA's inner mirror loop, which had oscillated near 16 MHz in an
       earlier cut.
     - moderate
     - A loop-gain bench broken at the mirror follower's gate inside the whole IP. It keeps 66 to
       70 degrees at every corner with the 12 um MIM.
     - ``mirror_loop`` at every corner in ``make blocks`` (``runs/blocks.txt``).
   * - E10
     - The input pair's null in the ladder and mismatch records was taken along the whole circuit,
       not at fixed VDS.
     - moderate
     - ``core_null`` also holds each input device's drain and source at their servo-point voltages
       and sweeps the gate again in the same run. The whole-circuit figure is kept under its own
       name.
     - ``make ladder`` and ``make mismatch`` (``servo_above_device_null_mv``).
   * - E11
     - A sweep file of the right format with the wrong content passed. With one VG sweep copied
       over the other four, so that the drain step was never applied, the model returned
       -19.74 dBm instead of -0.18 dBm and raised nothing.
     - serious
     - Each VG sweep must hold its drain (or output) level within 25 mV of the point plus the step
       that it names, and each VD sweep its gate, on every sample after the ramp's lead-in. The
       fit reports each sweep's misfit, its sample-to-sample scatter and each term's standard
       error, and fails with the sweep's name when one passes its bound. The bounds are two to
       three times the worst real figure over six corners, both modes and two seeds.
     - ``tests/test_model_sweeps.py`` (a copied sweep, a step never applied, a gate off its level,
       noise at 1e-4 of ID, and the real sweeps of ``tests/cases/model/`` passing), and
       ``make model-fit`` (``runs/model_fit.txt``).
   * - E12
     - The tests did not pin the IIP3 path. A flipped gm2, x21, x12 or gd3, the full EMF taken for
       the available power, a doubled EMF or a 500 mV fit window each left all 32 tests passing.
     - serious
     - Tests through the whole path from the device's coefficients to IIP3 in dBm, with expected
       values from closed forms and from harmonic solves written in the tests, on a
       gate-driven device, a drain-loaded device behind two source resistances and a smooth law
       fitted locally. The tests convert the EMF to available power with their own arithmetic.
     - ``tests/test_model_path.py`` and ``tests/test_model_intercept.py``. Each change, applied
       to a copy, failed at least one test (table below).
   * - E13
     - Eq. (5)'s gd3 term had the sign of a drain in phase with the gate. With gd3 = +/-0.002 a
       harmonic solve gave HD3 of -111.4 and -130.5 dB and eq. (5) the opposite.
     - moderate
     - The gd3 term takes a minus for the inverting drain.
     - ``test_hd3_with_gd3_of_either_sign_matches_eq5`` and
       ``test_gd3_against_gm3_sets_the_sign``.
   * - E14
     - HD2 and HD3 into a load left out the cross terms x11 and x21. Against a harmonic solve with
       YL = gm1 they were off by 0.15 to 3.2 dB (HD2) and up to 51 dB near the null (HD3).
     - moderate
     - Eqs. (4) and (5) stay printed as the reference's approximations. ``device.harmonics``
       adds HD2 and HD3 into the load with every fitted term and the second-order drain swing
       mixed again, and the bench prints them as ``hd2_load_dbc`` and ``hd3_load_dbc``.
     - ``test_harmonics_into_the_load_match_the_solve`` (within 0.2 dB, four cases including one
       near the null).

Each change that E12 named was applied to a copy of the model and the model's tests were run on
it. None of the patches is kept.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Change in the copy
     - Test that failed
   * - gm2's sign in the second-order form
     - ``test_drain_loaded_device_matches_its_solve``, both source resistances
   * - x21's sign
     - the same
   * - x12's sign
     - the same
   * - gd3's sign in the third-order form
     - the same
   * - The full EMF taken for the available power
     - ``test_gate_driven_device_matches_typed_intercept``, ``test_bench_tone_has_typed_emf``,
       the drain-loaded and smooth-law tests, and five tests in ``test_model_intercept.py``
   * - The EMF amplitude doubled
     - ``test_bench_tone_has_typed_emf``, ``test_device_figures_take_the_bench_tone_at_the_gate``
   * - The input device's fit window widened to 500 mV
     - ``test_local_fit_of_a_smooth_law_gives_its_intercept``, ``test_real_sweeps_pass``
   * - The output stage's fit window widened to 500 mV
     - ``test_real_sweeps_pass``, tt in linearity mode
   * - Eq. (5)'s gd3 sign back to a plus
     - ``test_hd3_with_gd3_of_either_sign_matches_eq5``, ``test_gd3_against_gm3_sets_the_sign``
   * - x11 left out of HD2 into the load
     - ``test_harmonics_into_the_load_match_the_solve``
   * - The second-order mixing left out of HD3 into the load
     - the same
   * - The held-level check removed
     - the copied-sweep, step-never-applied and gate-off-level tests
   * - The scatter bound removed
     - ``test_noise_of_a_ten_thousandth_of_the_current_fails``

The redrawn core did not reach the aims that the resistance record was given for E3 to E5. At
tt the replicas' balance moved by -6.8 mV against 3 mV, while the input pair's own null moved
with it and the servo's offset from the pair changed by 0.6 mV. The noise figure rose by 0.54 dB
at tt and 0.64 dB at ss_hot against 0.15 dB. The next review found where those ohms lay (G1).


Review of the redrawn core
--------------------------

The redrawn core was read with its layout script, extraction, resistance record, notes and
datasheet. The resistance-and-capacitance netlist was taken apart by nodal analysis, with each
finger's gate, each source terminal and each MIM plate as a node, and two cases outside the
sign-off were run on the extracted core: the noise bench in linearity mode and the two-port
stability of the whole IP.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - G1
     - With wire resistance the NF rose by 0.54 dB at tt and 0.64 dB at ss_hot. The notes put it
       on the gate fingers, but most of it lay in the MIM's feeds, which carry most of the input
       current: 2.7 to 3.0 Ohm from the gate bus to the top plate through two via3 cuts and a
       1.2 um strap, and 0.8 to 1.4 Ohm from the source bus to the bottom plate.
     - serious
     - The gate port sits on a metal4 collar over each top plate, and metal3 straps with via3
       arrays rise from the collar to the gate bus. The source buses lie next to the MIMs, 5 um
       wide, and the bottom plate reaches them through every width that the other nets leave.
       Each unit has a second source strap, the unit gate straps are 0.5 um, and the MIMs are
       26.5 um square against the added coupling. The aim of 0.15 dB is still missed; the rest
       lies in the finger gates as Magic lumps them and in the source contacts (design notes).
     - ``make parasitics``: the resistance table of each port by nodal analysis
       (``scripts/resistance_table.py``, with its tests), the layout script's hand estimates,
       and noise at tt and ss_hot in both modes, also with each finger's gate distributed.
   * - G2
     - Linearity-mode NF was never measured. On the extracted core it read 3.54 dB at tt and
       4.80 dB at ss_hot, and with the wiring penalty it would pass 5 dB at ss_hot.
     - moderate
     - A noise bench in linearity mode with its servo checks, and the project's own row
       ``nf_linearity_mode`` (at most 5 dB) at every corner. The contributors point at the input
       pair and the loads, which sit in the core. Three follower trials lowered the NF by 0.04 to
       0.09 dB only, and a larger load cost 9 dB of IIP3, so nothing was changed (design notes).
     - ``noise_linear`` in the sign-off, ``noise_contributors_linear`` in ``make noise-record``,
       and ``noise_linear`` with wire resistance in ``make parasitics``.
   * - G3
     - The datasheet gave no stability figure for the amplifier itself.
     - moderate
     - Recorded, with no fault found. The conversion from the pins' voltages and currents to S
       and mu is product code with its tests (a passive attenuator, a conditionally stable
       two-port, swapped ports).
     - ``make stability`` (``runs/stability.txt``): 6 corners, both modes, differential and
       common mode, 0 and 1 nH in each supply return, every run's operating point checked.
   * - G4
     - The null aim measured the replicas' balance, which moves with the input pair's own null,
       while the linearity-mode IIP3 on the resistance netlist was never run.
     - moderate
     - The balance and the pair's null are kept, and the two-tone runs at tt on both netlists.
       The servo's offset from the pair changes by +0.10 mV (aim 3 mV) and the IIP3 by +0.01 dB
       (aim 0.3 dB), so the null's pending row is closed.
     - ``make parasitics`` (``iip3_linear`` on both netlists).
   * - G5
     - CI took 28 min on 8 cores and 189 CPU-min, above the 150 CPU-min aim, and no record said
       which bench cost what.
     - moderate
     - Every run prints its own processor time, which ``make cpu`` tables. The start benches run
       their start-up on coarse steps and only the tone at a 20 ps limit, about 82 to 90 s a run
       instead of 245 to 285 s, and they, the two-tone and the window sweep use the KLU solver.
       No corner, row, seed or fault was dropped, and each bench's figures moved by less than its
       own resolution (design notes). The mismatch samples, which the planted follower fault
       reruns, are now the largest cost and are not cut.
     - ``make cpu`` (``runs/cpu.txt``), and CI's wall and CPU time in the README.

Checked by the reviewer with no fault found: the centroids of each side and each replica weight,
the tap couplings to ``gp`` and ``gn``, the drawn ``sa``, ``sb`` and ``sd`` in the schematic, the
OTA's inner mirror loop, the gates' settling after a switch, Magic's antenna check on the drawn
core, 0.2 and 0.4 pF of pad capacitance on each input pin, and the reference current at 80 and
120 uA. Those runs were the reviewer's and are not repeated here.


Review of a follower with a current-sensing sink (plan only, not built)
-----------------------------------------------------------------------

The followers set about half of the linearity-mode IM3, and more sink current levels off near
twice today's. A planned follower senses its own drain current in a 200 Ohm resistor from vdd
and couples the drain onto the sink gates through 1.8 pF, so that the sink carries the load's
current swing, with the switched third sink unit in linearity mode. One fresh reviewer read the
plan against the specification alone and worked the cases in a bench of the buffer with an ideal
core current into a 180 Ohm load. The change was not built. The followers took the switched
third sink unit alone, and the trials are in the design notes ("Followers out of the IIP3
budget").

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - F1
     - The plan put the core's drains at 1.05 V, which with 180 Ohm loads means 4.2 mA a side and
       24.4 mW before the servo, and with the follower at 2.9 mA an output of 0.31 V. The plan's
       own 0.645 V output implies drains near 1.43 V and about 2.0 mA a side.
     - moderate
     - The plan's drain level was wrong. A rebuilt plan must take each mode's drain level and core
       current from the built core's operating point, and budget the follower's and the sink's
       VDS above VDsat from them.
     - Not built. A headroom bench that prints both margins in both modes at every corner and
       crossing must come with the change.
   * - F2
     - In linearity mode the follower carries 2.9 mA, so 200 Ohm drops 0.58 V, and about 0.68 V at
       high passives and 85 C, leaving the follower 0.26 V above VDsat at ff, 85 C, 1.71 V.
     - minor
     - Budget the drop with 2.9 mA and 233 Ohm.
     - The same headroom bench, linearity mode.
   * - F3
     - The plan's own trial reads +0.77 dBm at ss_hot against its aim of +2 dBm at every corner,
       because the sink's gm falls by 19 % at ss, 85 C, and the loop gain with it.
     - moderate
     - The aim stays. The change is not built until a drawing of it reaches the aim at ss_hot.
     - ``iip3_linear`` at every corner, and the project's own row ``iip3_headroom``.
   * - F4
     - In the reviewer's buffer bench the loop cut the follower's current swing from 1.06 to 0.33
       times the load current, but the buffer's own IIP3 moved by -0.1 dB at tt and -1.4 dB at
       ss, 85 C, 1.71 V. The sense resistor alone costs 5.8 dB, which the loop wins back. The gain
       seen on the whole IP may come from how the core's and the buffer's products combine.
     - moderate
     - Before a rebuild, split the IM3 at tt, ss_hot and ff_cold for today's buffer, the sense
       resistor alone and the whole change.
     - ``make im3-split`` (the model's split by device), and ``iip3_drains`` at those corners.
   * - F5
     - A model of the input device alone cannot see a changed buffer, whose own IM3 is about a
       fifth of the output's at tt.
     - moderate
     - No change needed. The model fits the output stage (follower, sink and load together) as its
       second device on each side, from sweeps at the same point, so the mismatch seeds do run
       the buffer.
     - ``model`` at tt (``model_linearity_mode``) and ``mismatch``.
   * - F6
     - The follower's negative input conductance moves from -2.0 mS at 21 GHz today to -2.25 mS at
       5.9 GHz (tt) and -2.73 mS at 7.5 GHz (ff, -40 C, 1.89 V), roughly halving the margin
       against the 180 Ohm load.
     - minor
     - No circuit change. The two-port stability record must cover ff_cold with 1 nH and hold
       enough points from 4 to 8 GHz.
     - ``make stability``.
   * - F7
     - The plan did not say where the third sink unit's gate connects. On the coupled node the loop
       gain is about 2.6, on the mirror line about 1.7 in linearity mode.
     - minor
     - State it, on the coupled node with the switch counted in the gate divider.
     - A linearity-mode check of the follower-to-load current ratio, at most 0.33 at 900 MHz.

The coupled sink gate settles with a time constant of 43 to 53 ns, so a two-tone run must wait at
least 0.5 us before its window. The reviewer did not show a failure from it.

CISNA datasheet
===============

CISNA is a 900 MHz differential low-noise amplifier for a sub-GHz ISM receiver on SKY130. Each
side is an inductively degenerated, cascoded common-source stage on nfet_01v8 with a
res_high_po load, followed by a low-VT source follower that drives your mixer input. You choose
between two gate biases with the static pin ``mode``. In gain mode a cascoded mirror from your
100 uA reference sets 3.0 mA in each input device. In linearity mode a replica servo holds the
input pair at the null of its third-order transconductance gm3 over process, supply and
temperature, and each follower's sink takes half again its current, so that the followers add
less of their own distortion. The IP then draws about 3 mW more.

Block diagram
-------------

::

   inp -- Lg --+-- gp ------------ lna_core ------------ dp -- buffer -- outp
               |                  (M1a M2a RLa Cexa)
          rfeed|                   sp -- Ls -- vss
               |
    iref --> bias --> vbias <-- mode_switch <-- vg <-- servo_ota <-- sb (+), sa (-)
               |         (vg_mirror in gain mode,  |          ^
               |          vg in linearity mode)    |          |
               |                          servo_ladder    replica quad (in lna_core)
               |                          t3p t1p t1n t3n ------^
               +--> vcas, iclamp, bias currents
   inn -- the same, mirrored, to outn

The gate coils Lg (16 nH) and source coils Ls (3.2 nH) are off the drawn core and are modelled
with a Q of 10. The replica quad holds four copies of the input device at vg + 3d, vg - d,
vg + d and vg - 3d (d near 80 mV), sized 1:3:3:1. Its two sums flow into ``sa`` and ``sb``, whose
difference is proportional to gm3, and the OTA moves vg until they are equal.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - ``inp``, ``inn``
     - in
     - RF input, 100 Ohm differential. Couple it through capacitors of at most 1 nF, because the
       gate feed charges them through about 36 kOhm in common mode.
   * - ``outp``, ``outn``
     - out
     - follower outputs, each rated for 1 pF in parallel with 2 kOhm
   * - ``mode``
     - in
     - static CMOS level, 0 for gain mode and vdd for linearity mode
   * - ``iref``
     - in
     - 100 uA sunk by the IP, sourced from vdd
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V nominal

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply ``vdd``
     - 1.71 V
     - 1.8 V
     - 1.89 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - Reference current into ``iref``
     -
     - 100 uA
     -
   * - Source impedance
     -
     - 100 Ohm differential
     -
   * - Load at each output
     -
     - 1 pF in parallel with 2 kOhm
     -

Using the IP
------------

You select the mode before or after power-up. In gain mode the input devices carry 3.0 mA each
and the gain and noise figure are at their best. In linearity mode the servo settles within
6.1 us of a dead supply at the worst corner (``function``), and within about 7 us of a switch from
gain mode (``start_after_mode_switch``). The servo has no trim and no digital control, and nothing
has to be calibrated.

The input gates follow the gate bias through the bias block's feed. Each gate has its own
12.9 kOhm feed resistor and both share one 11.4 kOhm filter resistor, so in common mode each
coupling capacitor charges through about 36 kOhm. A switch to linearity mode steps the gates by
about 59 mV at tt. With 1 nF coupling capacitors ``gp`` and ``gn`` settle within 1 mV in 139 us
at tt and 165 us at ss_hot, while vg itself settles in 4.0 us (``make gate-settling``,
``runs/gate_settling.txt``, extracted). The settling time scales with your coupling capacitance,
so keep it at 1 nF or less, and allow about 14 us per 100 pF after a mode change. With the 100 pF
of the ``function`` bench the tone gain 24 us after a dead start lies within 0.1 dB of the
small-signal gain.

The two outputs sit near 0.51 V in gain mode and 0.72 V in linearity mode at tt (``make
signoff``, ``power``), so a mode change steps them by about 0.21 V. Couple your mixer through
capacitors if it needs another common-mode level.

Electrical characteristics
--------------------------

Each figure names the run that made it. "Extracted" means that the core ``lna_core`` was
simulated as Magic extracted it, with capacitance, and every other block (bias, mode switch,
ladder, OTA, followers, coils) from its schematic. Minimum and maximum are taken over the corners
of ``make signoff``: tt (1.8 V, 27 C), ss_cold and ss_hot (ss, 1.71 V, passives high, -40 C and
85 C), ff_cold and ff_hot (ff, 1.89 V, passives low, -40 C and 85 C) and ss_cold_low_rc (ss,
-40 C, 1.71 V, passives low). Gain is the voltage gain that the benches measure, the differential
output with the mixer load over half the source EMF, which is the input voltage of a matched
amplifier.

.. list-table:: Gain mode
   :header-rows: 1
   :widths: 34 11 11 11 33

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Run and netlist
   * - Gain at 900 MHz
     - 16.40 dB
     - 17.45 dB
     - 18.00 dB
     - ``make signoff``, ``ac_gain``, extracted
   * - Noise figure at 900 MHz
     - 2.16 dB
     - 3.03 dB
     - 4.06 dB
     - ``make signoff``, ``noise``, extracted
   * - Worst S11, 860 to 960 MHz
     - -18.33 dB
     - -18.33 dB
     - -11.58 dB
     - ``make signoff``, ``ac_gain``, extracted
   * - IIP3, two tones at 895 and 905 MHz
     -
     - -1.66 dBm
     -
     - ``make signoff``, ``model`` bench, two-tone part, extracted, tt only
   * - IIP3 from the model
     -
     - -1.24 dBm
     -
     - ``make signoff``, ``model`` bench, model on extracted sweeps, tt only
   * - Input 1 dB compression point, one tone at 900 MHz
     -
     - -12.59 dBm
     -
     - ``make compression``, ``compression_gain``, extracted, tt only
   * - Supply power
     -
     - 19.27 mW
     -
     - ``make signoff``, ``power``, extracted, tt only

.. list-table:: Linearity mode
   :header-rows: 1
   :widths: 34 11 11 11 33

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Run and netlist
   * - Gain at 900 MHz
     - 14.72 dB
     - 16.03 dB
     - 16.67 dB
     - ``make signoff``, ``ac_linear``, extracted
   * - Noise figure at 900 MHz
     - 2.55 dB
     - 3.53 dB
     - 4.77 dB
     - ``make signoff``, ``noise_linear``, extracted
   * - Worst S11, 860 to 960 MHz
     - -16.29 dB
     - -16.29 dB
     - -10.72 dB
     - ``make signoff``, ``ac_linear``, extracted
   * - IIP3, two tones at 895 and 905 MHz
     - +0.21 dBm
     - +1.08 dBm
     - +1.51 dBm
     - ``make signoff``, ``iip3_linear``, extracted
   * - IIP3 from the model
     -
     - +1.15 dBm
     -
     - ``make signoff``, ``model`` bench, model on extracted sweeps, tt only
   * - IIP3 of the worst of 30 mismatch samples, model
     - +0.76 dBm
     -
     -
     - ``make signoff``, ``mismatch``, model on each sample's extracted sweeps, tt
   * - IIP3 of the worst of 30 mismatch samples, two-tone
     - -1.45 dBm
     -
     -
     - ``make mismatch``, extracted before the MIM feeds were redrawn and before the followers' third sink unit, tt
   * - Input 1 dB compression point, one tone at 900 MHz
     -
     - -9.74 dBm
     -
     - ``make compression``, ``compression_linear``, extracted, tt only
   * - IM3 at the outputs, two tones of -20 and -15 dBm each
     -
     - -41.17 and -26.23 dBc
     -
     - ``make compression``, ``iip3_drains``, extracted, tt only
   * - IIP3 at the outputs, from two tones of -20 and -15 dBm each
     -
     - +0.58 and -1.88 dBm
     -
     - ``make compression``, ``iip3_drains``, extracted, tt only
   * - IM3 at the core's drains, two tones of -20 and -15 dBm each
     -
     - -48.42 and -38.73 dBc
     -
     - ``make compression``, ``iip3_drains``, extracted, tt only
   * - IIP3 at the core's drains, from two tones of -20 and -15 dBm each
     -
     - +4.21 and +4.36 dBm
     -
     - ``make compression``, ``iip3_drains``, extracted, tt only
   * - Supply power
     -
     - 22.26 mW
     -
     - ``make signoff``, ``power``, extracted, tt only
   * - Tone gain after a start from a dead supply
     - 14.70 dB
     - 15.98 dB
     - 16.55 dB
     - ``make signoff``, ``function``, extracted
   * - Servo start-up from a dead supply
     - 0.68 us
     - 3.52 us
     - 6.08 us
     - ``make signoff``, ``function``, extracted
   * - Servo phase margin
     - 76.3 deg
     - 78.3 deg
     - 83.1 deg
     - ``make signoff``, ``servo_loop``, extracted

Curves
------

Gain and S11 against frequency in both modes, tt bold and the other corners thin (``make plots``
from ``make signoff``, extracted):

.. image:: plot_gain_s11.png

Noise figure against frequency in gain mode (``make plots`` from ``make signoff``, extracted):

.. image:: plot_nf.png

Output tone and IM3 against input power in linearity mode at tt (``make pin-sweep``, extracted,
run on the core as it was first drawn and not yet on the present one).
The IM3 slope stays within 0.1 of 3 dB/dB up to -25 dBm a tone and leaves it above -20 dBm. The
sweep's waveforms put the current that the 1 pF load draws near the followers' 1.75 mA sinks
there, and the two tones read at the core's drains and at the outputs (``make compression``, in
"Large signals" below) show the outputs' IM3 rising far faster than the drains':

.. image:: plot_two_tone.png

The servo's start from a dead supply at tt (``make plots`` from ``make signoff``, ``function``,
extracted):

.. image:: plot_start.png

The servo's loop gain at every corner (``make plots`` from ``make signoff``, ``servo_loop``,
extracted):

.. image:: plot_loop.png

Large signals
-------------

The followers limit the large-signal range in both modes. Each follower's sink carries 1.75 mA
in gain mode and 2.6 mA in linearity mode, where a third sink unit is switched in, while at
900 MHz the 1 pF and 2 kOhm load draws about 2 mA at 0.35 V peak (a hand estimate), so on the
falling half of a large swing the follower runs out of current. With a single tone at 900 MHz
the gain falls 1 dB below its small-signal value at -12.59 dBm in gain mode and at -9.74 dBm in
linearity mode, where the differential output peaks at 0.70 and 0.82 V (``make compression``,
``runs/compression.txt``, extracted, tt). Each gain is read from an FFT over 18 periods after
100 ns of settling, and the 18 periods before them must give the same gain within 0.01 dB.

.. list-table:: Gain against the level of one tone at 900 MHz, tt
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Level
     - Gain, gain mode
     - Compression, gain mode
     - Gain, linearity mode
     - Compression, linearity mode
   * - -40 dBm
     - 17.44 dB
     - 0.00 dB
     - 16.02 dB
     - 0.00 dB
   * - -20 dBm
     - 17.34 dB
     - 0.11 dB
     - 15.96 dB
     - 0.06 dB
   * - -15 dBm
     - 17.00 dB
     - 0.44 dB
     - 15.82 dB
     - 0.20 dB
   * - -13 dBm
     - 16.58 dB
     - 0.86 dB
     - 15.68 dB
     - 0.34 dB
   * - -12 dBm
     - 16.22 dB
     - 1.22 dB
     - 15.56 dB
     - 0.46 dB
   * - -11 dBm
     - 15.75 dB
     - 1.69 dB
     - 15.39 dB
     - 0.63 dB
   * - -10 dBm
     - 15.17 dB
     - 2.27 dB
     - 15.12 dB
     - 0.90 dB

Two tones at 895 and 905 MHz in linearity mode, read both at the core's drains (``dp`` minus
``dn``) and at the outputs, show where the distortion arises (``make compression``,
``iip3_drains``, extracted, tt). Each IIP3 is extrapolated from its own level.

.. list-table:: Two tones in linearity mode, tt
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Level a tone
     - Tone gain, drains
     - IM3, drains
     - IIP3, drains
     - Tone gain, outputs
     - IM3, outputs
     - IIP3, outputs
   * - -20 dBm
     - 17.33 dB
     - -48.42 dBc
     - 4.21 dBm
     - 15.79 dB
     - -41.17 dBc
     - 0.58 dBm
   * - -15 dBm
     - 17.15 dB
     - -38.73 dBc
     - 4.36 dBm
     - 15.10 dB
     - -26.23 dBc
     - -1.88 dBm

From -20 to -15 dBm a tone the drains' IIP3 stays near +4.3 dBm and their tones compress by
0.18 dB, while at the outputs the IIP3 falls by 2.5 dB and the tones compress by 0.7 dB. The IM3
at the outputs grows 3.9 dB/dB there, so above -20 dBm a tone its IIP3 no longer describes a
third-order intercept. The input pair and its loads stay weakly nonlinear well past the point
where the followers fail.

At the servo's point the followers' product at the outputs is 0.2 to 7.3 dB above the input
pair's at the five corners, and the two add at 40 to 53 degrees (``make im3-split``,
``runs/im3_split.txt``, model on the extracted core, made before the third sink unit was added).
More sink current helps until the follower's own gate-source nonlinearity dominates, near twice
the gain-mode current, which would cost more than the 24 mW allowed. The third sink unit in
linearity mode raised the IIP3 by 1.5 dB at tt for 3.2 mW.

Wire loads and input match
--------------------------

Every net between the drawn core and the other blocks, and every net inside a schematic block,
carries an estimated wire load to vss. Each is the route's length at 0.1 fF/um, the kit's figure
for a 1.5 um met3 wire over field, or at 0.15 fF/um for the 5 um source routes. The largest are
20 fF on each gate node (200 um to the gate coil and the feed resistor) and on each output, and
15 fF on each source node and on the followers' shared bias. Both sides carry the same loads, and
so do the four ladder taps. ``circuits/cisna.spice`` and the block netlists list each load with
its route.

The input match is the most sensitive to these loads, because the gate coil resonates with Ct
near 1.65 pF. ``make match-margin`` (``runs/match_margin.txt``, extracted) adds capacitance on
each gate node (``gp`` and ``gn``) and records the worst S11 from 860 to 960 MHz over the five
corners and ss_cold_low_rc. ss_hot is the worst corner at every point but gain mode with
nothing added, where ff_cold is.

.. list-table:: Worst S11 with capacitance added on each gate node
   :header-rows: 1
   :widths: 34 33 33

   * - Added on each gate
     - Gain mode
     - Linearity mode
   * - 0
     - -11.58 dB
     - -10.72 dB
   * - 0.1 pF
     - -12.10 dB
     - -9.55 dB
   * - 0.2 pF
     - -10.86 dB
     - -8.57 dB
   * - 0.3 pF
     - -9.78 dB
     - -7.74 dB
   * - 0.4 pF
     - -8.84 dB
     - -7.03 dB
   * - 0.5 pF
     - -8.02 dB
     - -6.42 dB
   * - 0.6 pF
     - -7.32 dB
     - -5.89 dB
   * - 0.7 pF
     - -6.70 dB
     - -5.43 dB
   * - 0.8 pF
     - -6.17 dB
     - -5.03 dB

Interpolated linearly between the recorded points, the worst S11 reaches -7 dB with 0.40 pF
added on each gate in linearity mode and with 0.65 pF in gain mode. The match therefore
tolerates about 0.4 pF of gate capacitance beyond the estimate, 20 times the estimated gate
route. Use this margin when you judge a change of the gate routing or of the gate coil's own
capacitance.

Stability
---------

The IP alone, pin to pin and without the mixer load, is unconditionally stable from 10 MHz to
30 GHz in both modes, for differential signals (100 Ohm) and common-mode signals (25 Ohm), with
and without 1 nH in the vdd feed and in the vss return, at every corner (``make stability``,
``runs/stability.txt``, extracted). Each case is taken from two .ac runs, one driving the input
and one the output, and every run's operating point is checked. The lowest mu is 1.012, in
common mode with 1 nH at 4.5 GHz in linearity mode at ss_cold, where the supply inductance
resonates with the on-chip capacitance to vss. The lowest differential mu is 1.62 (gain mode,
ss_hot), which the supply inductance does not move. The followers' third sink unit, which
conducts in linearity mode and only loads the outputs in gain mode, lowered these from 1.07 and
1.77. mu' falls to 1.0001 at 30 GHz in every case, because the input, a gate
behind its 16 nH coil, is nearly lossless there. That margin rests on the coil model's series
loss, so check it again with your own coil model and package inductance (``make stability``
takes ``SUPPLY_INDUCTANCE``).

Layout
------

The core is drawn by ``layout/lna_core.tcl`` with Magic's SKY130 device generators and covers
15533 um2 (``signoff run signoff/lna_core.toml``, LVS). The input pair and the replica quad are 32 identical units of four 2.5 um fingers in
one row, 12 a side and eight replicas, each unit in its own strip with a dummy gate at each end,
so that every finger sees the same diffusion edges. Side a, side b and the two replica sums have
their centroids at the row's centre, and the single +3d and -3d units sit half a pitch either
side of it. The loads and the replica loads are interleaved in one row above the cascodes, and the
supply and signal buses run on met4 with their ports at the row's centre. The two MIMs sit below
the row, and the source buses run next to them. The gate ports ``gp`` and ``gn`` are on the core's
lower edge, on a met4 collar over each MIM's top plate, because the MIM carries most of the input
current. Metal3 straps with via3 arrays join each collar to its gate bus and each bottom plate to
its source bus. The picture is made by ``make layout-png``:

.. image:: lna_core_layout.png

The sign-off extracts capacitance only. ``make parasitics`` extracts the core once more with wire
and gate resistance (``runs/parasitics.txt``) and tables the resistance from each input port by
nodal analysis of the extracted resistors.

.. list-table:: Resistance from the input ports, each side (``make parasitics``)
   :header-rows: 1
   :widths: 40 30 30

   * - Path
     - Side a
     - Side b
   * - Gate port to the 48 finger gates, as extracted
     - 7.37 Ohm
     - 7.32 Ohm
   * - The same, each finger a distributed gate contacted at both ends
     - 4.02 Ohm
     - 3.94 Ohm
   * - Gate port to the MIM's top plate
     - 0.04 Ohm
     - 0.04 Ohm
   * - Source port to the sources
     - 1.17 Ohm
     - 1.17 Ohm
   * - Source port to the MIM's bottom plate
     - 0.10 Ohm
     - 0.20 Ohm

With that resistance the gain-mode noise figure rises by 0.22 dB at tt and 0.25 dB at ss_hot,
and the linearity-mode noise figure by 0.27 dB and 0.30 dB, to 5.10 dB at ss_hot, in a run
made before the followers' third sink unit was added. The
two-tone IIP3 in linearity mode moves by +0.01 dB at tt. Most of what is left lies in the
finger gates and in the source stripes' diffusion contacts. The replicas' balance moves by
-6.4 mV, but the input pair's own null moves with it, and the servo's offset from the pair
changes by 0.10 mV. Treat each noise figure as the sign-off's figure plus up to 0.3 dB.

Linearity against gate bias
---------------------------

The curve below shows the two-tone IIP3 on transistors (``make bias-sweep``) and the model's IIP3
(``make model-bias``) with vg forced open loop from 100 mV below to 50 mV above the servo's point,
at tt and at ss_hot, the worst corner for linearity-mode IIP3. Both use the extracted core as it
was first drawn, before the redraw into identical units, and neither has been run on the present
core.

.. image:: plot_gate_bias.png

The amplifier's IIP3 does not peak at the servo's point. At both corners it peaks 50 to 60 mV
below it, near +6.6 dBm on transistors and +7 to +8 dBm in the model, and the peak is narrow.
The servo holds the input pair close to its own DC gm3 null (the model's fitted gm3 is
-0.0096 A/V3 at tt, against 0.064 A/V3 25 mV lower). At the null the third-order current of the
input device is not zero, because its second-order current at the tone spacing and at twice the
tones returns through the gate and source coils and the gate-source capacitor and mixes with the
tones again. That term has the sign of a negative gm3, so the input device alone is most linear
where gm3 is positive enough to cancel it, about 40 mV below the servo's point at tt (the dotted
curve).
The followers add an IM3 of their own whose phase moves the whole amplifier's peak another 10 to
20 mV lower. Because the peak is narrow and the servo's point spreads with mismatch (15.1 mV
sigma of vg over 30 samples on the present core), a servo aimed at the peak would gain a few dB, not the full 7 dB.

On the present core with the followers' linearity-mode sink, ``make peak-study``
(``runs/peak_study.txt``, model on the extracted core) puts the peak 40 to 66 mV below the
servo's point over the corners and crossings, with a +4 dBm window 15.8 to 40 mV wide. Over 30
seeds at tt the best offset spans -84 to -30 mV, because the servo's point moves with the
replica's mismatch while the peak's own gate voltage spreads 0.84 mV sigma. Two-tones on
transistors at the model's peak and 4 mV either side read +2.9 to +6.3 dBm at tt and +3.9 to
+7.3 dBm at ss_hot, still rising at the upper point, so the model places the peak at least 4 mV
low there and reads 1.5 to 7.4 dB high. The IP has no trimmed mode. The design notes
("Where the IIP3 peak lies") explain why a trim cannot be set from this record.

The model
---------

``model/`` is a Python package (numpy, scipy) that predicts the amplifier's IIP3 from DC sweeps.
The ``model`` bench of the sign-off runs it at tt in both modes, and the ``mismatch`` bench runs
it on each of the 30 mismatch samples. For each side it takes two weakly nonlinear devices:

* the input device, whose drain current is swept against VGS at five drain levels and against VDS,
  and read as the source coil's DC current
* the output stage, whose current into the output node (follower, sink and 2 kOhm together) is
  swept against the follower's gate-source voltage at five output levels and against the output
  level

Both are swept in the circuit itself, after its operating point, within one ngspice run, so a
mismatch sample keeps its own draw. The sweeps name nodes and no devices, so they run on the
extracted core as on the schematic. Each device's current is fitted about the point as a
polynomial in its two controls, read as the coefficients gm1 to gm3, gd1 to gd3 and the cross
terms of eq. (3) of Harmonic Distortion Characterization of SOI MOSFETs, Section II. An .ac run of
the whole circuit at the same point gives each device's controls at the tones, the responses
between the devices at the tone spacing and at twice the tones, and each device's transfer to the
output. The third-order products then follow by nonlinear currents, with the second-order currents
returned through the whole input network, the source coil and the output node. The bench also
prints the input device's HD2, HD3 and VIP3 by eqs. (4), (5) and (7) of the same section, with
eq. (5)'s gd3 term signed for an inverting drain, and HD2 and HD3 into the load with the cross
terms and the second-order drain swing mixed again (``hd2_load_dbc``, ``hd3_load_dbc``). Near
the gm3 null the two HD3 figures differ by about 13 dB (-74.8 dBc into the load against
-87.5 dBc by eq. (5) in linearity mode at tt, ``model`` bench, extracted), because the
vgs^2 vds term outweighs gm3 there.

Each sweep must hold the level that its name gives within 25 mV, and the fit fails, naming the
sweep, when a sweep's misfit, its sample-to-sample scatter or a term's standard error passes its
bound. The bounds are two to three times the worst figures of the real sweeps at every corner in
both modes (``make model-fit``, ``runs/model_fit.txt``, extracted).

.. list-table:: Fit quality of the real sweeps, worst over six corners and both modes (``make model-fit``, extracted)
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Device
     - Held level
     - Misfit
     - Scatter
     - Worst standard error of a term
   * - Input device
     - 14.3 mV
     - 1.3e-4
     - 5.7e-6
     - 1.5e-4
   * - Output stage
     - 7.8 mV
     - 1.9e-4
     - 3.9e-5
     - 1.9e-4
   * - Bound
     - 25 mV
     - 3e-4 and 4e-4
     - 2e-5 and 1e-4
     - 3e-4 and 4e-4

Misfit, scatter and standard error are fractions of the current's span in the fit window, each
term's error taken at the window's edge.

.. list-table:: Model against the transistors at tt (``make signoff``, ``model`` bench)
   :header-rows: 1
   :widths: 25 25 25 25

   * - Mode
     - Model
     - Two-tone on transistors
     - Model minus transistors
   * - Gain mode
     - -1.24 dBm
     - -1.66 dBm
     - +0.41 dB
   * - Linearity mode
     - +1.15 dBm
     - +1.08 dBm
     - +0.08 dB

Over the 30 mismatch samples at tt the model's IIP3 lies between +0.76 and +2.41 dBm on the
present core (``make signoff``, ``mismatch``). On the core before its MIM feeds were redrawn
(``make mismatch``, ``runs/mismatch.txt``) the model gave -1.01 to +0.45 dBm and the two-tone IIP3
on transistors -1.45 to +0.35 dBm, the model minus the transistors lay between +0.09 and
+0.45 dB seed by seed, and both put the worst sample at seed 12.

The model leaves out the nonlinearity of the capacitances, of the cascodes and of the loads, and
the input device's body-voltage swing through the source coil. It is a weak-nonlinearity model,
so it holds where the IM3 slope is 3 dB/dB, up to about -25 dBm a tone.

CISNA datasheet
===============

CISNA is a 900 MHz differential low-noise amplifier for a sub-GHz ISM receiver on SKY130. Each
side is an inductively degenerated, cascoded common-source stage on nfet_01v8 with a
res_high_po load, followed by a low-VT source follower that drives your mixer input. You choose
between two gate biases with the static pin ``mode``. In gain mode a cascoded mirror from your
100 uA reference sets 3.0 mA in each input device. In linearity mode a replica servo holds the
input pair at the null of its third-order transconductance gm3 over process, supply and
temperature, and the IP draws slightly less power.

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
vg + d and vg - 3d (d near 75 mV), sized 1:3:3:1. Its two sums flow into ``sa`` and ``sb``, whose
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
       gate feed charges them through about 21 kOhm.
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
8 us of a dead supply at the worst corner, and within about 7 us of a switch from gain mode. The
servo has no trim and no digital control, and nothing has to be calibrated.

Keep the coupling capacitors at 1 nF or less. With 100 pF the input gates settle within about
10 us of power-up. The two outputs sit near 0.73 V at typical, so couple your mixer through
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
     - 15.89 dB
     - 17.53 dB
     - 18.14 dB
     - ``make signoff``, ``ac_gain``, extracted
   * - Noise figure at 900 MHz
     - 2.32 dB
     - 3.09 dB
     - 4.07 dB
     - ``make signoff``, ``noise``, extracted
   * - Worst S11, 860 to 960 MHz
     - -16.40 dB
     - -16.40 dB
     - -12.34 dB
     - ``make signoff``, ``ac_gain``, extracted
   * - IIP3, two tones at 895 and 905 MHz
     -
     - -1.65 dBm
     -
     - ``make signoff``, ``model`` bench, two-tone part, extracted, tt only
   * - IIP3 from the model
     -
     - -1.26 dBm
     -
     - ``make signoff``, ``model`` bench, model on extracted sweeps, tt only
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
     - 14.19 dB
     - 16.08 dB
     - 16.49 dB
     - ``make signoff``, ``ac_linear``, extracted
   * - Worst S11, 860 to 960 MHz
     - -16.29 dB
     - -14.32 dB
     - -10.03 dB
     - ``make signoff``, ``ac_linear``, extracted
   * - IIP3, two tones at 895 and 905 MHz
     - -1.47 dBm
     - -0.39 dBm
     - 0.84 dBm
     - ``make signoff``, ``iip3_linear``, extracted
   * - IIP3 from the model
     -
     - -0.18 dBm
     -
     - ``make signoff``, ``model`` bench, model on extracted sweeps, tt only
   * - IIP3 of the worst of 30 mismatch samples, model
     - -0.73 dBm
     -
     -
     - ``make signoff``, ``mismatch``, model on each sample's extracted sweeps, tt
   * - IIP3 of the worst of 30 mismatch samples, two-tone
     - -1.10 dBm
     -
     -
     - ``make mismatch``, extracted, tt
   * - Supply power
     -
     - 18.75 mW
     -
     - ``make signoff``, ``power``, extracted, tt only
   * - Tone gain after a start from a dead supply
     - 14.16 dB
     - 16.01 dB
     - 16.36 dB
     - ``make signoff``, ``function``, extracted
   * - Servo start-up from a dead supply
     - 0.63 us
     - 3.71 us
     - 7.76 us
     - ``make signoff``, ``function``, extracted
   * - Servo phase margin
     - 76.4 deg
     - 78.9 deg
     - 85.1 deg
     - ``make signoff``, ``servo_loop``, extracted

Curves
------

Gain and S11 against frequency in both modes, tt bold and the other corners thin (``make plots``
from ``make signoff``, extracted):

.. image:: plot_gain_s11.png

Noise figure against frequency in gain mode (``make plots`` from ``make signoff``, extracted):

.. image:: plot_nf.png

Output tone and IM3 against input power in linearity mode at tt (``make pin-sweep``, extracted).
The IM3 slope stays within 0.1 of 3 dB/dB up to -25 dBm a tone and leaves it above -20 dBm. The
sweep's waveforms put the current that the 1 pF load draws near the followers' 1.75 mA sinks
there, the likely cause, which no run of its own has tested:

.. image:: plot_two_tone.png

The servo's start from a dead supply at tt (``make plots`` from ``make signoff``, ``function``,
extracted):

.. image:: plot_start.png

The servo's loop gain at every corner (``make plots`` from ``make signoff``, ``servo_loop``,
extracted):

.. image:: plot_loop.png

Layout
------

The core is drawn by ``layout/lna_core.tcl`` with Magic's SKY130 device generators and covers
7868 um2. The input pair and the eight replica units share one row in common-centroid order with
dummies at both ends, and the cascodes, MIMs and resistors sit beside them. The picture is made
by ``make layout-png``:

.. image:: lna_core_layout.png

Linearity against gate bias
---------------------------

The curve below shows the two-tone IIP3 on transistors (``make bias-sweep``) and the model's IIP3
(``make model-bias``) with vg forced open loop from 100 mV below to 50 mV above the servo's point,
at tt and at ss_hot, the worst corner for linearity-mode IIP3. Both use the extracted core.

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
20 mV lower. Because the peak is narrow and the servo's point spreads with mismatch (13.6 mV
sigma of vg over 30 samples), a servo aimed at the peak would gain a few dB, not the full 7 dB.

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
prints the input device's HD2, HD3 and VIP3 by eqs. (4), (5) and (7) of the same section.

.. list-table:: Model against the transistors at tt (``make signoff``, ``model`` bench)
   :header-rows: 1
   :widths: 25 25 25 25

   * - Mode
     - Model
     - Two-tone on transistors
     - Model minus transistors
   * - Gain mode
     - -1.26 dBm
     - -1.65 dBm
     - +0.39 dB
   * - Linearity mode
     - -0.18 dBm
     - -0.39 dBm
     - +0.20 dB

Over the 30 mismatch samples at tt (``make mismatch``, ``runs/mismatch.txt``), the model's IIP3
lies between -0.73 and +1.30 dBm, and the two-tone IIP3 on transistors between -1.10 and
+1.79 dBm. Seed by seed, the model minus the transistors lies between -0.49 and +0.38 dB, and
both put the worst sample at seed 21.

The model leaves out the nonlinearity of the capacitances, of the cascodes and of the loads, and
the input device's body-voltage swing through the source coil. It is a weak-nonlinearity model,
so it holds where the IM3 slope is 3 dB/dB, up to about -25 dBm a tone.

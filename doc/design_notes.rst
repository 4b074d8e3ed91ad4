Design notes
============

Each entry is a failure met while the first transistor-level circuit was built, with its cause and
its fix. Figures are from the schematic at tt unless a corner is named.

Input resonance too high
  The first core, with a 28 um square MIM and a 13 nH gate coil, resonated near 990 MHz, because
  the MIM gave less than the 1.6 pF assumed. The MIM was made 33 um square (Ct near 2 pF) with an
  11 nH gate coil, which centred the input near 906 MHz. The noise fix below later set it to
  28 um square (Ct near 1.65 pF) with Lg 16 nH and Ls 3.2 nH.

Core current 10 % low in gain mode
  The input device carried 2.69 mA instead of 3.0 mA. The nMOS copy of iref ran at a higher VDS
  than its diode, and the source coil's DC resistance (2.5 Ohm at Q = 10) degenerates the input
  device but not the reference finger. The iref pair is now 4 um long and the reference takes half
  a pMOS unit more, which gives 3.0 mA.

Servo OTA mirror oscillated near 16 MHz
  The OTA's load mirror is diode-connected through a low-VT follower, which lifts the input pair's
  drains clear of triode. The follower adds a second pole inside the diode loop, and the closed
  servo oscillated from its operating point with 0.6 V swings on the mirror gate and 50 mV on vg.
  The loop-gain analysis at the OTA output showed 83 degrees of margin, because the instability
  lies inside the OTA. A 1.4 pF MIM (27 um square) on the mirror node then made that node's pole
  dominant. With the degenerated load of a later cut the MIM was reduced to 12 um square, about
  0.3 pF. The ``mirror_loop`` bench of ``make blocks`` breaks the loop at the follower's gate
  inside the whole IP, core extracted, and reads 68.0 to 69.1 degrees of phase margin and 18.3 to
  21.8 dB of gain margin over the six corners (``runs/blocks.txt``). Without the MIM it reads
  38 degrees at tt.

Cascode gate undecoupled
  The oscillation above moved ``vcas`` by 20 mV, because ``vcas`` is a 30 kOhm node that feeds both
  the core and the replica cascodes. A 3 pF MIM now holds it.

Gate bias settled too slowly behind the coupling capacitors
  The ``function`` bench read 5.8 dB of gain where the AC analysis gave 13.8 dB. The 50 kOhm
  filter resistor and the 11 kOhm feed resistors charge the user's 100 pF coupling capacitors,
  and after 23 us the input gate still sat 120 mV low. The filter resistor is now 10 kOhm, so
  100 pF settles within 10 us.

Clamp floor out of reach with the follower's gate at vg_mirror
  The lower clamp is an nfet_01v8_lvt follower whose body sits at vss. Its gate-source voltage at
  the OTA's sink current is 0.49 V at tt and 0.57 V at ss_cold, so with its gate at vg_mirror the
  floor fell into the range where every replica is off. A separate branch of the bias block now
  makes ``vclamp``, 0.2 V above vg_mirror (0.15 to 0.23 V over the corners), for the follower's
  gate.

Servo stuck above the null at ss_cold
  Started with vg at the upper rail, the servo at ss_cold stayed at vg = 1.15 V with ``sa`` and
  ``sb`` near 0.4 V, below the OTA's input range, where the OTA's output no longer follows its
  inputs. The open-loop DC sweep at ss_cold had shown a restoring current there, so only the
  transient start reveals this state, and it stays a row of its own (``start_from_upper_rail``).
  Low-VT diodes from vdd now hold ``sa`` and ``sb`` within about 0.65 V of vdd. The same start then
  settles in 10 us.

Servo check voided good operating points
  The first servo check failed every run whose log showed a failed gmin stepping, even where the
  next method converged. At ss_cold and ss_hot dynamic gmin stepping fails and true gmin stepping
  completes, which is a DC solution. The log check now fails on the transient fallback and on an
  outright failure only, as the review asked, and the servo check still fails on vg outside its
  window and on ``sa - sb`` above 1 mV. The stricter variant of the log check was removed rather
  than left as an option.

Planted fault caught only as a voided run
  The swapped-OTA-input fault was first aimed at the phase-margin row. Every linearity bench with
  a servo check then voids its run instead of printing a failing figure, and a voided run does not
  count as a catch. The fault is now aimed at linearity-mode power, whose bench checks only the
  transient fallback and reads 50 mW with the servo at the rail.

Tone window under-sampled in the start-up bench
  A 2 ns maximum step serves the 24 us start-up but not the 900 MHz tone. A zero-amplitude pulse
  source with edges every 25 ps from the tone's start held the step near 25 ps there, and the
  post script rejects any step over 1/20 of a period. That pulse later proved the start benches'
  main cost (see "Start benches spent their time on 4 ps steps"), and the tone now runs at a
  20 ps limit set when the run resumes.

OTA input pair in triode
  The kit's pMOS needs about 1 V of gate drive, so a plain diode load held the pair's drains near
  0.75 V, and the gain at 1.5 V of input fell to 18 dB. Matched low-VT followers now lift both
  drains to about 1.37 V. A first mirror of W 4 um and L 8 um ran in strong inversion and made this
  worse, so it is now W 24 um, L 3 um.

OTA bias switch starved at ss_cold
  A standard nMOS switch on ``ibias`` had almost no overdrive with its source on the 0.75 V diode,
  and the sink fell to 12.8 uA. It is now a low-VT device of W 4 um.

OTA nulling resistor too large
  At 9.3 kOhm the zero fell below the output pole, and the loop gain had a bump near 30 MHz with
  6 dB of gain margin at ss_cold. It is now about 5.2 kOhm.

Mode switch gates cut off near 1 V at ss_cold
  Regular 1 um nMOS and 2 um pMOS gates reached 125 kOhm at 1.0 V, through body effect on the nMOS
  and a pMOS threshold near 1 V. They are now a 16 um low-VT nMOS and an 8 um pMOS.

Precharge device rejected at ss
  A single 0.42 um by 20 um nMOS stopped the simulation at ss with a negative model parameter
  (Pclm). Two 10 um devices in series replace it.

Corners, crossings and the drawn core
-------------------------------------

These failures were met while the corners were closed and the core was drawn. Figures come from
``signoff sim`` runs of the schematic unless the extracted core is named.

Servo locked dead at slow, cold and low passives
  Started from the lower rail at ss, -40 C, 1.71 V with res and cap low, the servo rested at
  vg = 0.51 V with every replica off and a tone gain of -49.9 dB. The follower clamp's floor was a
  res_high_po drop against a low-VT gate-source voltage, and the two part ways at that crossing.
  Below the null the stencil's error falls roughly exponentially, and once it is under the OTA's
  offset the loop rests wherever the floor is. The clamp now senses vg with a 10 um finger of the
  input device against 25 uA and lifts vg where that finger starves, and every linearity-mode
  check fails on starved replica sums. The same start now settles in 6.9 us on the extracted core.

Clamp floor lower than planned
  The first sizing took the floor from a sweep at a drain voltage of 0.45 V, but the sense device's
  drain sits 1.0 to 1.4 V up, and barrier lowering moved the floor 30 to 47 mV down, to the edge of
  the servo's window at ff, 85 C. Halving the sense finger to 10 um doubled its current density
  and raised the floor, now 163 to 205 mV below vg_mirror.

Noise figure over 5 dB at ss_hot
  The gain-mode NF read 5.02 dB at ss_hot and 5.23 dB at ff, 85 C, 1.71 V with passives high. The
  noise summary put the input devices at 0.60 of F - 1 = 2.19 at ss_hot, the coils at 0.21, the
  followers at 0.27 and the loads at 0.40, and the one-device run read a gamma of 1.9 to 2.0. Three
  attempts, each at tt, ss_hot and that crossing:

  1. 6.5 reference units instead of 5.5 (3.55 mA a side) with the loads shortened to keep their
     drop. The input devices fell but the loads and followers rose, and the NF moved by under
     0.02 dB (plain ngspice runs of the bench, compared with each other only).
  2. A 30 um square MIM with Lg 15 nH and Ls 3.2 nH. NF 3.33, 4.42 and 4.65 dB, too little margin
     for the drawn gate wiring, and the input resonated low.
  3. A 28 um square MIM with Lg 16 nH and Ls 3.2 nH, kept. NF 3.94 dB at ss_hot and 4.15 dB at
     the crossing, and 3.09 dB at tt on the extracted core, with the two-tone IIP3 2.4 dB lower at
     tt (-0.5 dBm), far above its limit.

  The input device's share grows with Ct squared and falls only slowly with current, so a smaller
  Ct is what moves it.

A plain ngspice run reads a different noise figure
  A copy of the noise deck run by plain ``ngspice -b`` read 4.93 dB at ff, 85 C, 1.71 V where the
  same deck under signoff read 5.23 dB, and the first reading was taken for a model fault in the
  OTA's bias switch. signoff starts ngspice with its own compatibility settings, which move the
  figure by 0.3 dB. Every figure in the project comes from a ``signoff sim`` or ``signoff run``.

OTA bias switch in a bad model bin
  The OTA's low-VT bias switch, 2 um fingers at L 0.15 um, falls in a bin whose Pclm is negative at
  ff. ngspice reports the BSIM4 fatal error where it checks the parameters (a .noise with a summary
  point count stops there). The switch is now one 4 um finger, which is clean at every corner.

OTA offset over the servo check's bound
  Over 30 seeds the closed servo left ``sb - sa`` above 1 mV in 5 to 8 samples. A forced 1 mV shift
  of each gate, scaled by its kit sigma, showed the pMOS load mirror at 0.47 mV a device and the
  input pair at 0.26 mV. The load is now degenerated by 150 kOhm of poly, which cuts its share by
  four, and the input pair is four times larger. Sigma is 0.23 mV, and all 30 seeds of the closed
  servo lie within 0.74 mV.

Long strong-inversion OTA load rang
  A first fix for the offset used long pMOS loads (L 20 um). Their own transit frequency near
  1.3 MHz put a zero inside the mirror loop, which kept only 2 to 5 dB of gain margin while the
  OTA's own loop gain still showed 57 to 67 degrees. Only a break at the follower's gate showed it.
  The degenerated load keeps the devices short and fast.

Degenerated load starved at ss_hot
  With the original second stage the degenerated load had 0.14 V across it at an output of 0.45 V,
  and the OTA's gain fell to 58.6 dB. Wider low-VT followers and a narrower second-stage pMOS give
  it 0.26 V. That left the pair's drains 35 mV apart and a systematic offset of 0.28 mV, which the
  length of the mirror-side poly resistor trims to 0.01 mV at tt.

Split input devices made two cascode nodes
  The common centroid splits each input device and its cascode in two halves at opposite row ends,
  which made two middle nodes, and LVS counted 24 devices against 20. The halves' middle nodes are
  joined on metal4 across the row.

MIM too close to the pair's straps
  The MIM bottom plates sat 1.0 um from the pair's metal3 straps, which broke capm.11 and
  capm.2b_a. The lower bus channel now keeps 1.6 um from the MIMs.

Stale GDS after a failed layout script
  A Tcl error leaves the old GDS in place and Magic still exits 0, so a fault check once judged a
  stale layout. ``make layout`` removes the GDS first and checks that it was written. Helper
  procedures of the script avoid the names of Magic commands (``snap``, ``grid``, ``drop``), which
  the device generators call.

Closed servo without a DC solution at two seeds
  Over 30 mismatch seeds of the extracted core at tt, the two-tone deck's operating point needed
  source stepping, and at seeds 2 and 26 every stepping method failed before the transient and
  ngspice fell back to a transient operating point, which the servo check rejects. Larger iteration
  and stepping counts made it worse (28 of 30 fell back). Guesses of 1.5 V on ``sa`` and ``sb``
  beside the one on vg let every seed converge at once, so every closed-servo bench sets all three.

Two-tone deck voided every seed after the servo check grew
  The servo check began to read vdd from each operating point, and the two-tone deck, which saves
  only the nodes that its measurements need, did not save it. All 30 runs of ``make mismatch``
  ended with ngspice's "no such vector vdd". The deck now saves v(vdd) with the other nodes.

Noise record unreadable on the extracted core
  The first ``make noise-record`` ran on the extracted core, whose devices Magic renames and splits
  finger by finger, so the shares came out under names such as ``x62``. The record now runs on the
  schematic and says so.

Model of the input device alone missed the output's IIP3
  The first model fitted only the input device and predicted +3.43 dBm (linearity mode) and
  +3.42 dBm (gain mode) at tt. Two-tone runs of the extracted core, read at the core's drains and at
  the output, gave +4.15 and +2.99 dBm at the drains but -0.09 and -1.29 dBm at the output, so
  the followers set as much of the output IM3 as the pair. Each side's output stage is now a second
  device of the model, fitted in the follower's gate-source voltage and the output level with the
  sink's current included. The model then reads -0.19 and -1.27 dBm against -0.39 and -1.65 dBm
  on the transistors.

DC sweeps restarted at every point under signoff's settings
  signoff runs ngspice with its HSPICE-compatible setting, under which every point of a ``.dc``
  sweep of the whole circuit restarted with gmin stepping, about 0.3 s a point, and a gain-mode
  point deck took four minutes. Tighter iteration limits made it worse. The sweeps are now slow
  ramps inside a transient, which continue from point to point, and the point deck takes 25 s.
  Plain ngspice settings are no way out, because they give another mismatch draw for the same
  seed (vg 0.7976 V at seed 21 where the two-tone record has 0.8324 V) and move the follower's fit.

Ramps away from the point fell back to a transient operating point
  Two of the first 30 mismatch samples failed when a ramp began 300 mV below the follower's gate
  point, where the transient's own operating point did not converge. Every ramp now starts at the
  point and moves to its first level within the run.

Gain-mode sweeps at reltol=1e-8
  The gain-mode point fell back to a transient operating point during its sweeps at reltol=1e-8.
  At 1e-6 the fitted coefficients agree with the 1e-8 fit to four digits, so the sweeps use 1e-6.

IIP3 peak below the servo's point
  ``make bias-sweep`` shows the linearity-mode two-tone IIP3 peaking about 50 mV below the servo's
  vg, at +6.6 dBm against -0.39 dBm at the servo's point at tt and -1.47 dBm at ss_hot. The model
  traces it to the input device's second-order current returning through the input network and
  the source coil, which a positive gm3 below the null cancels, and to the followers' own IM3. The
  servo is left aimed at the null, because the peak is under 25 mV wide at 2 dB down while the
  servo's point spreads by 13.6 mV sigma over the mismatch samples, so a shifted target would gain
  a few dB at best. A finer sweep between -75 and -25 mV has not been run.

Forcing at 1 mOhm failed the planted follower fault
  The first sign-off with the second planted fault (the followers' reference diode ten times too
  wide) did not count it as caught. At seed 8 three ramps' operating points fell back to a
  transient one, so the row had no value rather than a failing one. With the forcing resistors
  at 1 Ohm instead of 1 mOhm every operating point converged, and the model read -13.06 dBm at
  that seed either way.

Ramp operating points still fell back at one nominal seed
  With 1 Ohm forcing, the next sign-off lost seed 2 of the mismatch row, where three of the output
  stage's ramps began from a transient operating point. Each ramp computes its own operating
  point, and under signoff's setting some of them fall back even at the point itself. The model's
  log check now covers the deck only up to its sweeps, where the servo's point and every .ac are
  made, and the fit instead checks that each device's sweeps give the operating point's current
  (within 0.2 % and 2 uA). Seed 2 then reads -0.584 dBm, as in the run before.
  The sign-off after that still lost seed 2, because the mismatch bench's servo figures came
  from the servo check, which reads the whole log once more. They are now read from the point
  file alone, after the bench's own check of the log up to the sweeps.

Servo loops, gate settling and the input pair's null
----------------------------------------------------

These failures were met when the OTA's inner loop, the gates' settling after a mode switch and the
servo's offset from the input pair's null were measured on their own.

Input pair's null taken along the whole circuit
  ``core_null`` found each input device's gm3 null by sweeping vg with the loop open, so the
  device's drain and source moved with its gate through the source coil's resistance and the
  cascode. That null lay 17.6 to 40.1 mV below the servo's point over the corners and was quoted
  as the servo's offset from the device. The deck now holds each input device's drain and source
  at their servo-point voltages through 1 mOhm (VDS moves by 13 uV at tt) and sweeps the gate
  again in the same run. At fixed VDS the servo sits 1.9 mV above the device's null at tt, and
  from 11.2 mV below (ff_hot) to 7.0 mV above (ss_cold) over the six corners, on the schematic
  (``runs/ladder.txt``). The whole-circuit figure is kept as ``servo_above_circuit_null_mv``.

Gates settle far later than vg after a mode switch
  Only vg was timed after a switch to linearity mode, and it settles to 1 mV within 4.6 us at tt.
  The gates follow through the bias block's feed, where each coupling capacitor charges through
  its own 12.9 kOhm feed resistor and the 11.4 kOhm filter resistor that both gates share. For
  the common-mode step this is about 36 kOhm, not the 21 kOhm of one path, and with 1 nF the
  gates' time constant is 36 us at tt. From a step of 58 mV, ``gp`` and ``gn`` reach 1 mV of their
  final value 137 us after the switch at tt and 161 us at ss_hot, the slowest of the six corners,
  core extracted (``runs/gate_settling.txt``). The gates, not vg, set the time until the gain is
  steady after a switch.

Large signals and wire loads
----------------------------

These failures were met while the compression was recorded and the wire loads were estimated.
Figures come from ``signoff sim`` runs of the extracted core.

Match margin record stopped on a row that it is meant to miss
  The first ``make match-margin``, with up to 0.4 pF added on each gate, ended in an error although
  every run had printed its figures. ``signoff sim`` exits 1 where a row misses its limit, and with
  0.4 pF the linearity-mode S11 reads -6.78 dB at ss_hot. The target now ignores that exit status,
  and the table script fails instead on any corner or load that printed no S11.

Gate loads of 0.1 and 0.2 pF left -7 dB unbracketed
  With 0.2 pF added on each gate the worst S11 was still -8.10 dB in linearity mode and -10.25 dB
  in gain mode, so the tolerance at -7 dB could only have been extrapolated. The record now adds 0
  to 0.8 pF in steps of 0.1 pF, and both modes cross -7 dB inside that range.

Redrawn core
------------

These failures were met while the core was redrawn as one interleaved row of identical units.
Figures come from ``signoff sim`` runs of the extracted core unless the schematic is named.

Gate resistance out of reach with 5 um fingers
  A finger contacted at both ends keeps a twelfth of its own poly resistance, and a 5 um finger
  has 1.6 kOhm, so 24 of them leave 5.6 Ohm a side before any contact is counted, over the 5 Ohm
  allowed. The input devices and the replica units now use 2.5 um fingers, 48 a side, with poly
  heads across the fingers and a contact on every finger end. The layout script estimates 3.1 Ohm
  a side for the fingers and contacts and 3.5 Ohm with the straps and the bus. The total width is
  unchanged, but the finger sits in another model bin. At tt and equal current density its gm3
  null lies 3.4 mV higher and its gm at 0.8 V is 9 % lower (one-device ngspice runs).

Stress terms reach only the schematic
  Magic's extracted netlist carries no ``sa``, ``sb`` or ``sd`` (none appear in
  ``build/extracted/lna_core.spice``), so extracted runs see no stress at all. Every input and
  replica unit is drawn alike, so the schematic passes the drawn edges on each of them (``sa`` and
  ``sb`` of 0.79 um, ``sd`` of 0.33 um). The kit's wrapper takes these in microns like ``w`` and
  ``l``, and a first trial in metres shifted a two-finger cell by about 150 mV. In a one-device
  run at 15 uA/um the unit needs 2.4 mV less gate voltage with the drawn edges than without stress
  terms, and 7.5 mV more with the 0.31 um edges of an isolated cell. The replica null bench reads
  0.8202 V on the schematic with the edges and 0.8225 V on the extracted core at tt.

Generators drew distorted devices under micron units
  The first script set ``units microns`` for the whole run, to read the generated cells' geometry.
  The device generators read the box in internal units, drew fingers at a 0.285 um pitch and
  reported mcon widths under 0.17 um. Microns are now set only while a cell is measured.

Abutting guard rings merged their contacts
  Units placed ring against ring put two rows of tap contacts and vias edge to edge, which KLayout
  read as 0.34 um contacts (``ct.1_b``, ``licon.1``). Neighbouring units now share one ring side,
  and the rings of different cells, such as the drain and replica loads, stand 0.4 um apart.

Added gate contacts short of poly overlap
  The contacts added on the finger ends had 0.06 um of poly toward the diffusion and 0.05 um at
  the ends of the heads, and Magic flagged ``licon.8a``. The heads now reach 0.08 um past every
  contact toward the diffusion.

Single-finger replica cascodes left their units open
  LVS found the -d and -3d replica drains open. The source bar of a one-finger cascode was
  stretched only around the rising strap, which left a gap to the bar itself. A bar is now
  stretched from its own end to the strap.

Tap lines coupled unequally to the gate buses
  With each tap line running only as far as its replicas, five side-a gate straps crossed ``t1n``
  against three of side b, and ``t1n`` read 0.52 fF to ``gp`` against 0.34 fF to ``gn``. Every tap
  line now runs the whole row, so each gate strap crosses it once. The couplings of ``t1n`` and
  ``t1p`` to the two gates now agree within 0.2 %. The +3d and -3d units sit side by side at the
  centre with one input neighbour each, and ``t3p`` reads 1.01 fF to ``gp`` against 0.84 fF to
  ``gn``, ``t3n`` 1.05 fF against 1.03 fF.

Gate wiring raised the noise figure
  The first redrawn core read 4.49 dB at ss_hot against 4.03 dB on the schematic, with 170 fF of
  wiring on ``gp`` against 97 fF in the earlier core. Removing all of ``gp``'s and ``gn``'s wiring
  capacitance from the extracted netlist gave 4.11 dB, and removing only the part to the source
  4.22 dB. Of the 100 fF to ``sp``, 69 fF belongs to the MIM and was there before. The rest comes
  from the twelve gate straps that cross the vss and source buses, and from the poly heads beside
  the rings. The gate straps are now 0.3 um wide and 0.75 um clear of the source straps, and a vss
  line runs between ``gp`` and ``gn``, which left 156 fF on ``gp`` and 4.47 dB at ss_hot. Putting
  the gate buses next to the row saved a further 0.03 dB but unbalanced the taps' couplings, so it
  was not kept.

Gain-mode current 6 % low after the finger change
  The core now carries 2.82 mA a side in gain mode instead of 3.0 mA, because the bias block's
  reference is still one 5 um finger while the input device is made of 2.5 um fingers in
  another model bin. The reference is now two 2.5 um fingers, and the clamp's sense device four,
  which gives 3.09 mA a side and 4.44 dB at ss_hot with the wire loads in place. The clamp window
  then holds one null 50 to 69 mV below vg_mirror over the six corners (``servo_window``).

Wire and gate resistance that the sign-off does not see
  The sign-off extracts capacitance only. ``make parasitics`` extracts the core once more with
  wire resistance and reruns the null bench, the noise benches of both modes and the
  linearity-mode two-tone on it. It first aimed at no more than 3 mV of null shift and 0.15 dB of
  noise figure. Five attempts were recorded. The noise aim is still missed, and the null aim now
  stands on the two figures that the specification cares about (below), both met.

  1. The first drawn core: the null moved by -22.2 mV and the NF by +1.82 dB at tt and
     +2.09 dB at ss_hot. One resistor of 4 to 6.8 Ohm from each gate and source port to its bus
     (1 um met2 fed from the bus's end) held about a fifth of F.
  2. The redraw with interleaved units of 2.5 um fingers and met4 buses fed at the centre, before
     the wire loads and the bias reference were changed: -6.6 mV, +0.56 dB at tt and +0.65 dB at
     ss_hot. The noise summary put the ``gp`` and ``gn`` networks at 0.064 and 0.062 of F at tt
     and the source networks at 0.02 each.
  3. The same core with narrower gate straps and a vss line between the gate buses, with the
     wire loads and the 2.5 um bias reference: -6.56 mV, +0.59 dB at tt and +0.69 dB at ss_hot,
     where the NF read 5.12 dB with resistance against the specification's 5 dB.

  4. The MIMs cut to 26.8 um square (below): -6.79 mV, +0.54 dB at tt and +0.64 dB at ss_hot,
     where the NF read 4.69 dB with resistance.

  The null moves with the input pair. In the same run the pair's own gm3 null at fixed VDS moves
  by -7.4 mV, so the replicas' balance stays 8.65 mV (capacitance only) and 9.48 mV (with
  resistance) above it, a change of 0.83 mV (0.61 mV after attempt 4). An operating point of
  the resistance netlist at the null puts the +3d unit's source terminals 6.7 to 14 mV above vss,
  behind 138 Ohm resistors of the extracted diffusion and contact network, and every unit, input
  or replica, has the same network.

  These notes first put the noise on the gate fingers. Nodal analysis of the resistance netlist
  (``scripts/resistance_table.py``) showed that most of it lay in the MIM's feeds, which carry
  most of the input current at 900 MHz: 2.7 to 3.0 Ohm from ``gp`` to the top plate, where the
  gate bus landed through two via3 cuts and one 1.2 um strap, and 0.8 to 1.4 Ohm from ``sp`` to
  the bottom plate through one long strap.

  5. The capacitor feeds redrawn. The gate port sits on a metal4 collar over each top plate, and
     metal3 straps rise from the collar to the gate bus with via3 arrays at both ends. The
     source buses, now 5 um wide, lie next to the MIMs below the gate buses, and the bottom
     plate reaches them through every width that the other nets leave. Each unit has a second
     source strap and a 0.5 um gate strap. The table then reads 0.04 Ohm to each top plate,
     0.10 and 0.20 Ohm to the bottom plates, 1.17 Ohm to the sources and 7.4 Ohm to the gates as
     Magic lumps them (4.0 Ohm with each finger distributed). The record reads -6.4 mV for the
     balance and +0.10 mV for the servo's offset from the pair, NF +0.22 dB at tt and +0.25 dB
     at ss_hot in gain mode, and +0.27 and +0.30 dB in linearity mode, where the NF reaches
     5.10 dB at ss_hot with resistance (``runs/parasitics.txt``).

  What is left lies in the devices. With every resistor under 10 Ohm shorted, 0.90 of the
  1.17 Ohm to the sources remains, which is the diffusion contacts (185 Ohm a cut in the kit's
  extraction rules) that a 2.5 um stripe can hold. The finger gates hold all but about 0.3 Ohm of
  the 7.4 Ohm that Magic's lumped network gives, one poly contact and one finger a head. With each
  finger's head resistors scaled to a distributed gate contacted at both ends, the gain-mode
  penalty is +0.17 dB at tt and +0.20 dB at ss_hot, so Magic's lumped gate accounts for about
  0.05 dB of it and the rest is real. Lowering either part needs another device drawing, with
  fingers of 1.25 um or a unit that has room for a second contact row on each head and each
  source stripe. The noise aim stays in ``signoff/pending``.

  The null aim measured the replicas' balance, which follows the input pair's own null. The two
  figures that matter are the servo's offset from that null, which changes by +0.10 mV against
  an aim of 3 mV, and the linearity-mode two-tone IIP3, which reads -0.449 dBm with resistance
  against -0.457 dBm with capacitance only at tt, +0.01 dB against an aim of 0.3 dB. Both are
  met, so the null's pending row is closed. The balance itself still moves by -6.4 mV.

Tap lines couple unequally to gp again
  The source buses now lie next to the MIMs and ``gp`` runs 2 um below the vss bus, under whose
  edge the lowest tap line (``t3p``) runs. ``t3p`` reads 1.28 fF to ``gp`` against 0.85 fF to
  ``gn`` in the capacitance-only extraction (0.17 fF apart before), while the other taps agree
  within 0.03 fF. At the tap's node this is a fraction of a percent of the gate signal, and no
  row moved, but it undoes part of the earlier balance. Moving the tap lines into the middle of
  the vss bus, or a vss line between that bus and ``gp``, would mend it, and neither is drawn
  yet.

Input match and noise moved by the redrawn gate wiring
  The redrawn core put 156 fF of wiring on ``gp`` against 97 fF before, part of it to the source
  and part to vss, so Ct grew and the input resonated low. With the wire loads in place the
  linearity-mode S11 read -8.65 dB at ss_hot and the NF 4.44 dB, and the match tolerated only
  0.23 pF more on each gate. The MIMs are now 26.8 um square instead of 28 um, which gives
  -10.53 dB and 4.06 dB at ss_hot and 3.02 dB at tt (``signoff sim`` trials before the
  sign-off).

Servo point above vg_mirror at one mismatch seed
  The first sign-off of the redrawn core lost mismatch sample 24, whose servo settled at
  0.8613 V, 0.5 mV above that sample's vg_mirror, where every linearity check stops. Over the 30
  seeds vg spread 18.4 mV sigma against 13.6 mV on the first drawn core, with the units now in
  the 2.5 um finger's model bin. The stencil's error falls with the square of d, so the ladder's
  segments are 13.4 um long instead of 11.8 um, and d is about 80 mV at tt. The same 30 seeds
  then spread 14.7 mV sigma and every one is valid (``signoff sim`` of the ``mismatch`` bench).
  The open-loop null still lies 47 to 66 mV below vg_mirror over the six corners
  (``servo_window``).

No DC solution for the linearity-mode AC bench at one crossing
  After the MIM and ladder changes, ``make crossings`` found no operating point for ``ac_linear``
  at ff, -40 C with passives high (``ff_cold_high_rc``). Every stepping method failed and ngspice
  fell back to a transient operating point, which the servo check rejects, although that point
  was a good one (vg 0.823 V, ``sb - sa`` 0.07 mV). The loop-gain bench converged there. A guess
  of 0.85 V on vg_mirror beside those on vg, ``sa`` and ``sb`` lets ``ac_linear`` converge at the
  six corners and the five crossings, with the same figures as before where it converged.

Noise summary of the resistance extraction took minutes to read
  The noise-contributor post script found each device's total by comparing every noise vector
  with every other, and the resistance extraction gives about 20,000 of them, so one reading ran
  for over six minutes. It now checks each name's own prefixes against the set of names, which
  gives the same totals in under a second.

Parasitics record stopped on a row that the resistance run is meant to show missed
  The first ``make parasitics`` treated ``signoff sim``'s exit status as a failed run, and
  ``signoff sim`` exits 1 whenever a row misses its limit, as the noise row did with resistance
  extracted. The record now fails only when a figure that its table needs is missing.


Capacitor feeds, linearity-mode noise and stability
----------------------------------------------------

These failures were met while the MIM's feeds were redrawn, the noise was measured in linearity
mode and the two-port stability was recorded. Figures come from ``signoff sim`` runs of the
extracted core unless the schematic is named.

No room for the old capacitor straps
  The second source strap of each unit left no gap of 1.2 um between the unit straps, and the
  layout script stopped with "no clear strap position". A capacitor strap only has to keep clear
  of the unit straps that reach at least as deep as its own bus, so the script now records every
  strap's net and span and gives each capacitor strap the widths that the other nets leave.

Capacitor straps inside the MIM's spacing rules
  The first wide straps failed ``capm.11`` and ``capm.2b_a`` (unrelated metal3 within 1.34 um of
  the MIM and 1.2 um of its bottom plate) and ``met3.3c``/``met3.3d`` (0.4 um from metal3 wider
  than 3 um). The gate straps now end 1.4 um above the bottom plate, and the capacitor straps keep
  0.45 um from every other net.

The new feeds detuned the input
  The collar and the wide straps added about 30 fF from each gate to its own source and 8 to
  12 fF to the other side's source, and the gain-mode NF on the capacitance-only extraction rose
  from 3.02 to 3.09 dB at tt and from 4.06 to 4.15 dB at ss_hot. The gate straps are now at most
  2.5 um wide, the two source buses stand 2 um apart, and the MIMs are 26.5 um square instead of
  26.8 um, which gives 3.03 and 4.06 dB (``make parasitics``).

Model point without a DC solution at one mismatch seed
  ``make mismatch`` on the redrawn feeds lost sample 25 of the model's 30, whose linearity-mode
  operating point fell back to a transient one, which the model refuses. The two-tone runs of
  the same 30 seeds all ran, from -1.11 to +1.17 dBm. As in ``ac_linear`` at one crossing, a
  guess of 0.85 V on vg_mirror beside those on vg, ``sa`` and ``sb`` let the model's point deck
  converge at every seed. The next CI then lost the planted follower fault: with the fault
  applied, seed 3 fell back the same way, so the mismatch row had no value instead of a failing
  one. A plain ngspice run of the same deck converged, because signoff starts ngspice with its
  own start-up file (``ngbehavior=hsa`` among others), so such trials must run under
  ``signoff sim``. Guesses closer to the servo's point (vg 0.82 V, ``sa`` and ``sb`` 1.49 V,
  vg_mirror 0.87 V) with guesses on the drains (1.05 V) and outputs (0.72 V) saved the faulted
  seeds but lost seed 25 without the fault. The first guesses with those on the drains and
  outputs let all 30 seeds converge both ways (``signoff sim`` of the ``mismatch`` bench, 30 seeds
  each): without the fault the worst seed reads -0.71 dBm, and with it the row fails at -13.4 to
  -10.8 dBm. The committed mismatch record is still the one made before the feed redraw.

Two-tone on the resistance netlist passed its time-out
  ``iip3_linear`` on the resistance-and-capacitance netlist had not finished after the bench's
  15 minutes. The configuration that ``make parasitics`` writes for those runs sets four times
  the time-outs.

Linearity-mode noise out of the followers' reach
  The aim of 4.5 dB in linearity mode with wire resistance needs about 3.95 dB at ss_hot on the
  capacitance-only extraction, against 4.80 dB. At ss_hot the input pair makes 1.11 of
  F - 1 = 2.02, the loads 0.38, the gate coils 0.22 and the followers with their sinks 0.22
  (contributors on the extracted core), and noise at the drains is referred to the input through
  the core's transconductance alone. Three follower trials read 4.76 dB (sink 1.5 times), 4.73 dB
  (follower twice as wide) and 4.71 dB (four times as wide, sinks at L = 1 um). None was kept,
  because each also moves gain mode. One load segment a side instead of two lowered the NF on
  the schematic from 4.39 to 3.90 dB at ss_hot but cut the IIP3 from -1.67 to -10.47 dBm.
  The sink at 1.5 times did raise the IIP3 by 1.6 dB at tt and ss_hot (+1.11 and +0.28 dBm),
  for 3.2 mW.

Contributor record cut short after the redraw
  The extracted core and the schematic name each input unit apart (``xm1a1`` to ``xm1a12``), so
  the contributor post listed 24 input entries and signoff cut the printed line short. Numbered
  instances of one device are now summed under the device's name.

Common-mode stability dip with supply inductance
  On the core before its capacitor feeds were redrawn, 1 nH in the vdd feed and the vss return
  pulled the common-mode mu from about 2.1 to 1.05 near 4.4 GHz (gain mode, ss_cold), where the
  supply inductance resonates with the on-chip capacitance to vss. Differential mu did not move.
  On the present core the lowest common-mode mu with 1 nH is 1.07, at 30 GHz.
  The lowest mu' is 1.0001 at 30 GHz, because the input, a gate behind the 16 nH coil, is nearly
  lossless there, so that margin depends on the coil model's series loss (``make stability``).


CI inside its processor budget
------------------------------

These failures were met while the sign-off's processor time was tabled and cut. Times are the
ngspice process's own, from single runs at tt on the extracted core.

No processor time in the run logs
  The sign-off's logs hold no time of their own, and ngspice 45's ``rusage`` reports elapsed time
  (two runs pinned to one core read 6.3 s against 3.1 s alone). Every deck now ends with
  ``shell cat /proc/$$/stat``, where ngspice replaces ``$$`` with its own process id, and the post
  scripts and the model command print their own time with their children's. ``make cpu`` tables
  them and fails on any run without a time. The first table, of a run made before the decks
  printed their time, was read from the logs' file times on a loaded machine.

Start benches spent their time on 4 ps steps
  The 25 ps pulse that held the step near 25 ps over the tone put a breakpoint at every edge,
  and each breakpoint cut the next step to a tenth and the order to one, so 88,000 of a run's
  100,000 time points lay in the 0.5 us tone. The start-up now runs with no step limit under a
  50 ns breakpoint grid, which keeps its steps at 27 ns or less, stops at 24 us, and resumes with
  the limit set to 20 ps for the tone. A pulse of zero width gave no breakpoints at all and
  490 ns steps, and ``stop at`` did nothing in batch mode, where ``stop when time > T`` works.
  With no limit over the tone the steps grew to 185 ps and the post script rejected the run, as
  it should. Each start bench fell from 245 to 285 s to 81 to 90 s. Over the start benches at
  tt, ff_hot and ss_cold_low_rc the settle time moved by at most 4.8 ns, under the 27 ns step,
  and the tone gain by at most 0.0042 dB, under the 0.01 dB of its resampling.

Default solver on the larger netlists
  With the KLU solver ``iip3_linear`` fell from 377 to 344 s with its figures unchanged to six
  digits at tt and ss_hot, the start benches by another 17 %, and ``servo_window`` from 76 to
  63 s with the same figures. On the core extracted with wire resistance a 10 ns piece of the
  two-tone ran about eight times faster with KLU than with the default solver, which had not
  finished the whole run in 37 processor minutes. ``model_point.sp`` saved only 4 to 5 % and
  keeps the default solver, like the noise benches, where KLU is wrong.



Model checks and the followers' share of the IM3
------------------------------------------------

These failures were met while the model's sweeps were given content checks and quality bounds,
while each device's share of the output IM3 was recorded, and while the followers were changed
for linearity. Figures come from ``signoff sim`` runs of the extracted core at tt unless a corner
is named.

Held drain drifts with the swept current
  The VG sweeps hold the input device's drain behind 1 Ohm, but the swept current also flows
  through the source coil's series resistance (about 2.8 mV/mA), so the drain-source voltage
  drifts by up to 14.3 mV (ff_cold, gain mode). The output level drifts by its current through
  the forcing resistor. A tight level check failed real sweeps, so the check allows 25 mV, half
  the 50 mV between drain steps, on every sample after the ramp's lead-in.

Output stage's drain sweep holds the follower's gate
  The sweep against the output level forces the follower's gate, not its gate-source voltage, so
  wgs moves by 148 mV over the sweep. The held-level check reads wgs + ws there.

Misfit bound blind to noise
  White noise at 1e-4 of ID raised the misfit to about 6e-5 of the current's span, less than the
  real sweeps' smooth misfit of up to 1.3e-4 in gain mode. The fit now also reports the sweeps'
  sample-to-sample scatter (the RMS of second differences over the square root of 6), which real
  sweeps hold below 5.7e-6 and the noise case passes at about 6e-5. A first survey of the bounds
  ran the point deck in plain ngspice and read another operating point, so every bound comes from
  ``make model-fit`` alone.

Input fit's drain degree
  The input device's fit is cubic in VDS. Raising it to 4 cut the misfit 6 to 10 times in a
  survey run outside the record (plain ngspice for gain mode), moved gain-mode x21 by up to 5 %
  and the linearity-mode gm3 at ss_cold_low_rc from -0.00105 to -0.00090 A/V3. The degree stays
  at 3, because the model agrees with the transistors within 0.46 dB at every corner
  (``runs/im3_split.txt``), and a change would need its bounds set again from a new
  ``make model-fit``.

Wider follower at twice the sink left out of the split
  With a follower twice as wide and four sink units, the model's output sweep ``io_wgs_a_-150``
  covered 0.6108 to 0.8944 V, short of 0.14 V either side of the point (0.7557 V), and the point
  failed. The variant is not in the record, because a wider ramp in the point deck would change
  every other sweep.

Followers out of the IIP3 budget
  At the servo's point the follower's product at the outputs is 0.2 to 7.3 dB above the input
  pair's (``make im3-split``, model, every corner), and the two add at 40 to 53 degrees. The
  aims were +2 dBm at every corner, +3 dBm at tt and +2 dBm for the worst of 30 seeds through the
  model, at 23 mW at most. Each trial below was a copy of the buffer simulated with the core
  extracted, at tt unless named.

  .. list-table::
     :header-rows: 1
     :widths: 40 15 15 30

     * - Trial
       - IIP3, tt
       - IIP3, ss_hot
       - Power, stability
     * - Sink 1.5 times in linearity mode, switched by the enables
       - +1.08 dBm
       - +0.21 dBm
       - 22.26 mW, common-mode mu 1.012 with 1 nH
     * - Sink 2 and 3 times (model, ``make im3-split``)
       - +1.69 and +1.83 dBm
       -
       - 25.4 and 31.8 mW
     * - Follower's body tied to its source in an isolated p-well
       - outputs -2.74 dBm
       -
       - 19.2 mW
     * - Sink gate driven from a 300 Ohm sense resistor in the follower's drain through 1.8 pF
       - +2.07 dBm
       - -0.10 dBm
       - 18.96 mW, common-mode mu 0.29 near 3.2 GHz with 1 nH
     * - The same at 200 Ohm with the sink 1.5 times in linearity mode
       - +3.05 dBm
       - +0.77 dBm
       - 22.13 mW, common-mode mu 0.55 with 1 nH
     * - The same with sinks twice as wide
       - +2.35 dBm
       - +1.42 dBm
       - 22.43 mW, common-mode mu 0.34 with 1 nH

  More sink current levels off near twice today's, where the follower's own gate-source terms
  set its product. The body tie raised the gain by 0.5 dB and so the swing, which the follower's
  current must follow into the 1 pF load. The drain-driven sink takes the load's current swing
  off the follower, but its sense resistor refers the sink's gate to vdd, so with 1 nH in the
  supply feed and return the common mode lost its stability near 3 GHz. A 20 Ohm and 10 pF
  filter on the sense supply raised mu only to 0.72, and 40 Ohm with 20 pF to 0.60. At ss_hot the
  output sits at 0.515 V, so the sink enters triode at the output's troughs. The sink at 1.5
  times in linearity mode was kept, because it is the only trial that holds every other figure.
  It leaves the aims missed (``signoff/pending``), and it lowered the lowest common-mode mu with
  1 nH from 1.07 to 1.012 (ss_cold, linearity mode, 4.5 GHz) and the lowest differential mu from
  1.77 to 1.62 (``make stability``). On the way, the sense supply's filter resistor
  drawn as one res_high_po at l = 0.35 um left every operating point without a solution, which
  two parallel units at l = 0.7 um did not, and the 300 Ohm sense resistor at 1.5 times the sink
  left the follower 0.25 V of VDS and the output gain at 14.2 dB until it was cut to 200 Ohm.


Derived buffer copies after the third sink unit
  ``scripts/scale_buffer.py`` repeated every ``xms`` line of the buffer as the sink. Its first
  version deleted the new sink line instead of the product's second one, which its test now
  covers. When the third sink unit was added as ``xms3`` on its own gate, the script took it for
  a gain-mode unit and a copy of five sinks held two instances named ``xms3``. The unit is now
  ``xmlin``, and the script repeats only the sinks on ``ibias``.

Crossings record written by two runs at once
  A second ``make crossings`` started while the first was still running, and both wrote
  ``runs/crossings.txt`` through ``tee``, which left a block of zero bytes in it. The record was
  restored from git and made again by one run alone.

Linearity-mode benches without a DC solution at cold fast corners
  With the third sink unit on, some linearity-mode benches found no DC solution and fell back
  to a transient operating point, which their measurements reject: the stability bench at
  ff_cold, and the gain bench, the servo loop bench and the model's point deck at the crossing
  ff_cold_high_rc. The outputs sit near 0.84 V there against about 0.69 V at tt. Guessing the
  outputs at 0.8 V fixed the gain and stability benches, and their figures at tt, ff_cold and
  ss_cold_low_rc did not move. The servo loop bench still fails at ff_cold_high_rc with guesses
  on the outputs, on vg_mirror and on the drains, so its phase margin there is unmeasured
  (``signoff/pending``). It read 69.5 degrees there before the change, and 78.4 degrees at
  ff_cold now.

Where the IIP3 peak lies
------------------------

``make peak-study`` (``runs/peak_study.txt``, model on the extracted core, with the followers'
linearity-mode sink) records the model's IIP3 with vg forced every 2 mV from 100 mV below to
20 mV above the servo's point, at the six corners of the sign-off and four crossings, each of 30
seeds' best offset at tt, and two-tones on transistors at the model's peak and 4 mV either side
at tt and ss_hot.

Model point without a DC solution at ff_cold_high_rc
  At the crossing ff_cold_high_rc every forced point's first operating point, the servo's, fell
  back to a transient one, which the model rejects, so that corner has no curve. The point deck
  guesses the outputs at 0.72 V, and at that crossing they sit near 0.84 V. The guesses were not
  changed, because the mismatch row's 30 seeds converge with them both with and without the
  planted follower fault. The linearity-mode gain and stability benches, which had the same
  fault there and at ff_cold, now guess the outputs at 0.8 V.

What the record shows
  In the model the peak lies 40 to 66 mV below the servo's point over the corners (-56 mV at tt,
  -40 mV at ss_cold_low_rc, -66 mV at ff_hot_1v71_high_rc) and reaches +6.5 to +16.6 dBm. The
  +4 dBm window is 15.8 mV wide at ss_cold_low_rc (7.4 mV below the peak and 8.4 mV above) and
  up to 40 mV elsewhere. Over the 30 seeds the best offset spans -84 to -30 mV (15.3 mV sigma),
  while the best gate voltage itself spreads only 0.84 mV sigma (0.7627 to 0.7663 V), so the
  offset mostly carries the replica's mismatch, which moves the servo's point by 15.4 mV sigma.
  Between -40 and 85 C the peak moves by 8 mV at ss (-50 to -58 mV) and 2 mV at ff.
  The transistors disagree with the model near the peak. At tt the two-tone reads +2.87, +4.38
  and +6.29 dBm at -60, -56 and -52 mV, against the model's +8.15, +9.27 and +7.73 dBm, and at
  ss_hot +3.92, +5.47 and +7.26 dBm at -62, -58 and -54 mV. On transistors the IIP3 still rises
  at the upper check, so their peak lies above -52 mV at tt, and the model is 1.5 to 7.4 dB
  optimistic there.

Trim range and step
  From the model alone a trim of the offset would need to span about -95 to -20 mV, the seeds'
  54 mV at tt widened by the corners' 26 mV, and its step would have to keep the offset within
  the narrowest window (ss_cold_low_rc) after the peak has moved with temperature. About 4 mV of
  the 7.4 mV below that peak goes to temperature after a trim at 27 C, so the step must be
  6.8 mV or less, about 19 codes of 4 mV or 38 of 2 mV. That figure cannot be trusted for a
  design, because the model places the peak at least 4 mV low and too high against the
  transistors, and the record holds no transistor window and no seed's window. A trim would have
  to be searched on the part itself, with its window measured on transistors at 2 mV steps at
  every corner first. No trimmed mode is built.

Design notes
============

Each entry is a failure met while the first transistor-level circuit was built, with its cause and
its fix. Figures are from the schematic at tt unless a corner is named.

Input resonance too high
  The first core, with a 28 um square MIM and a 13 nH gate coil, resonated near 990 MHz, because
  the MIM gave less than the 1.6 pF assumed. The MIM is now 33 um square (Ct near 2 pF) and the
  gate coil 11 nH, which centres the input near 906 MHz.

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
  lies inside the OTA. A 1.4 pF MIM on the mirror node now makes that node's pole dominant. The
  ``function`` bench at every corner is the run that would show a return of it.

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
  source with edges every 25 ps from the tone's start now holds the step near 25 ps there, and the
  post script rejects any step over 1/20 of a period.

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

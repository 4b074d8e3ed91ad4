# CISNA

CISNA is a 900 MHz differential low-noise amplifier IP for a sub-GHz ISM receiver on SKY130. Each
side is an inductively degenerated, cascoded common-source stage on nfet_01v8, followed by a source
follower that drives the mixer input (1 pF in parallel with 2 kOhm). The static pin `mode` selects
the input pair's gate bias. In gain mode (`mode` low) a cascoded mirror from the 100 uA reference
sets 3.0 mA per side. In linearity mode (`mode` high) a replica servo holds the input pair at the
null of its third-order transconductance gm3, over process, supply and temperature, and each
follower's sink takes half again its current.

The servo works as follows. Four replicas of the input device, sized 1:3:3:1, sit at vg+3d, vg-d,
vg+d and vg-3d (d near 80 mV) on a resistor string that hangs on `vg`. The sums
A = I(+3d) + 3 I(-d) and B = 3 I(+d) + I(-3d) flow through matched loads into `sa` and `sb`, and
A - B is proportional to gm3. A two-stage Miller OTA drives `vg` until `sa` equals `sb`. Far
below the null every replica is off and the OTA sees no error, so a clamp holds `vg` above the
level where a 10 um finger of the input device carries 25 uA. That floor follows the input device
over process and temperature, about 110 mV below the null.

## Block diagram

```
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
```

## Results

Every figure below comes from the run `make signoff` (`signoff run signoff/cisna.toml`) of
2026-12-26. The core `lna_core` is simulated as Magic extracted it from `layout/lna_core.tcl`,
with capacitance, and the other blocks (bias, mode switch, ladder, OTA, followers, coils) are
simulated from their schematics. signoff labels such a row "met on the schematic", because not
every block of the bench is drawn. The corners are the specification's five and `ss_cold_low_rc`
(ss, -40 C, 1.71 V, passives low), the crossing where the first servo locked dead. The model
rows come from the Python model in `model/`, fitted to sweeps of the extracted core in the same
run, against two-tone runs on transistors. The datasheet, `doc/datasheet.rst`, gives the full
electrical table for both modes and its curves.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| Gain mode, gain at 900 MHz | at least 11 dB | 17.45 dB | 16.40 dB (ss_cold_low_rc) | met, core extracted |
| Gain mode, noise figure at 900 MHz | at most 5 dB | 3.03 dB | 4.06 dB (ss_hot) | met, core extracted |
| Gain mode, worst S11, 860 to 960 MHz | at most -7 dB | -18.33 dB | -11.58 dB (ff_cold) | met, core extracted |
| Linearity mode, worst S11, 860 to 960 MHz | at most -7 dB | -16.29 dB | -10.72 dB (ss_hot) | met, core extracted |
| Linearity mode, gain at 900 MHz | at least 5 dB | 16.03 dB | 14.72 dB (ss_cold_low_rc) | met, core extracted |
| Linearity mode, IIP3 (two-tone) | at least -7 dBm | +1.08 dBm | +0.21 dBm (ss_hot) | met, core extracted |
| Linearity mode, IIP3 of the worst of 30 mismatch samples | at least -8 dBm | +0.76 dBm (seed 9) | tt only | met, model on the extracted core |
| Power, gain mode | at most 24 mW | 19.27 mW | tt only | met, core extracted |
| Power, linearity mode | at most 24 mW | 22.26 mW | tt only | met, core extracted |
| Model IIP3 minus two-tone IIP3, gain mode | within 3 dB | +0.41 dB | tt only | met, model and transistors on the extracted core |
| Model IIP3 minus two-tone IIP3, linearity mode | within 3 dB | +0.08 dB | tt only | met, model and transistors on the extracted core |
| Whole IP from a dead supply, tone gain | at least 5 dB | 15.98 dB | 14.70 dB (ss_cold_low_rc) | met, core extracted |
| Servo start-up time | at most 20 us | 3.52 us | 6.08 us (ss_cold_low_rc) | met, core extracted |
| Servo phase margin | at least 45 deg | 78.3 deg | 76.3 deg (ss_cold) | met, core extracted |
| Stretch: linearity-mode IIP3 at tt | at least -3 dBm | +1.08 dBm | | met, core extracted |
| Stretch: gain-mode noise figure at tt | at most 3.5 dB | 3.03 dB | | met, core extracted |

The configuration adds rows of its own, for servo cases, a noise figure that the specification
does not name, and aims beyond it for the linearity mode's IIP3 and the power. They come from the
same run. The three IIP3 aims are stretch rows, which are printed and gate nothing, and
`signoff/pending` lists them.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| Servo settling, vg released from the upper rail | at most 20 us | 12.3 us | 14.6 us (ff_hot) | met, core extracted |
| Servo settling, vg released from the lower rail | at most 20 us | 3.7 us | 7.4 us (ff_hot) | met, core extracted |
| Servo settling after a switch to linearity mode at 5 us | at most 25 us | 8.5 us | 11.6 us (ss_cold_low_rc) | met, core extracted |
| Depth of the one null below vg_mirror, open loop | 0 to 300 mV | 58.2 mV | 47.4 to 66.3 mV | met, core extracted |
| Linearity mode, noise figure at 900 MHz | at most 5 dB | 3.53 dB | 4.77 dB (ss_hot) | met, core extracted |
| Linearity mode, IIP3 (two-tone), aim | at least +2 dBm | +1.08 dBm | +0.21 dBm (ss_hot) | missed, core extracted |
| Linearity mode, IIP3 (two-tone) at tt, aim | at least +3 dBm | +1.08 dBm | tt only | missed, core extracted |
| Linearity mode, IIP3 of the worst of 30 mismatch samples, aim | at least +2 dBm | +0.76 dBm (seed 9) | tt only | missed, model on the extracted core |
| Power, gain mode, aim | at most 23 mW | 19.27 mW | tt only | met, core extracted |
| Power, linearity mode, aim | at most 23 mW | 22.26 mW | tt only | met, core extracted |

The sign-off extracts capacitance only. With wire and gate resistance extracted as well, the
linearity-mode noise figure reads 5.10 dB at ss_hot and the gain-mode one 4.31 dB (`make parasitics`,
made before the followers' third sink unit was added), so the first exceeds its row's 5 dB there. Both penalties are listed in `signoff/pending`.

The drawn core has a sign-off of its own, `signoff run signoff/lna_core.toml` in the same run. It
ends in SIGNOFF PASS. Magic and KLayout find no DRC error, netgen matches 66 devices and 16 ports,
the core covers 15533 um2, and the planted gate strap on a wrong tap fails LVS. Its row, the gate
bias at which the replica sums balance with the taps driven at 80 mV steps, reads 0.783 to
0.889 V over the five corners on the extracted core (0.785 to 0.882 V on the schematic) against
the project's own bounds of 0.70 to 0.93 V. The core is one row of 32 identical units of four 2.5 um fingers, the input pair's 24
and the eight replicas, in common centroid, with the loads interleaved above them and met4 buses
fed at the centre (see the datasheet's layout section).

The sign-off also applies two planted circuit faults to a copy. With the OTA's inputs swapped,
the linearity-mode power row fails. With the followers' reference diode ten times too wide, the
model's IIP3 of the mismatch samples falls to -12.5 to -9.8 dBm and the mismatch row fails.

The records of the make targets add the following. Those marked "first drawn core" were made
before the core was redrawn into identical units, and those marked "before the feed redraw" on
the redrawn core before its MIM feeds were redrawn (MIMs of 26.8 um); neither has been run again.
Those marked "before the third sink unit" were made on the present core before the followers'
linearity-mode sink unit was added.

- Wire resistance (`runs/parasitics.txt`, extracted with resistance, before the third sink unit): the resistance
  from each gate port to the MIM's top plate is 0.04 Ohm, from each source port to the bottom
  plate 0.10 and 0.20 Ohm, to the sources 1.17 Ohm and to the 48 finger gates 7.4 Ohm as
  extracted (3.9 to 4.0 Ohm with each finger distributed). The gain-mode noise figure rises by
  0.22 dB at tt and 0.25 dB at ss_hot, and the linearity-mode one by 0.27 and 0.30 dB, to
  5.10 dB at ss_hot. The linearity-mode IIP3 moves by +0.01 dB at tt. The servo's offset
  from the input pair's own null changes by 0.10 mV. The noise penalties exceed the aim of
  0.15 dB and are listed in `signoff/pending`.
- Stability (`runs/stability.txt`, extracted, 2026-12-26): mu and mu' stay above 1 from 10 MHz
  to 30 GHz in every case, both modes, differential and common mode, with and without 1 nH in
  each supply return, at every corner. The lowest mu is 1.012 (common mode with 1 nH, linearity
  mode, ss_cold, 4.5 GHz) and the lowest mu' 1.0001, at 30 GHz.
- Match margin (`runs/match_margin.txt`, extracted, before the third sink unit): the worst S11 reaches -7 dB with
  0.40 pF added on each gate node in linearity mode and 0.65 pF in gain mode.
- Noise (`runs/noise.txt`, schematic, before the third sink unit): at ss_hot the input devices make 0.65 of
  F - 1 = 1.30 in gain mode and 0.88 of 1.69 in linearity mode, the loads 0.22 and 0.33, the gate
  coils 0.22 in both, and the followers with their sinks 0.14 and 0.19. The kit's model gives the
  input device a gamma of 1.9 to 2.0 at 3 mA.
- Processor time (`runs/cpu.txt`, the CI run of 2026-12-26): the six two-tone runs take
  2264 s, the 30 mismatch samples 1072 s and their rerun under the planted follower fault 891 s,
  the model bench 785 s, and each of the four start benches and the window sweep 460 to 495 s
  over its six corners.
- Model fit (`runs/model_fit.txt`, extracted, 2026-12-26): over every corner, both modes and two
  seeds, each sweep holds its named level within 14.3 mV (bound 25 mV), and the worst misfit,
  scatter and term error are 1.9e-4, 3.7e-5 and 1.9e-4 of the current's span, against bounds
  of 3e-4 to 4e-4, 2e-5 to 1e-4 and 3e-4 to 4e-4.
- Mismatch (`runs/mismatch.txt`, before the feed redraw): over 30 fixed seeds at tt the two-tone
  IIP3 on the extracted core lies between -1.45 and +0.35 dBm, the model's IIP3 between -1.01 and
  +0.45 dBm, and the model minus the transistors between +0.09 and +0.45 dB seed by seed. The
  servo's gate bias spreads 14.7 mV sigma, and `sb - sa` stays within 0.56 mV. On the schematic
  the servo sits -24.8 to +29.3 mV from each seed's own input-pair gm3 null at fixed VDS. The
  extracted and schematic runs have different netlists, so their seeds draw different mismatch.
- Ladder (`runs/ladder.txt`, schematic, DC, before the third sink unit): d is 55 to 90 mV over the corners, and
  the servo sits -2.3 to +6.0 mV from the input pair's own gm3 null at fixed VDS.
- Blocks (`runs/blocks.txt`, extracted, before the third sink unit): the OTA's mirror loop, broken at the
  follower's gate inside the whole IP, keeps 65.9 to 69.7 degrees of phase margin over the six
  corners.
- Gate settling (`runs/gate_settling.txt`, extracted, before the third sink unit): after a switch to linearity
  mode with 1 nF coupling, `gp` and `gn` settle within 1 mV in 139 us at tt and 165 us at ss_hot,
  and vg in 4.0 and 4.7 us.
- Compression (`runs/compression.txt`, extracted, 2026-12-26): the input 1 dB compression point
  is -12.59 dBm in gain mode and -9.74 dBm in linearity mode at tt. At -20 dBm a tone the core's
  drains read an IIP3 of +4.2 dBm and the outputs +0.6 dBm, so the followers still set the
  large-signal limit.
- IM3 split (`runs/im3_split.txt`, model and two-tone on the extracted core, made before the
  followers' third sink unit was added): at the servo's point the followers' product at the
  outputs is 0.2 to 7.3 dB above the input pair's over the five corners of the specification, and
  the two add at 40 to 53 degrees. With the sink at 1.5 to 3 times the gain-mode current the
  model's IIP3 at tt rises from -0.15 to at most +1.83 dBm, and the power to 22.4 to 31.8 mW. A
  body tied to the source and a follower twice as wide both lower the IIP3.
- Peak study (`runs/peak_study.txt`, model on the extracted core, 2026-12-26): with vg forced,
  the model's IIP3 peaks 40 to 66 mV below the servo's point at +6.5 to +16.6 dBm, with a +4 dBm
  window 15.8 to 40 mV wide. Over 30 seeds at tt the best offset spans -84 to -30 mV. The
  crossing ff_cold_high_rc has no curve, because its model points found no DC solution. Two-tones
  on transistors at the model's peak and 4 mV either side read +2.9 to +6.3 dBm at tt and +3.9 to
  +7.3 dBm at ss_hot, so the model places the peak at least 4 mV low and reads up to 7.4 dB high
  there.
- Crossings (`runs/crossings.txt`, extracted, 2026-12-26): at the five further crossings every
  block bench works and every row that they show is met, except the servo loop bench at
  ff_cold_high_rc, which finds no DC solution there since the followers' third sink unit was
  added (`signoff/pending`). The worst gain-mode noise figure there is 3.96 dB and the worst
  linearity-mode one 4.64 dB, and the worst linearity-mode S11 is -11.05 dB, all at ss, 85 C,
  1.89 V with passives high.
- Gate bias (`runs/bias_sweep.txt`, `runs/model_bias.txt`, first drawn core): with vg forced open
  loop, the two-tone IIP3 peaks about 50 mV below the servo's point, at +6.6 dBm at tt and ss_hot,
  and the model puts the peak 50 to 60 mV below it. The datasheet explains why.
- `runs/window.txt`, `runs/starts.txt` and `runs/halfstep.txt` come from the first drawn core. The
  window and start cases are also rows of the sign-off above, run at every corner on the present
  core.

Every figure not yet met, and every part not yet built, is listed in `signoff/pending` with its
reason.

## Running it

You need the `signoff` command, ngspice 45, the SKY130 PDK under `$PDK_ROOT` (sky130A), Magic,
Netgen and KLayout, Python 3, make and patch. The Python packages (numpy, scipy, pytest,
matplotlib) are installed from `requirements.txt` into `.venv` by `make venv`. `signoff` is the project's sign-off tool.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`.

Run the sign-off, the main job. It draws the core from `layout/lna_core.tcl` first, then signs off
`signoff/cisna.toml` (the whole IP) and `signoff/lna_core.toml` (the drawn core alone). Start it in
the background, because the extracted two-tone runs take about 6 CPU minutes each. On 8 cores
`.ci/run` took 22.6 minutes and 143.0 CPU minutes (user and system) on 2026-12-26, and both
configurations ended SIGNOFF PASS:

    make signoff

Pass the tests of the measurement and model code:

    make test

The longer design runs are make targets, and each records its result in `runs/`, failures too:

| Target | What it runs |
|---|---|
| `make crossings` | each block's shortest bench at the crossings of the ranges in `benches/crossings.toml` |
| `make mismatch` | the two-tone bench, the model and the open-loop null over 30 fixed seeds at tt |
| `make ladder` | the ladder steps around vg and the servo's point against the input pair's own gm3 null, every corner |
| `make noise-record` | each device's share of the noise factor in both modes at tt, ss_hot and the worst crossing, and the input device's gamma at 3 mA |
| `make window` | open-loop sweep of vg across the clamp window, every corner (also a row of the sign-off) |
| `make starts` | servo starts with vg at either rail and a gain-to-linearity switch at 5 us, at tt and ss_cold (also rows of the sign-off, at every corner) |
| `make halfstep` | the two-tone bench at 5 ps and at 2.5 ps, at tt |
| `make blocks` | the OTA and mode switch benches, and the OTA's mirror loop broken at the follower's gate inside the whole IP, every corner |
| `make layout-png` | the picture of the core layout in `doc/` |
| `make parasitics` | the null bench at tt, the noise benches of both modes at tt and ss_hot and the linearity-mode two-tone at tt on the core extracted with wire resistance, beside the capacitance-only figures, with the resistance from each input port to the gates, sources and MIM plates by nodal analysis, and the layout script's hand estimates |
| `make compression` | the input 1 dB compression point in both modes, and two tones at -20 and -15 dBm read at the core's drains and at the outputs, at tt |
| `make match-margin` | the worst S11 in both modes with 0 to 0.8 pF added on each gate node, every corner |
| `make gate-settling` | the time that `gp`, `gn` and `vg` take to settle within 1 mV after a switch to linearity mode with 1 nF coupling, at tt and ss_hot |
| `make stability` | the two-port stability factors mu and mu' of the whole IP from 10 MHz to 30 GHz, both modes, differential and common mode, with and without 1 nH in each supply return, every corner |
| `make cpu` | the processor time of every run of the last `make signoff`, largest first, from the runs' own logs |
| `make pin-sweep` | two tones from -40 to -10 dBm a tone at tt, linearity mode |
| `make bias-sweep` | the two-tone IIP3 with vg forced from 100 mV below to 50 mV above the servo's point, at tt and ss_hot |
| `make model-bias` | the model's IIP3 at the same forced points |
| `make model-fit` | the model's fit quality in both modes at every corner and two seeds at tt: each sweep's held level, misfit and scatter, and each term's standard error |
| `make im3-split` | each device's product at the outputs through the model in linearity mode at the five corners of the specification, beside the two-tone IIP3, and follower variants at tt (sink current, body tie, width) with their power and the two tones read at the drains and outputs |
| `make peak-study` | the model's IIP3 with vg forced every 2 mV from 100 mV below to 20 mV above the servo's point at every corner and crossing, each of 30 seeds' best offset, and two-tones on transistors at the model's peak and 4 mV either side at tt and ss_hot |
| `make plots` | the datasheet's curves in `doc/`, from the folders of `make signoff`, `make pin-sweep`, `make bias-sweep` and `make model-bias` |

Each record names the netlist that it ran. `make mismatch` and `make ladder` probe the input
devices by name, so their open-loop part runs on the schematic.

## Ports

| Port | Direction | Function |
|---|---|---|
| `inp`, `inn` | in | RF input, 100 Ohm differential. Couple it through capacitors of at most 1 nF. |
| `outp`, `outn` | out | follower outputs to the mixer |
| `mode` | in | static CMOS level, 0 for gain mode and vdd for linearity mode |
| `iref` | in | 100 uA sunk by the IP, sourced from vdd |
| `vdd`, `vss` | supply | 1.71 to 1.89 V, -40 to 85 C |

The gate feed charges the coupling capacitors through about 36 kOhm in common mode, so with 1 nF
the RF gates settle within 1 mV in 139 us at tt and 165 us at ss_hot after a switch to linearity
mode (`make gate-settling`), and in about a tenth of that with 100 pF.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, and the top level `cisna.spice` |
| `layout/` | the Magic script that draws `lna_core`, and the script of its picture |
| `benches/` | ngspice decks, the crossing corners and the mismatch rows of the make targets |
| `measure/` | the Python that turns waveforms into figures, run as `python3 -m measure NAME` |
| `model/` | the distortion model, run by the sign-off as `python3 -m model agreement` and `python3 -m model mismatch` |
| `scripts/` | the derived configurations and the mismatch table of the make targets |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | tests of the measurement and model code, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet with its curves (`make plots`), the design review, the design notes and the layout picture (`make layout-png`) |
| `runs/` | results recorded by the longer make targets |

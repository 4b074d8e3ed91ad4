* CISNA linearity mode, single-tone input compression

.include ../circuits/cisna.spice

.control
set num_threads=1
.endc

.options reltol=1e-5 abstol=1e-13 vntol=1e-8
.param p_tone=-40
.param a_tone={sqrt(8*100*pwr(10, (p_tone-30)/10))}

* Supply, reference and mode pin
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
iref vdd iref 100u
riref vdd iref 1meg
vmode mode_drive 0 {vdd}
rmode mode_drive mode 1k

* One tone at 900 MHz, half the EMF a side
vtonep emfp 0 0 sin(0 {a_tone/2} 900e6)
vtonen emfn 0 0 sin(0 {-a_tone/2} 900e6)
rsp emfp srcp 50
rsn emfn srcn 50
ccp srcp inp 100p
ccn srcn inn 100p

* Mixer input load
clp outp 0 1p
cln outn 0 1p
rlp outp 0 2k
rln outn 0 2k

xdut inp inn outp outn mode iref vdd 0 cisna

* Servo start inside the clamp window, replica sums near the null
* Without the guesses on sa and sb, two of 30 mismatch seeds found no DC solution.
.nodeset v(xdut.vg)=0.8 v(xdut.xbody.sa)=1.5 v(xdut.xbody.sb)=1.5

.save v(vdd) v(outp) v(outn) v(xdut.vg) v(xdut.xbody.vg_mirror) v(xdut.xbody.sa) v(xdut.xbody.sb)

.control
set wr_singlescale
set wr_vecnames
op
let vg = v(xdut.vg)
let vg_mirror = v(xdut.xbody.vg_mirror)
let sa = v(xdut.xbody.sa)
let sb = v(xdut.xbody.sb)
let vdd = v(vdd)
wrdata servo_op.txt vg vg_mirror sa sb vdd
destroy all

* Settle 80 ns, then two windows of 20 ns, 18 periods each
* The step is held at 20 ps, 1/55 of the tone's period. The 1 dB point needs the
* compression to about 0.01 dB. Integration errs by about (2 pi f h)^2 / 12, 0.1 %
* of the tone's gain, nearly alike at every level, so it cancels in the
* compression. In linearity mode at tt a 10 ps step moved the compression by under
* 0.005 dB and the point by 0.011 dB. The two-tone decks need 5 ps because their
* products lie down to 70 dB below the tones.
echo "t0 100e-9" > compression_levels.txt
set index = 0
foreach level -40 -38 -34 -30 -26 -24 -22 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4
  alterparam p_tone = $level
  reset
  tran 20p 120.5n 79n 20p
  let next = $index + 1
  set index = "$&next"
  let outp = v(outp)
  let outn = v(outn)
  wrdata tone_{$index}.txt outp outn
  echo "tone_$index $level" >> compression_levels.txt
  echo "compression_linear: tone_{$index}.txt at $level dBm"
  destroy all
end
* Print the run's processor time for make cpu
echo cpu: ngspice status
shell cat /proc/$$/stat
.endc

.end

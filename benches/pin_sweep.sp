* CISNA linearity mode, two-tone input-power sweep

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

* Two tones, 895 and 905 MHz, half the EMF a side
v1p emfp tonep 0 sin(0 {a_tone/2} 895e6)
v2p tonep 0 0 sin(0 {a_tone/2} 905e6)
v1n emfn tonen 0 sin(0 {-a_tone/2} 895e6)
v2n tonen 0 0 sin(0 {-a_tone/2} 905e6)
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
let null_error_mv = 1e3 * (sb - sa)
echo "vg_v = $&vg"
echo "null_error_mv = $&null_error_mv"
destroy all

* Settle 100 ns, then one whole 200 ns period at each level
echo "t0 100e-9" > levels.txt
set index = 0
foreach level -40 -35 -30 -25 -20 -15 -10
  alterparam p_tone = $level
  reset
  tran 5p 300.5n 99n 5p
  let next = $index + 1
  set index = "$&next"
  let outp = v(outp)
  let outn = v(outn)
  wrdata tones_{$index}.txt outp outn
  echo "tones_$index $level" >> levels.txt
  echo "pin_sweep: tones_{$index}.txt at $level dBm"
  destroy all
end
echo "levels = $index"
* Print the run's processor time for make cpu
echo cpu: ngspice status
shell cat /proc/$$/stat
.endc

.end

* CISNA linearity mode, two-tone IIP3

.include ../circuits/cisna.spice

.control
set num_threads=1
.endc

* KLU runs this deck in about a tenth less time than the default solver
.options reltol=1e-5 abstol=1e-13 vntol=1e-8 klu
.param p_tone=-30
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

* Settle 100 ns, then one whole 200 ns period
tran 5p 300.5n 99n 5p
let outp = v(outp)
let outn = v(outn)
wrdata tones_lo.txt outp outn
destroy all

alterparam p_tone=-25
reset
tran 5p 300.5n 99n 5p
let outp = v(outp)
let outn = v(outn)
wrdata tones_hi.txt outp outn

echo "lo -30" > levels.txt
echo "hi -25" >> levels.txt
echo "t0 100e-9" >> levels.txt
* Print the run's processor time for make cpu
echo cpu: ngspice status
shell cat /proc/$$/stat
.endc

.end

* CISNA linearity mode, gain and S11

.include ../circuits/cisna.spice

.control
set num_threads=1
.endc

* Supply, reference and mode pin
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
iref vdd iref 100u
riref vdd iref 1meg
vmode mode_drive 0 {vdd}
rmode mode_drive mode 1k

* Differential source, 50 Ohm a side
vsp emfp 0 dc 0 ac 0.5
vsn emfn 0 dc 0 ac 0.5 180
rsp emfp srcp 50 noisy=0
rsn emfn srcn 50 noisy=0
ccp srcp inp 100p
ccn srcn inn 100p

* Mixer input load
clp outp 0 1p
cln outn 0 1p
rlp outp 0 2k noisy=0
rln outn 0 2k noisy=0

xdut inp inn outp outn mode iref vdd 0 cisna

* Gate load added by make match-margin, none in sign-off
.param added_gate_load=0
cgate_addp xdut.xbody.gp 0 {added_gate_load}
cgate_addn xdut.xbody.gn 0 {added_gate_load}

* Servo start inside the clamp window, replica sums near the null
* Without the guesses on sa and sb, two of 30 mismatch seeds found no DC solution,
* and without the one on vg_mirror the crossing ff_cold_high_rc found none. With the
* followers' linearity-mode sink that crossing also needs the outputs' guesses.
.nodeset v(xdut.vg)=0.8 v(xdut.xbody.sa)=1.5 v(xdut.xbody.sb)=1.5 v(xdut.xbody.vg_mirror)=0.85 v(outp)=0.8 v(outn)=0.8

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
ac lin 21 860e6 960e6
let vout = v(outp) - v(outn)
let vemf = v(emfp) - v(emfn)
let vin = v(inp) - v(inn)
let iin = (i(vsn) - i(vsp))/2
wrdata ac.txt vout vemf vin iin
* Print the run's processor time for make cpu
echo cpu: ngspice status
shell cat /proc/$$/stat
.endc

.end

* CISNA gain mode, gain and S11

.include ../circuits/cisna.spice

.control
set num_threads=1
.endc

* Supply, reference and mode pin
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
iref vdd iref 100u
riref vdd iref 1meg
vmode mode_drive 0 0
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

.control
set wr_singlescale
set wr_vecnames
op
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

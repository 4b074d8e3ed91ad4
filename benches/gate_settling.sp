* CISNA gate settling after a switch to linearity mode, 1 nF coupling

.include ../circuits/cisna.spice

.control
set num_threads=1
.endc

* Supply on from the start
vsupply supply 0 {vdd}
rsupply supply vdd 0.2

* Reference
iref vdd iref 100u
riref vdd iref 1meg

* Mode pin rises at 5 us with a 1 ns edge
vmode mode_drive 0 pwl(0 0 5u 0 5.001u {vdd})
rmode mode_drive mode 1k

* Quiet source, 100 Ohm differential
* 1 nF is the largest coupling capacitor that the port table allows
rsp srcp 0 50
rsn srcn 0 50
ccp srcp inp 1n
ccn srcn inn 1n

* Mixer input load
clp outp 0 1p
cln outn 0 1p
rlp outp 0 2k
rln outn 0 2k

xdut inp inn outp outn mode iref vdd 0 cisna

.save v(vdd) v(xdut.vg) v(xdut.xbody.gp) v(xdut.xbody.gn) v(xdut.xbody.sa) v(xdut.xbody.sb)

.control
set wr_singlescale
set wr_vecnames

* Run 400 us at steps of up to 50 ns
* No tone runs, so the step only has to follow the servo, whose loop crosses
* near 0.4 MHz, and the gates' time constant of about 36 us. 50 ns is under a
* fiftieth of the servo's period. The run is long enough for the slowest corner's
* gates to settle well before its last tenth, over which the final value is taken.
tran 50n 400u 0 50n
let vg = v(xdut.vg)
let gp = v(xdut.xbody.gp)
let gn = v(xdut.xbody.gn)
let sa = v(xdut.xbody.sa)
let sb = v(xdut.xbody.sb)
let vdd = v(vdd)
wrdata gate_settling.txt vdd vg gp gn sa sb
echo "t_switch 5e-6" > gate_settling_levels.txt
* Print the run's processor time for make cpu
echo cpu: ngspice status
shell cat /proc/$$/stat
.endc

.end

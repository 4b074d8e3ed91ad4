* CISNA servo start with vg at the lower rail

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

* Mode pin held at the supply
vmode mode_drive 0 {vdd}
rmode mode_drive mode 1k

* Tone of -30 dBm at 900 MHz from 24 us
* EMF amplitude sqrt(8 R P) = 28.3 mV across the 100 Ohm differential source
vsp emfp 0 dc 0 sin(0 14.142m 900e6 24u)
vsn emfn 0 dc 0 sin(0 -14.142m 900e6 24u)
rsp emfp srcp 50
rsn emfn srcn 50
ccp srcp inp 100p
ccn srcn inn 100p

* Mixer input load
clp outp 0 1p
cln outn 0 1p
rlp outp 0 2k
rln outn 0 2k

* Step control for the start-up
* Its edges every 50 ns hold the start-up's steps to about 25 ns, since the run has
* no other limit there. The train of 120 pulses ends where the tone begins.
vstep step 0 pulse(0 1m 50n 50n 50n 50n 200n 120)
rstep step 0 1k

* KLU runs this deck in about a sixth less time than the default solver
.options klu

xdut inp inn outp outn mode iref vdd 0 cisna

* Start with the OTA output and vg at the lower rail
.ic v(xdut.vg)=0

.save v(vdd) v(xdut.vg) v(xdut.xbody.sa) v(xdut.xbody.sb) v(outp) v(outn) v(supply)

.control
set wr_singlescale
set wr_vecnames
* Run the start-up free of the step limit, then the tone at steps of 20 ps
* resume sets the limit afresh, which is tstep once nostepsizelimit is unset. The post
* script fails the run if the tone window holds a longer step.
set nostepsizelimit
stop when time > 23.99u
tran 20p 24.5u
unset nostepsizelimit
delete all
resume
let vg = v(xdut.vg)
let sa = v(xdut.xbody.sa)
let sb = v(xdut.xbody.sb)
let outp = v(outp)
let outn = v(outn)
let vdd = v(vdd)
wrdata function.txt vdd vg sa sb outp outn
let vfinal = v(supply)[length(v(supply)) - 1]
echo "vdd_final $&vfinal" > function_levels.txt
echo "t_tone 24e-6" >> function_levels.txt
echo "p_tone -30" >> function_levels.txt
echo "t_end 24.5e-6" >> function_levels.txt
* Print the run's processor time for make cpu
echo cpu: ngspice status
shell cat /proc/$$/stat
.endc

.end

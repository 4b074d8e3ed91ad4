* CISNA servo loop gain, broken at the OTA output

.include ../circuits/cisna.spice

.control
set num_threads=1
.endc

.param inject_voltage=1 inject_current=0

* Supply, reference and mode pin
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
iref vdd iref 100u
riref vdd iref 1meg
vmode mode_drive 0 {vdd}
rmode mode_drive mode 1k

* Source and coupling as in use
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

* Loop break between the OTA output and vg
* The DC path through vinject keeps the operating point of the closed loop
vinject vg ota_out dc 0 ac {inject_voltage}
vsense vg vg_load dc 0
iinject 0 vg dc 0 ac {inject_current}

xdut inp inn outp outn mode iref ota_out vg_load vdd 0 cisna_open

* Servo start inside the clamp window, replica sums near the null
* Without the guesses on sa and sb, two of 30 mismatch seeds found no DC solution.
.nodeset v(vg)=0.8 v(xdut.sa)=1.5 v(xdut.sb)=1.5

.control
set wr_singlescale
set wr_vecnames
op
let vg = v(vg_load)
let vg_mirror = v(xdut.vg_mirror)
let sa = v(xdut.sa)
let sb = v(xdut.sb)
let vdd = v(vdd)
wrdata servo_op.txt vg vg_mirror sa sb vdd

* Inject a voltage, then a current
ac dec 20 100 1g
let va = v(ota_out)
let vb = v(vg)
wrdata loop_voltage.txt va vb
destroy all

alterparam inject_voltage=0
alterparam inject_current=1
reset
ac dec 20 100 1g
let io = i(vinject)
let il = i(vsense)
wrdata loop_current.txt io il
* Print the run's processor time for make cpu
echo cpu: ngspice status
shell cat /proc/$$/stat
.endc

.end

* CISNA servo error current across the clamp window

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

* Quiet source
rsp srcp 0 50
rsn srcn 0 50
ccp srcp inp 100p
ccn srcn inn 100p

* Mixer input load
clp outp 0 1p
cln outn 0 1p
rlp outp 0 2k
rln outn 0 2k

* Hold the OTA output and vg at one swept level
* The two ammeters split the OTA's output current from the current that the
* ladder, clamp and bias network draw from vg
vsweep level 0 0.8
vota level ota_out 0
vload level vg 0

xdut inp inn outp outn mode iref ota_out vg vdd 0 cisna_open

* KLU runs this sweep in about a sixth less time than the default solver
.options klu

.control
set wr_singlescale
set wr_vecnames
dc vsweep 0.3 1.4 2m
let iota = -i(vota)
let iload = i(vload)
let vg_mirror = v(xdut.vg_mirror)
let sa = v(xdut.sa)
let sb = v(xdut.sb)
wrdata window.txt iota iload vg_mirror sa sb
* Print the run's processor time for make cpu
echo cpu: ngspice status
shell cat /proc/$$/stat
.endc

.end

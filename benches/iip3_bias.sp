* CISNA two-tone IIP3 with the input pair's gate bias forced

.include ../circuits/cisna.spice

.control
set num_threads=1
.endc

.options reltol=1e-5 abstol=1e-13 vntol=1e-8
.param p_tone=-30
.param a_tone={sqrt(8*100*pwr(10, (p_tone-30)/10))}
.param vg_offset=0
.csparam forced_offset={vg_offset}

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

* Loop closed through rloop, sweep source parked behind rforce
* Both are altered after the closed-servo operating point, within the same
* run, so the forced point sees the same mismatch draw as the servo.
rloop ota_out vg 1m
vsweep level 0 0.8
rforce level vg 1e12

xdut inp inn outp outn mode iref ota_out vg vdd 0 cisna_open

.nodeset v(vg)=0.8 v(xdut.sa)=1.5 v(xdut.sb)=1.5

.save v(vdd) v(outp) v(outn) v(vg) v(xdut.vg_mirror) v(xdut.sa) v(xdut.sb)

.control
set wr_singlescale
set wr_vecnames

* Closed servo
op
let vg = v(vg)
let vg_mirror = v(xdut.vg_mirror)
let sa = v(xdut.sa)
let sb = v(xdut.sb)
let vdd = v(vdd)
wrdata servo_op.txt vg vg_mirror sa sb vdd
let vg_target = vg + forced_offset
set vg_target = $&vg_target
echo "vg_servo_v = $&vg"

* Open the loop and force vg at the servo's point plus the offset
alter rloop r=1e12
alter rforce r=1m
alter vsweep dc = $vg_target
op
let vg_forced = v(vg)
echo "vg_v = $&vg_forced"

* Settle 100 ns, then one whole 200 ns period
tran 5p 300.5n 99n 5p
let outp = v(outp)
let outn = v(outn)
wrdata tones_lo.txt outp outn
let error_lo = vecmax(abs(v(vg) - $vg_target))
set error_lo = $&error_lo
destroy all

* Force vg again, as reset restores every altered element
alterparam p_tone=-25
reset
alter rloop r=1e12
alter rforce r=1m
alter vsweep dc = $vg_target
tran 5p 300.5n 99n 5p
let outp = v(outp)
let outn = v(outn)
wrdata tones_hi.txt outp outn
let error_hi = vecmax(abs(v(vg) - $vg_target))

* Check that both runs held vg at the target
if error_hi > $error_lo
  let vg_force_error_mv = 1e3*error_hi
else
  let vg_force_error_mv = 1e3*$error_lo
end
echo "vg_force_error_mv = $&vg_force_error_mv"

echo "lo -30" > levels.txt
echo "hi -25" >> levels.txt
echo "t0 100e-9" >> levels.txt
* Print the run's processor time for make cpu
echo cpu: ngspice status
shell cat /proc/$$/stat
.endc

.end

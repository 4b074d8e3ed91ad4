* CISNA servo point against the input pair's own gm3 null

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

* Loop closed through rloop, sweep source parked behind rforce
* Both are altered after the operating point, within the same run, so the
* open-loop sweep sees the same mismatch draw as the closed servo.
rloop ota_out vg 1m
vsweep level 0 0.8
rforce level vg 1e12

xdut inp inn outp outn mode iref ota_out vg vdd 0 cisna_open

.nodeset v(vg)=0.8 v(xdut.sa)=1.5 v(xdut.sb)=1.5

.control
* Closed servo
op
let vg_servo = v(vg)
let null_error = (v(xdut.sb) - v(xdut.sa))*1e3
echo "vg_servo_v = $&vg_servo"
echo "servo_null_error_mv = $&null_error"

* Ladder steps around vg
let tap_t3p_mv = (v(xdut.t3p) - v(vg))*1e3
let tap_t1p_mv = (v(xdut.t1p) - v(vg))*1e3
let tap_t1n_mv = (v(vg) - v(xdut.t1n))*1e3
let tap_t3n_mv = (v(vg) - v(xdut.t3n))*1e3
echo "tap_t3p_mv = $&tap_t3p_mv"
echo "tap_t1p_mv = $&tap_t1p_mv"
echo "tap_t1n_mv = $&tap_t1n_mv"
echo "tap_t3n_mv = $&tap_t3n_mv"

* Open the loop and force vg around the servo point
alter rloop r=1e12
alter rforce r=1m
let start = vg_servo - 0.15
let stop = vg_servo + 0.15
set servo_level = $&vg_servo
save v(vg) @m.xdut.xcore.xm1a1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm1b1.msky130_fd_pr__nfet_01v8[id]

* Tight tolerances, because a third derivative of default-tolerance currents is noise
option reltol=1e-8 abstol=1e-16 vntol=1e-12
dc vsweep $&start $&stop 2m

* Third derivative of each input device's current
let ia = @m.xdut.xcore.xm1a1.msky130_fd_pr__nfet_01v8[id]
let ib = @m.xdut.xcore.xm1b1.msky130_fd_pr__nfet_01v8[id]
let g3a = deriv(deriv(deriv(ia)))
let g3b = deriv(deriv(deriv(ib)))
meas dc null_a_v find v(vg) when g3a=0 fall=1
meas dc null_b_v find v(vg) when g3b=0 fall=1
let offset = ($servo_level - (null_a_v + null_b_v)/2)*1e3
echo "servo_above_null_mv = $&offset"
.endc

.end

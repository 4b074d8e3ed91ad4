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
* open-loop sweeps see the same mismatch draw as the closed servo.
rloop ota_out vg 1m
vsweep level 0 0.8
rforce level vg 1e12

* Drain and source holds of the input devices, parked behind 1 TOhm
vholdda holdda 0 0.4
rholdda holdda xdut.xcore.m1a_d 1e12
vholdsa holdsa 0 0
rholdsa holdsa xdut.sp 1e12
vholddb holddb 0 0.4
rholddb holddb xdut.xcore.m1b_d 1e12
vholdsb holdsb 0 0
rholdsb holdsb xdut.sn 1e12

xdut inp inn outp outn mode iref ota_out vg vdd 0 cisna_open

.nodeset v(vg)=0.8 v(xdut.sa)=1.5 v(xdut.sb)=1.5

.control
* Input device probes, every instance of each device
* The drain currents of all instances listed for a side are added.
set probes_a = ( @m.xdut.xcore.xm1a1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm1a2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm1a3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm1a4.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm1a5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm1a6.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm1a7.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm1a8.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm1a9.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm1a10.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm1a11.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm1a12.msky130_fd_pr__nfet_01v8[id] )
set probes_b = ( @m.xdut.xcore.xm1b1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm1b2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm1b3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm1b4.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm1b5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm1b6.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm1b7.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm1b8.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm1b9.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm1b10.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm1b11.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm1b12.msky130_fd_pr__nfet_01v8[id] )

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

* Keep the input devices' terminals at the servo point
let drain_a = v(xdut.xcore.m1a_d)
let source_a = v(xdut.sp)
let drain_b = v(xdut.xcore.m1b_d)
let source_b = v(xdut.sn)
let vds_a = drain_a - source_a
let vds_b = drain_b - source_b
echo "vds_a_v = $&vds_a"
echo "vds_b_v = $&vds_b"
set point_drain_a = $&drain_a
set point_source_a = $&source_a
set point_drain_b = $&drain_b
set point_source_b = $&source_b

* Open the loop and force vg around the servo point
alter rloop r=1e12
alter rforce r=1m
let start = vg_servo - 0.15
let stop = vg_servo + 0.15
set sweep_start = $&start
set sweep_stop = $&stop
set servo_level = $&vg_servo
save v(vg) v(xdut.gp) v(xdut.gn) $probes_a $probes_b

* Tight tolerances, because a third derivative of default-tolerance currents is noise
option reltol=1e-8 abstol=1e-16 vntol=1e-12

* Null along the whole circuit
* Drain and source move with the gate here, through the source coil's resistance
* and the cascode, so this null is not the device's own.
dc vsweep $sweep_start $sweep_stop 2m
let ia = 0
foreach probe $probes_a
  let ia = ia + $probe
end
let ib = 0
foreach probe $probes_b
  let ib = ib + $probe
end
let g3a = deriv(deriv(deriv(ia)))
let g3b = deriv(deriv(deriv(ib)))
meas dc circuit_null_a_v find v(xdut.gp) when g3a=0 fall=1
meas dc circuit_null_b_v find v(xdut.gn) when g3b=0 fall=1
let circuit_offset = ($servo_level - (circuit_null_a_v + circuit_null_b_v)/2)*1e3
echo "servo_above_circuit_null_mv = $&circuit_offset"

* Null at fixed drain-source voltage
alter vholdda dc = $point_drain_a
alter vholdsa dc = $point_source_a
alter vholddb dc = $point_drain_b
alter vholdsb dc = $point_source_b
alter rholdda r=1m
alter rholdsa r=1m
alter rholddb r=1m
alter rholdsb r=1m
dc vsweep $sweep_start $sweep_stop 2m
let ia = 0
foreach probe $probes_a
  let ia = ia + $probe
end
let ib = 0
foreach probe $probes_b
  let ib = ib + $probe
end
let g3a = deriv(deriv(deriv(ia)))
let g3b = deriv(deriv(deriv(ib)))
meas dc device_null_a_v find v(xdut.gp) when g3a=0 fall=1
meas dc device_null_b_v find v(xdut.gn) when g3b=0 fall=1
let device_offset = ($servo_level - (device_null_a_v + device_null_b_v)/2)*1e3
echo "servo_above_device_null_mv = $&device_offset"
* Print the run's processor time for make cpu
echo cpu: ngspice status
shell cat /proc/$$/stat
.endc

.end

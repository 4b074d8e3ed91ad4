* CISNA model point: operating point, small-signal transfers and input device sweeps

* The model command writes setup.spice with the kit, the cells, the top level
* and the .params mode_level, force_vg and vg_offset
.include setup.spice

.control
set num_threads=1
.endc

.options reltol=1e-5 abstol=1e-13 vntol=1e-8

* Supply, reference and mode pin
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
iref vdd iref 100u
riref vdd iref 1meg
vmode mode_drive 0 {mode_level}
rmode mode_drive mode 1k

* Source, 100 Ohm differential, unit EMF for the .ac
vsp emfp 0 dc 0 ac 0.5
vsn emfn 0 dc 0 ac 0.5 180
rsp emfp srcp 50
rsn emfn srcn 50
ccp srcp inp 100p
ccn srcn inn 100p

* Mixer input load
clp outp 0 1p
cln outn 0 1p
rlp outp 0 2k
rln outn 0 2k

* Servo loop through rloop, vg source parked behind rforce
rloop ota_out vg 1m
vlevel level 0 0.8
rforce level vg 1e12

xdut inp inn outp outn mode iref ota_out vg vdd 0 cisna_open

* Knobs that .control reads as node voltages
vknobforce knob_force 0 {force_vg}
vknoboffset knob_offset 0 {vg_offset}

* Injected currents, off until altered
* Input devices from drain to source, output stages into the output node
iinja xdut.xcore.m1a_d xdut.sp dc 0 ac 0
iinjb xdut.xcore.m1b_d xdut.sn dc 0 ac 0
iinjoa 0 outp dc 0 ac 0
iinjob 0 outn dc 0 ac 0

* Forcing for the sweeps, parked behind 1 TOhm
* Each control has a level source and a ramp source in series. The resistors
* drop to 1 Ohm, because at 1 mOhm some ramps' operating points fell back to a
* transient one. The fit reads the node voltages, so the drop does not matter.
vgatea gatelevela 0 0.8
vrampga gatea gatelevela 0
rgatea gatea xdut.gp 1e12
vdraina drainlevela 0 0.4
vrampda draina drainlevela 0
rdraina draina xdut.xcore.m1a_d 1e12
vgateb gatelevelb 0 0.8
vrampgb gateb gatelevelb 0
rgateb gateb xdut.gn 1e12
vdrainb drainlevelb 0 0.4
vrampdb drainb drainlevelb 0
rdrainb drainb xdut.xcore.m1b_d 1e12
vfola follevela 0 1.2
vrampfa fola follevela 0
rfola fola xdut.dp 1e12
vouta outlevela 0 0.6
vrampoa outa outlevela 0
routa outa outp 1e12
vfolb follevelb 0 1.2
vrampfb folb follevelb 0
rfolb folb xdut.dn 1e12
voutb outlevelb 0 0.6
vrampob outb outlevelb 0
routb outb outn 1e12

* Start near the servo's point and the follower levels. With the redrawn feeds, guesses on
* vg, sa and sb alone left one mismatch seed without a DC solution in linearity mode, and
* without the drain and output guesses the planted follower fault left another.
.nodeset v(vg)=0.8 v(xdut.sa)=1.5 v(xdut.sb)=1.5 v(xdut.vg_mirror)=0.85 v(xdut.dp)=1.05 v(xdut.dn)=1.05 v(outp)=0.72 v(outn)=0.72

.save v(vdd) v(outp) v(outn) v(vg) v(xdut.vg_mirror) v(xdut.sa) v(xdut.sb)
+ v(xdut.gp) v(xdut.sp) v(xdut.xcore.m1a_d) v(xdut.gn) v(xdut.sn) v(xdut.xcore.m1b_d)
+ v(xdut.dp) v(xdut.dn) i(l.xdut.xlsp.l1) i(l.xdut.xlsn.l1) i(vouta) i(voutb)
+ v(knob_force) v(knob_offset)

.control
set wr_singlescale
set wr_vecnames

* Servo or mirror point
op
let vg = v(vg)
let vg_mirror = v(xdut.vg_mirror)
let sa = v(xdut.sa)
let sb = v(xdut.sb)
let vdd = v(vdd)
wrdata servo_op.txt vg vg_mirror sa sb vdd

* Force vg open loop when asked, in the same run so the draw stays
let force = v(knob_force)
let vg_forced = vg + v(knob_offset)
if force > 0.5
  alter vlevel dc = $&vg_forced
  alter rloop r=1e12
  alter rforce r=1
  op
  let vg = v(vg)
  let vg_mirror = v(xdut.vg_mirror)
  let sa = v(xdut.sa)
  let sb = v(xdut.sb)
  let vdd = v(vdd)
  wrdata forced_op.txt vg vg_mirror sa sb vdd
end

* Device terminals at the point
let gate_a = v(xdut.gp)
let source_a = v(xdut.sp)
let drain_a = v(xdut.xcore.m1a_d)
let id_a = i(l.xdut.xlsp.l1)
let gate_b = v(xdut.gn)
let source_b = v(xdut.sn)
let drain_b = v(xdut.xcore.m1b_d)
let id_b = i(l.xdut.xlsn.l1)
let follower_a = v(xdut.dp)
let out_a = v(outp)
let follower_b = v(xdut.dn)
let out_b = v(outn)
wrdata device_op.txt gate_a source_a drain_a id_a gate_b source_b drain_b id_b follower_a out_a follower_b out_b
set point_gate_a = $&gate_a
set point_drain_a = $&drain_a
set point_gate_b = $&gate_b
set point_drain_b = $&drain_b
set point_follower_a = $&follower_a
set point_out_a = $&out_a
set point_follower_b = $&follower_b
set point_out_b = $&out_b

* Transfers from the source EMF at the tones and the products
ac lin 4 885e6 915e6
let vgs_a = v(xdut.gp) - v(xdut.sp)
let vds_a = v(xdut.xcore.m1a_d) - v(xdut.sp)
let vgs_b = v(xdut.gn) - v(xdut.sn)
let vds_b = v(xdut.xcore.m1b_d) - v(xdut.sn)
let wgs_a = v(xdut.dp) - v(outp)
let ws_a = v(outp)
let wgs_b = v(xdut.dn) - v(outn)
let ws_b = v(outn)
let out = v(outp) - v(outn)
wrdata ac_source.txt vgs_a vds_a vgs_b vds_b wgs_a ws_a wgs_b ws_b out

* Common-mode injection at the input devices, at the tone spacing and twice the tones
alter vsp acmag=0
alter vsn acmag=0
alter iinja acmag=1
alter iinjb acmag=1
ac lin 1 10e6 10e6
let vgs_a = v(xdut.gp) - v(xdut.sp)
let vds_a = v(xdut.xcore.m1a_d) - v(xdut.sp)
let vgs_b = v(xdut.gn) - v(xdut.sn)
let vds_b = v(xdut.xcore.m1b_d) - v(xdut.sn)
let wgs_a = v(xdut.dp) - v(outp)
let ws_a = v(outp)
let wgs_b = v(xdut.dn) - v(outn)
let ws_b = v(outn)
wrdata ac_spacing_input.txt vgs_a vds_a vgs_b vds_b wgs_a ws_a wgs_b ws_b
ac lin 3 1790e6 1810e6
let vgs_a = v(xdut.gp) - v(xdut.sp)
let vds_a = v(xdut.xcore.m1a_d) - v(xdut.sp)
let vgs_b = v(xdut.gn) - v(xdut.sn)
let vds_b = v(xdut.xcore.m1b_d) - v(xdut.sn)
let wgs_a = v(xdut.dp) - v(outp)
let ws_a = v(outp)
let wgs_b = v(xdut.dn) - v(outn)
let ws_b = v(outn)
wrdata ac_double_input.txt vgs_a vds_a vgs_b vds_b wgs_a ws_a wgs_b ws_b

* Differential injection at the input devices, to the output
alter iinjb acmag=-1
ac lin 4 885e6 915e6
let out = v(outp) - v(outn)
wrdata ac_inject_input.txt out
alter iinja acmag=0
alter iinjb acmag=0

* Same for the output stages
alter iinjoa acmag=1
alter iinjob acmag=1
ac lin 1 10e6 10e6
let vgs_a = v(xdut.gp) - v(xdut.sp)
let vds_a = v(xdut.xcore.m1a_d) - v(xdut.sp)
let vgs_b = v(xdut.gn) - v(xdut.sn)
let vds_b = v(xdut.xcore.m1b_d) - v(xdut.sn)
let wgs_a = v(xdut.dp) - v(outp)
let ws_a = v(outp)
let wgs_b = v(xdut.dn) - v(outn)
let ws_b = v(outn)
wrdata ac_spacing_output.txt vgs_a vds_a vgs_b vds_b wgs_a ws_a wgs_b ws_b
ac lin 3 1790e6 1810e6
let vgs_a = v(xdut.gp) - v(xdut.sp)
let vds_a = v(xdut.xcore.m1a_d) - v(xdut.sp)
let vgs_b = v(xdut.gn) - v(xdut.sn)
let vds_b = v(xdut.xcore.m1b_d) - v(xdut.sn)
let wgs_a = v(xdut.dp) - v(outp)
let ws_a = v(outp)
let wgs_b = v(xdut.dn) - v(outn)
let ws_b = v(outn)
wrdata ac_double_output.txt vgs_a vds_a vgs_b vds_b wgs_a ws_a wgs_b ws_b
alter iinjob acmag=-1
ac lin 4 885e6 915e6
let out = v(outp) - v(outn)
wrdata ac_inject_output.txt out
alter iinjoa acmag=0
alter iinjob acmag=0

* Sweep by slow ramps in a transient
* Under signoff's HSPICE-compatible setting every point of a .dc sweep of this
* circuit restarted with gmin stepping, about 0.3 s a point. A ramp over 1 ms
* moves every capacitor by under 0.4 nA, a constant that the fit takes as ID0.
* Every ramp starts at the point, because an operating point far from it can fail
* to converge and fall back to a transient one. Even at the point that happens at
* a few seeds, so the model's log check stops at the next line. The forced nodes
* pin the swept device, and the fit checks that the sweeps pass through the point.
echo "model_point: sweeps follow"
option reltol=1e-6 abstol=1e-15 vntol=1e-10

* Input device a: ID against VGS at five drain levels, then against VDS
alter vgatea dc = $point_gate_a
alter vdraina dc = $point_drain_a
alter rgatea r=1
alter rdraina r=1
foreach shift -100 -50 0 50 100
  let level = $shift/1000
  alter @vrampga[pwl] = [ 0 0 0.2m -0.1 1.2m 0.1 ]
  alter @vrampda[pwl] = [ 0 0 0.2m $&level 1.2m $&level ]
  tran 10u 1.2m 0 10u
  let vgs = v(xdut.gp) - v(xdut.sp)
  let vds = v(xdut.xcore.m1a_d) - v(xdut.sp)
  let id = i(l.xdut.xlsp.l1)
  wrdata id_vg_a_{$shift}.txt vgs vds id
end
alter @vrampga[pwl] = [ 0 0 1.2m 0 ]
alter @vrampda[pwl] = [ 0 0 0.2m -0.1 1.2m 0.1 ]
tran 10u 1.2m 0 10u
let vgs = v(xdut.gp) - v(xdut.sp)
let vds = v(xdut.xcore.m1a_d) - v(xdut.sp)
let id = i(l.xdut.xlsp.l1)
wrdata id_vd_a.txt vgs vds id
alter @vrampda[pwl] = [ 0 0 1.2m 0 ]
alter rgatea r=1e12
alter rdraina r=1e12

* Input device b: ID against VGS at five drain levels, then against VDS
alter vgateb dc = $point_gate_b
alter vdrainb dc = $point_drain_b
alter rgateb r=1
alter rdrainb r=1
foreach shift -100 -50 0 50 100
  let level = $shift/1000
  alter @vrampgb[pwl] = [ 0 0 0.2m -0.1 1.2m 0.1 ]
  alter @vrampdb[pwl] = [ 0 0 0.2m $&level 1.2m $&level ]
  tran 10u 1.2m 0 10u
  let vgs = v(xdut.gn) - v(xdut.sn)
  let vds = v(xdut.xcore.m1b_d) - v(xdut.sn)
  let id = i(l.xdut.xlsn.l1)
  wrdata id_vg_b_{$shift}.txt vgs vds id
end
alter @vrampgb[pwl] = [ 0 0 1.2m 0 ]
alter @vrampdb[pwl] = [ 0 0 0.2m -0.1 1.2m 0.1 ]
tran 10u 1.2m 0 10u
let vgs = v(xdut.gn) - v(xdut.sn)
let vds = v(xdut.xcore.m1b_d) - v(xdut.sn)
let id = i(l.xdut.xlsn.l1)
wrdata id_vd_b.txt vgs vds id
alter @vrampdb[pwl] = [ 0 0 1.2m 0 ]
alter rgateb r=1e12
alter rdrainb r=1e12

* Output stage a: current into the output node against the follower's
* gate-source voltage at five output levels, then against the output level
alter vfola dc = $point_follower_a
alter vouta dc = $point_out_a
alter rfola r=1
alter routa r=1
foreach shift -150 -75 0 75 150
  let level = $shift/1000
  let low = level - 0.15
  let high = level + 0.15
  alter @vrampfa[pwl] = [ 0 0 0.2m $&low 1.2m $&high ]
  alter @vrampoa[pwl] = [ 0 0 0.2m $&level 1.2m $&level ]
  tran 10u 1.2m 0 10u
  let wgs = v(xdut.dp) - v(outp)
  let ws = v(outp)
  let iout = i(vouta)
  wrdata io_wgs_a_{$shift}.txt wgs ws iout
end
alter @vrampfa[pwl] = [ 0 0 1.2m 0 ]
alter @vrampoa[pwl] = [ 0 0 0.2m -0.15 1.2m 0.15 ]
tran 10u 1.2m 0 10u
let wgs = v(xdut.dp) - v(outp)
let ws = v(outp)
let iout = i(vouta)
wrdata io_ws_a.txt wgs ws iout
alter @vrampoa[pwl] = [ 0 0 1.2m 0 ]
alter rfola r=1e12
alter routa r=1e12

* Output stage b: current into the output node against the follower's
* gate-source voltage at five output levels, then against the output level
alter vfolb dc = $point_follower_b
alter voutb dc = $point_out_b
alter rfolb r=1
alter routb r=1
foreach shift -150 -75 0 75 150
  let level = $shift/1000
  let low = level - 0.15
  let high = level + 0.15
  alter @vrampfb[pwl] = [ 0 0 0.2m $&low 1.2m $&high ]
  alter @vrampob[pwl] = [ 0 0 0.2m $&level 1.2m $&level ]
  tran 10u 1.2m 0 10u
  let wgs = v(xdut.dn) - v(outn)
  let ws = v(outn)
  let iout = i(voutb)
  wrdata io_wgs_b_{$shift}.txt wgs ws iout
end
alter @vrampfb[pwl] = [ 0 0 1.2m 0 ]
alter @vrampob[pwl] = [ 0 0 0.2m -0.15 1.2m 0.15 ]
tran 10u 1.2m 0 10u
let wgs = v(xdut.dn) - v(outn)
let ws = v(outn)
let iout = i(voutb)
wrdata io_ws_b.txt wgs ws iout
alter @vrampob[pwl] = [ 0 0 1.2m 0 ]
alter rfolb r=1e12
alter routb r=1e12
* Print the run's processor time for make cpu
echo cpu: ngspice status
shell cat /proc/$$/stat
.endc

.end

* LNA core replica null

.include ../circuits/lna_core.spice

.control
set num_threads=1
.endc

* Supply and cascode gates
vsupply vdd 0 {vdd}
vcas vcas 0 1.2
vcasr vcasr 0 1.2

* Tap ladder
* The taps follow vg at +3d, +d, -d and -3d with d = 80 mV, as the servo ladder sets them.
vgate vg 0 0.8
vt3p t3p vg 0.24
vt1p t1p vg 0.08
vt1n t1n vg -0.08
vt3n t3n vg -0.24

* Input pair at the same gate bias, sources at ground as through the source coils
vgp gp vg 0
vgn gn vg 0
vsp sp 0 0
vsn sn 0 0

xdut gp gn sp sn dp dn vcas vcasr t3p t1p t1n t3n sa sb vdd 0 lna_core

* Input drains held for the pair's own null, parked until then
rdraina xdut.m1a_d draina 1e12
rdrainb xdut.m1b_d drainb 1e12
vdraina draina 0 0
vdrainb drainb 0 0

.control
dc vgate 0.5 1.2 1m
meas dc vg_null when v(sa)=v(sb)

* Input pair's own gm3 null at fixed drain-source voltage
* Each input drain is held at its voltage at the replicas' balance, so the pair's
* null and the replicas' one can be compared in any extraction.
* Tight tolerances, because a third derivative of default-tolerance currents is noise.
meas dc drain_a_v find v(xdut.m1a_d) at=$&vg_null
meas dc drain_b_v find v(xdut.m1b_d) at=$&vg_null
let pair_start = vg_null - 0.1
let pair_stop = vg_null + 0.1
set null_level = $&vg_null
alter @vdraina[dc] = $&drain_a_v
alter @vdrainb[dc] = $&drain_b_v
alter rdraina r=1m
alter rdrainb r=1m
option reltol=1e-8 abstol=1e-16 vntol=1e-12
dc vgate $&pair_start $&pair_stop 2m
let g3a = deriv(deriv(deriv(i(vsp))))
let g3b = deriv(deriv(deriv(i(vsn))))
meas dc pair_null_a find v(vg) when g3a=0 fall=1
meas dc pair_null_b find v(vg) when g3b=0 fall=1
let replica_above_pair = ($null_level - (pair_null_a + pair_null_b)/2)*1e3
echo "replica_above_pair_mv = $&replica_above_pair"
* Print the run's processor time for make cpu
echo cpu: ngspice status
shell cat /proc/$$/stat
.endc

.end

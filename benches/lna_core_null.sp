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
* The taps follow vg at +3d, +d, -d and -3d with d = 75 mV, as the servo ladder sets them.
vgate vg 0 0.8
vt3p t3p vg 0.225
vt1p t1p vg 0.075
vt1n t1n vg -0.075
vt3n t3n vg -0.225

* Input pair at the same gate bias, sources at ground as through the source coils
vgp gp vg 0
vgn gn vg 0
vsp sp 0 0
vsn sn 0 0

xdut gp gn sp sn dp dn vcas vcasr t3p t1p t1n t3n sa sb vdd 0 lna_core

.control
dc vgate 0.5 1.2 1m
meas dc vg_null when v(sa)=v(sb)
.endc

.end

* CISNA top level

.include coil.spice
.include lna_core.spice
.include buffer.spice
.include bias.spice
.include mode_switch.spice
.include servo_ladder.spice
.include servo_ota.spice

.subckt cisna inp inn outp outn mode iref vdd vss
xbody inp inn outp outn mode iref vg vg vdd vss cisna_open
.ends cisna

* Whole IP with the servo loop open at the OTA output
* cisna ties ota_out to vg. The servo_loop bench alone keeps them apart to
* measure the loop gain.
.subckt cisna_open inp inn outp outn mode iref ota_out vg vdd vss

* Core and replica quad
xcore gp gn sp sn dp dn vcas vcasr t3p t1p t1n t3n sa sb vdd vss lna_core

* Gate and source coils
xlgp inp gp coil l=16n
xlgn inn gn coil l=16n
xlsp sp vss coil l=3.2n
xlsn sn vss coil l=3.2n

* Followers
xbufp dp outp ib_buf vdd vss buffer
xbufn dn outn ib_buf vdd vss buffer

* Bias and mode
xbias iref vbias gp gn vg_mirror iclamp vcas ib_buf ib_ladder ib_ota vdd vss bias
xmode mode vg_mirror iclamp vg vbias vcas vcasr en enb vdd vss mode_switch

* Servo
* sb on the non-inverting input: below the null sa carries more current and
* sits lower, so the OTA raises vg until the two sums agree
xladder vg t3p t1p t1n t3n ib_ladder en enb vdd vss servo_ladder
xota sb sa ota_out ib_ota en vdd vss servo_ota

* Estimated wire loads
* The core's own nets carry its extracted wiring, so only the nets outside it remain
cw_outp outp vss 20f
cw_outn outn vss 20f
cw_vg vg vss 20f
cw_vbias vbias vss 10f

.ends cisna_open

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
xlgp inp gp coil l=11n
xlgn inn gn coil l=11n
xlsp sp vss coil l=4.5n
xlsn sn vss coil l=4.5n

* Followers
xbufp dp outp ib_buf vdd vss buffer
xbufn dn outn ib_buf vdd vss buffer

* Bias and mode
xbias iref vbias gp gn vg_mirror vclamp vcas ib_buf ib_ladder ib_ota vdd vss bias
xmode mode vg_mirror vclamp vg vbias vcas vcasr en enb vdd vss mode_switch

* Servo
* sb on the non-inverting input: below the null sa carries more current and
* sits lower, so the OTA raises vg until the two sums agree
xladder vg t3p t1p t1n t3n ib_ladder en enb vdd vss servo_ladder
xota sb sa ota_out ib_ota en vdd vss servo_ota

* Estimated wire loads
* Remove each group once its block is drawn and extracted
cw_gp gp vss 60f
cw_gn gn vss 60f
cw_sp sp vss 40f
cw_sn sn vss 40f
cw_dp dp vss 30f
cw_dn dn vss 30f
cw_sa sa vss 25f
cw_sb sb vss 25f
cw_t3p t3p vss 10f
cw_t1p t1p vss 10f
cw_t1n t1n vss 10f
cw_t3n t3n vss 10f
cw_vcas vcas vss 15f
cw_vcasr vcasr vss 15f
cw_outp outp vss 20f
cw_outn outn vss 20f
cw_vg vg vss 20f
cw_vbias vbias vss 10f

.ends cisna_open

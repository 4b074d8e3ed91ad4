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
xbufp dp outp ib_buf en enb vdd vss buffer
xbufn dn outn ib_buf en enb vdd vss buffer

* Bias and mode
xbias iref vbias gp gn vg_mirror iclamp vcas ib_buf ib_ladder ib_ota vdd vss bias
xmode mode vg_mirror iclamp vg vbias vcas vcasr en enb vdd vss mode_switch

* Servo
* sb on the non-inverting input: below the null sa carries more current and
* sits lower, so the OTA raises vg until the two sums agree
xladder vg t3p t1p t1n t3n ib_ladder en enb vdd vss servo_ladder
xota sb sa ota_out ib_ota en vdd vss servo_ota

* Estimated wire loads
* The core's own nets carry its extracted wiring, so only the routes outside it
* remain. Each load is the route's length at 0.1 fF/um, the kit's figure for a
* 1.5 um met3 wire over field (12.4 aF/um2 of area and 41 aF/um of fringe a
* side), and at 0.15 fF/um where the route is 5 um wide. Each route is counted
* once here, including its part inside a schematic block. vdd carries none,
* because the supply's 0.2 Ohm swamps any wire capacitance, and inp and inn
* none, because the gate coils sit at the pins.

* Core gates to the gate coils and the feed resistors, 200 um
cw_gp gp vss 20f
cw_gn gn vss 20f

* Core sources to the source coils, 100 um at 5 um wide for 3 mA
cw_sp sp vss 15f
cw_sn sn vss 15f

* Core drains to the follower gates, 50 um
cw_dp dp vss 5f
cw_dn dn vss 5f

* Cascode gates to the bias block and the mode switch, 100 um
cw_vcas vcas vss 10f
cw_vcasr vcasr vss 10f

* Ladder taps to the replica gates, 60 um each
cw_t3p t3p vss 6f
cw_t1p t1p vss 6f
cw_t1n t1n vss 6f
cw_t3n t3n vss 6f

* Replica sums to the OTA inputs, 80 um each
cw_sa sa vss 8f
cw_sb sb vss 8f

* Followers to the pins, 200 um
cw_outp outp vss 20f
cw_outn outn vss 20f

* Servo output to the ladder, the mode switch and the clamp, 200 um
cw_vg vg vss 20f

* Mode switch to the bias filter, 100 um
cw_vbias vbias vss 10f

* Bias block to the mode switch, 60 um
cw_vg_mirror vg_mirror vss 6f
cw_iclamp iclamp vss 6f

* Bias currents, 150 um to both followers and 60 um to the ladder and the OTA
cw_ib_buf ib_buf vss 15f
cw_ib_ladder ib_ladder vss 6f
cw_ib_ota ib_ota vss 6f

* Mode switch to the ladder, the OTA and both followers, 250 um
cw_en en vss 25f
cw_enb enb vss 25f

* Pins to the mode switch and the bias block, 100 um
cw_mode mode vss 10f
cw_iref iref vss 10f

.ends cisna_open

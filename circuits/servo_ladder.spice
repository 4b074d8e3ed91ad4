* Servo tap ladder

.subckt servo_ladder vg t3p t1p t1n t3n ibias en enb vdd vss

* Bias input and enable
* The series switch lets the bias block's output rise to vdd in gain mode, so
* the ladder then draws nothing
xmsw ibias en nbias vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmoff nbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bottom sink
xmns t3n nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Top source
* The top source and the bottom sink must match, because the OTA at vg takes
* their difference and the two halves of the string then carry unequal
* currents, so both are long, wide devices.
xmnp pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmps t3p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmpoff pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* String, 3.4 kOhm a step
* 25 uA through 3.4 kOhm gives d near 80 mV at typical. The servo's mismatch spread
* falls with d squared, and at 75 mV one of 30 seeds put vg above vg_mirror.
* Segments 1.41 um wide hold each step to about 0.5 % sigma by the kit's mismatch figure.
xr1 t3p t3m vss sky130_fd_pr__res_high_po_1p41 l=13.4
xr2 t3m t1p vss sky130_fd_pr__res_high_po_1p41 l=13.4
xr3 t1p vg vss sky130_fd_pr__res_high_po_1p41 l=13.4
xr4 vg t1n vss sky130_fd_pr__res_high_po_1p41 l=13.4
xr5 t1n t3mn vss sky130_fd_pr__res_high_po_1p41 l=13.4
xr6 t3mn t3n vss sky130_fd_pr__res_high_po_1p41 l=13.4

* Estimated wire loads
* Route length at 0.1 fF/um, as at the top level. The ports' routes are counted there.

* Gate lines of the sinks and of the top source, 40 um each
cw_nbias nbias vss 4f
cw_pbias pbias vss 4f

* String links between segments, 15 um each
cw_t3m t3m vss 2f
cw_t3mn t3mn vss 2f

.ends servo_ladder

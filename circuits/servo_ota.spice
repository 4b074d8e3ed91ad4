* Servo OTA

.subckt servo_ota_open inp inn out ibias en mirror follower_gate vdd vss

* Invert the enable
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gate the bias input
* The switch opens the pin when off, so the bias block's 10 uA is not drawn in
* gain mode and the pin rises to that source's compliance. A low-threshold device
* is used because its source sits on the diode, about 0.75 V at ss_cold, which
* leaves a standard nMOS almost no overdrive at 1.71 V. It is one 4 um finger,
* because 2 um fingers fall in a model bin whose Pclm is negative at ff.
xsw ibias en nbias vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Bias diode, 2.5 uA a unit
xd1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd4 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Tail, one unit
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Input pair
* 640 um2 each, 0.13 mV of VT sigma, the largest share of the offset. A larger
* pair costs phase margin through its gate capacitance.
xin1 mirror inn tail vss sky130_fd_pr__nfet_01v8 w=80 l=8 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xin2 stage1 inp tail vss sky130_fd_pr__nfet_01v8 w=80 l=8 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* Load mirror, degenerated
* 150 kOhm under each load drops 0.19 V and cuts its effective gm by 4, so its
* VT mismatch refers to the input as 0.08 mV. Each load sits in its own n-well
* with its body on its source.
xld1 mirror pgate srcm srcm sky130_fd_pr__pfet_01v8 w=48 l=3 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xld2 stage1 pgate srcs srcs sky130_fd_pr__pfet_01v8 w=48 l=3 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xrm1 vdd rm1 vss sky130_fd_pr__res_high_po_0p69 l=80
xrm2 rm1 rm2 vss sky130_fd_pr__res_high_po_0p69 l=80
xrm3 rm2 rm3 vss sky130_fd_pr__res_high_po_0p69 l=80
xrm4 rm3 srcm vss sky130_fd_pr__res_high_po_0p69 l=80
xrs1 vdd rs1 vss sky130_fd_pr__res_high_po_0p69 l=80
xrs2 rs1 rs2 vss sky130_fd_pr__res_high_po_0p69 l=80
xrs3 rs2 rs3 vss sky130_fd_pr__res_high_po_0p69 l=80
xrs4 rs3 srcs vss sky130_fd_pr__res_high_po_0p69 l=80

* Shift the pMOS gates down by one follower
* The kit's pMOS needs about 1 V of gate drive, so a plain diode would hold the
* pair's drains near 0.75 V and push the pair into triode for inputs above about
* 1.4 V. Each follower lifts its drain node by its own gate-source voltage. The
* two followers match, so both drains of the pair sit at the same level.
* xrf restores on the mirror side the drop of the load resistors, in the same
* poly, and its length sets the systematic offset near zero.
xfm vdd follower_gate pfol vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xrf pfol pgate vss sky130_fd_pr__res_high_po_0p69 l=38
xfs vdd stage1 drive vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* Slow the mirror node
* The follower puts a second pole inside the diode connection, which the OTA's
* own loop gain does not show. About 0.3 pF keeps 68 to 69 degrees of margin
* in the mirror loop at every corner, against 38 degrees at tt without it.
xcm mirror vdd sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xbm1 pgate nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbm2 pgate nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbs1 drive nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbs2 drive nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Second stage
* Narrow enough that its gate-source voltage holds stage1 low, which leaves the
* degenerated load 0.25 V of headroom at ss_hot
xdrv out drive vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* Sink, six units
* This sink alone limits how hard the output pulls down: 15 uA at 10 uA into
* ibias, 14.5 to 15.5 uA over the corners. The clamp on vg must beat it.
xsk1 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsk2 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsk3 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsk4 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsk5 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsk6 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Miller compensation
* The nulling resistor is poly (about 5 kOhm, near 1/gm of the second stage)
* rather than a triode MOS, because it then needs no gate bias and keeps its
* value while the output swings. A larger value pulls the zero below the output
* pole and leaves a gain bump near 30 MHz with only 6 dB of margin.
xrz stage1 zero vss sky130_fd_pr__res_high_po_0p69 l=10
xcc zero out sky130_fd_pr__cap_mim_m3_1 w=55 l=55

* Park every internal node when off
xoffn nbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffm mirror en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffg pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffs stage1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffd drive en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Estimated wire loads
* Route length at 0.1 fF/um, as at the top level. The ports' routes are counted there.

* Enable inverter to the bias park device, 20 um
cw_enb enb vss 2f

* Gate line of the 15 bias-mirror units, 60 um
cw_nbias nbias vss 6f

* Input pair sources to the tail, 40 um
cw_tail tail vss 4f

* Pair drains to the loads and the followers, 40 um each
cw_mirror mirror vss 4f
cw_stage1 stage1 vss 4f

* Load sources to their resistor strings, 10 um each
cw_srcm srcm vss 1f
cw_srcs srcs vss 1f

* Links between the load resistor segments, 5 um each
cw_rm1 rm1 vss 0.5f
cw_rm2 rm2 vss 0.5f
cw_rm3 rm3 vss 0.5f
cw_rs1 rs1 vss 0.5f
cw_rs2 rs2 vss 0.5f
cw_rs3 rs3 vss 0.5f

* Load gates, level-shift resistor and bias sinks, 40 um
cw_pgate pgate vss 4f

* Mirror follower to its resistor, 5 um
cw_pfol pfol vss 0.5f

* Signal follower to its sinks and the second stage, 30 um
cw_drive drive vss 3f

* Nulling resistor to the Miller capacitor, 10 um
cw_zero zero vss 1f

.ends servo_ota_open

* Servo OTA with its mirror loop closed
* servo_ota_open brings out both ends of the wire from the mirror node to the
* follower's gate. The mirror_loop bench alone keeps them apart to measure the
* loop gain.
.subckt servo_ota inp inn out ibias en vdd vss
xbody inp inn out ibias en mirror mirror vdd vss servo_ota_open
.ends servo_ota

* Bias generator

.subckt bias iref vbias gp gn vg_mirror iclamp vcas ib_buf ib_ladder ib_ota vdd vss

* Reference input
* Long devices so the 100 uA copies match to a fraction of a percent
xmi iref iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmn1 pgate iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* pMOS mirror, 25 uA a unit
xmpd1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpd2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpd3 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpd4 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Core reference, 125 uA
* Five units make the 5:4 copy of iref, so the one reference finger against the
* 24 input fingers sets 3.0 mA in the input device. The half unit makes up for
* the source coil's DC drop and for the copy's higher VDS, about 10 % together.
xmpr1 vg_mirror pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpr2 vg_mirror pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpr3 vg_mirror pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpr4 vg_mirror pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpr5 vg_mirror pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpr6 vg_mirror pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Cascoded reference finger
* The cascode copies the core's drain voltage onto the reference finger, and
* the gate is taken from the top of the pair as in a low-voltage cascode mirror.
* Its width follows the core cascode's current density (16 fingers for 24)
* The reference takes the input unit's 2.5 um fingers, because a 5 um finger
* sits in another model bin and left the core 6 % short of 3.0 mA.
xmrc vg_mirror vcas refs vss sky130_fd_pr__nfet_01v8 w=3.33 l=0.15 nf=1 ad=0.9657 as=0.9657 pd=7.24 ps=7.24
xmr refs vg_mirror vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16

* Cascode bias, 25 uA
* vcas sits one cascode VGS plus 0.45 V above ground, which keeps the input
* device's VDS near 0.45 V over the corners
xmpc vcas pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrc vcas vcasd vss sky130_fd_pr__res_high_po_0p69 l=55
xmcd vcasd vcasd vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Cascode gate decoupling
* The core and replica cascode gates must be quiet at the servo's and the
* RF frequencies, and vcas alone is a 30 kOhm node
xcvcas vcas vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* Clamp sense current, 25 uA
xmpk iclamp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Follower bias, 100 uA shared by both followers
xmpb1 ib_buf pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpb2 ib_buf pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpb3 ib_buf pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpb4 ib_buf pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Ladder bias, 25 uA
xmpl ib_ladder pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* OTA bias, 10 uA
xmpo ib_ota pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=1 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38

* Gate filter and feed
* 10 kOhm and 2 pF keep the servo's and the mirror's noise off the gates. The
* feed and filter resistors, 21 kOhm in all, charge the user's coupling
* capacitors, so they are kept low enough to settle 100 pF within 10 us.
xrf vbias vbf vss sky130_fd_pr__res_high_po_0p35 l=10.5
xcf vbf vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xrfeedp vbf gp vss sky130_fd_pr__res_high_po_0p35 l=12
xrfeedn vbf gn vss sky130_fd_pr__res_high_po_0p35 l=12

* Estimated wire loads
* Route length at 0.1 fF/um, as at the top level. The ports' routes are counted there.

* Mirror gate line along the 18 pMOS units, 150 um
cw_pgate pgate vss 15f

* Reference cascode and finger, 5 um
cw_refs refs vss 0.5f

* Cascode bias resistor and diode, 10 um
cw_vcasd vcasd vss 1f

* Filter capacitor to both feed resistors, 100 um
cw_vbf vbf vss 10f

.ends bias

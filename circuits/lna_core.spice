* LNA core and replica quad

.subckt lna_core gp gn sp sn dp dn vcas vcasr t3p t1p t1n t3n sa sb vdd vss

* Input pair
* 120 um a side puts the gm3 null near 1.8 mA and 3.0 mA of gain-mode current near 25 mS.
* Each side is twelve units of four 2.5 um fingers, drawn like the replica units
* in strips of their own with a dummy gate at each end, so sa, sb and sd are the
* drawn diffusion edges of every unit. The outer stripes beyond the dummy gates
* sit on the source and are counted in as and ps.
* Gate resistance about 3.1 Ohm a side: each finger is contacted at both ends,
* 803 Ohm of poly over 12 plus 161 Ohm of contacts over 2, and 48 fingers in
* parallel. The gate straps and bus add about 0.4 Ohm. 5 um fingers would leave
* 5.6 Ohm from the poly alone.
xm1a1 m1a_d gp sp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 sa=0.79 sb=0.79 sd=0.33 ad=1.65 as=4.025 pd=11.32 ps=28.22
xm1a2 m1a_d gp sp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 sa=0.79 sb=0.79 sd=0.33 ad=1.65 as=4.025 pd=11.32 ps=28.22
xm1a3 m1a_d gp sp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 sa=0.79 sb=0.79 sd=0.33 ad=1.65 as=4.025 pd=11.32 ps=28.22
xm1a4 m1a_d gp sp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 sa=0.79 sb=0.79 sd=0.33 ad=1.65 as=4.025 pd=11.32 ps=28.22
xm1a5 m1a_d gp sp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 sa=0.79 sb=0.79 sd=0.33 ad=1.65 as=4.025 pd=11.32 ps=28.22
xm1a6 m1a_d gp sp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 sa=0.79 sb=0.79 sd=0.33 ad=1.65 as=4.025 pd=11.32 ps=28.22
xm1a7 m1a_d gp sp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 sa=0.79 sb=0.79 sd=0.33 ad=1.65 as=4.025 pd=11.32 ps=28.22
xm1a8 m1a_d gp sp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 sa=0.79 sb=0.79 sd=0.33 ad=1.65 as=4.025 pd=11.32 ps=28.22
xm1a9 m1a_d gp sp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 sa=0.79 sb=0.79 sd=0.33 ad=1.65 as=4.025 pd=11.32 ps=28.22
xm1a10 m1a_d gp sp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 sa=0.79 sb=0.79 sd=0.33 ad=1.65 as=4.025 pd=11.32 ps=28.22
xm1a11 m1a_d gp sp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 sa=0.79 sb=0.79 sd=0.33 ad=1.65 as=4.025 pd=11.32 ps=28.22
xm1a12 m1a_d gp sp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 sa=0.79 sb=0.79 sd=0.33 ad=1.65 as=4.025 pd=11.32 ps=28.22
xm1b1 m1b_d gn sn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 sa=0.79 sb=0.79 sd=0.33 ad=1.65 as=4.025 pd=11.32 ps=28.22
xm1b2 m1b_d gn sn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 sa=0.79 sb=0.79 sd=0.33 ad=1.65 as=4.025 pd=11.32 ps=28.22
xm1b3 m1b_d gn sn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 sa=0.79 sb=0.79 sd=0.33 ad=1.65 as=4.025 pd=11.32 ps=28.22
xm1b4 m1b_d gn sn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 sa=0.79 sb=0.79 sd=0.33 ad=1.65 as=4.025 pd=11.32 ps=28.22
xm1b5 m1b_d gn sn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 sa=0.79 sb=0.79 sd=0.33 ad=1.65 as=4.025 pd=11.32 ps=28.22
xm1b6 m1b_d gn sn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 sa=0.79 sb=0.79 sd=0.33 ad=1.65 as=4.025 pd=11.32 ps=28.22
xm1b7 m1b_d gn sn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 sa=0.79 sb=0.79 sd=0.33 ad=1.65 as=4.025 pd=11.32 ps=28.22
xm1b8 m1b_d gn sn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 sa=0.79 sb=0.79 sd=0.33 ad=1.65 as=4.025 pd=11.32 ps=28.22
xm1b9 m1b_d gn sn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 sa=0.79 sb=0.79 sd=0.33 ad=1.65 as=4.025 pd=11.32 ps=28.22
xm1b10 m1b_d gn sn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 sa=0.79 sb=0.79 sd=0.33 ad=1.65 as=4.025 pd=11.32 ps=28.22
xm1b11 m1b_d gn sn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 sa=0.79 sb=0.79 sd=0.33 ad=1.65 as=4.025 pd=11.32 ps=28.22
xm1b12 m1b_d gn sn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 sa=0.79 sb=0.79 sd=0.33 ad=1.65 as=4.025 pd=11.32 ps=28.22

* Cascodes
xm2a dp vcas m1a_d vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xm2b dn vcas m1b_d vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* Gate-source capacitors
* 26.5 um square brings Ct near 1.65 pF with Cgs and the drawn gate wiring, resonant
* at 900 MHz with 16 nH and 3.2 nH. The input device's noise grows with Ct squared,
* and 33 um square put the noise figure at 5 dB at ss_hot.
xcexa gp sp sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
xcexb gn sn sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5

* Loads
* Two 360 Ohm segments in parallel make 180 Ohm and keep dp near 1.06 V at ss_cold
xrla1 vdd dp vss sky130_fd_pr__res_high_po_5p73 l=5.05
xrla2 vdd dp vss sky130_fd_pr__res_high_po_5p73 l=5.05
xrlb1 vdd dn vss sky130_fd_pr__res_high_po_5p73 l=5.05
xrlb2 vdd dn vss sky130_fd_pr__res_high_po_5p73 l=5.05

* Replica quad, 1:3:3:1
* Each unit is one unit of the input pair, and every unit is its own instance so
* that each carries its own mismatch draw. The +3d unit and the three -d units
* drain into sa, the three +d units and the -3d unit into sb.
xq3p q3p_d t3p vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 sa=0.79 sb=0.79 sd=0.33 ad=1.65 as=4.025 pd=11.32 ps=28.22
xq1n1 q1n1_d t1n vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 sa=0.79 sb=0.79 sd=0.33 ad=1.65 as=4.025 pd=11.32 ps=28.22
xq1n2 q1n2_d t1n vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 sa=0.79 sb=0.79 sd=0.33 ad=1.65 as=4.025 pd=11.32 ps=28.22
xq1n3 q1n3_d t1n vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 sa=0.79 sb=0.79 sd=0.33 ad=1.65 as=4.025 pd=11.32 ps=28.22
xq1p1 q1p1_d t1p vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 sa=0.79 sb=0.79 sd=0.33 ad=1.65 as=4.025 pd=11.32 ps=28.22
xq1p2 q1p2_d t1p vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 sa=0.79 sb=0.79 sd=0.33 ad=1.65 as=4.025 pd=11.32 ps=28.22
xq1p3 q1p3_d t1p vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 sa=0.79 sb=0.79 sd=0.33 ad=1.65 as=4.025 pd=11.32 ps=28.22
xq3n q3n_d t3n vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 sa=0.79 sb=0.79 sd=0.33 ad=1.65 as=4.025 pd=11.32 ps=28.22

* Replica cascodes
* Each is sized for its own unit's current at the null (about 0.95 mA, 0.4 mA,
* 80 uA and 6 uA) at the core cascode's current density, so every replica drain
* sits near the input device's drain. The -3d cascode cannot shrink further.
xc3p sa vcasr q3p_d vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xc1n1 sa vcasr q1n1_d vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xc1n2 sa vcasr q1n2_d vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xc1n3 sa vcasr q1n3_d vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xc1p1 sb vcasr q1p1_d vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xc1p2 sb vcasr q1p2_d vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xc1p3 sb vcasr q1p3_d vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xc3n sb vcasr q3n_d vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Replica loads
* Eight 2.4 kOhm segments in parallel give 300 Ohm, matched to about 0.2 % by
* the kit's mismatch figure, so RA against RB adds little to the null error
xra1 vdd sa vss sky130_fd_pr__res_high_po_1p41 l=9.2
xra2 vdd sa vss sky130_fd_pr__res_high_po_1p41 l=9.2
xra3 vdd sa vss sky130_fd_pr__res_high_po_1p41 l=9.2
xra4 vdd sa vss sky130_fd_pr__res_high_po_1p41 l=9.2
xra5 vdd sa vss sky130_fd_pr__res_high_po_1p41 l=9.2
xra6 vdd sa vss sky130_fd_pr__res_high_po_1p41 l=9.2
xra7 vdd sa vss sky130_fd_pr__res_high_po_1p41 l=9.2
xra8 vdd sa vss sky130_fd_pr__res_high_po_1p41 l=9.2
xrb1 vdd sb vss sky130_fd_pr__res_high_po_1p41 l=9.2
xrb2 vdd sb vss sky130_fd_pr__res_high_po_1p41 l=9.2
xrb3 vdd sb vss sky130_fd_pr__res_high_po_1p41 l=9.2
xrb4 vdd sb vss sky130_fd_pr__res_high_po_1p41 l=9.2
xrb5 vdd sb vss sky130_fd_pr__res_high_po_1p41 l=9.2
xrb6 vdd sb vss sky130_fd_pr__res_high_po_1p41 l=9.2
xrb7 vdd sb vss sky130_fd_pr__res_high_po_1p41 l=9.2
xrb8 vdd sb vss sky130_fd_pr__res_high_po_1p41 l=9.2

* Replica load clamps
* Far above the null the replica sums pull sa and sb below the OTA's input range,
* and at ss_cold the servo then stuck with vg near 1.15 V. These low-VT diodes hold
* both nodes within about 0.65 V of vdd, where the OTA still works and the sign of
* sa - sb still points vg down. At the null they see 0.3 V and carry a few uA each.
xda vdd vdd sa vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328
xdb vdd vdd sb vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328

.ends lna_core

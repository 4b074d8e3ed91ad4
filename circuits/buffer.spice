* Source-follower buffer

.subckt buffer in out ibias en enb vdd vss

* Follower
* The low-VT device keeps out at least 0.2 V above vss at ss_cold with dp near
* 1.06 V. Its body sits at vss, so body effect caps the gain near 0.8.
xmf vdd in out vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4

* Current sink, 35 times the 50 uA input
xmd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms1 out ibias vss vss sky130_fd_pr__nfet_01v8 w=35 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32
xms2 out ibias vss vss sky130_fd_pr__nfet_01v8 w=35 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32

* Linearity-mode sink, another 17.5 times the input
* Half again the sink lifts the linearity-mode IIP3 by about 1.5 dB for 3.2 mW, which
* keeps that mode under 23 mW. Gain mode keeps its NF and power, so the unit is off there.
xsw_on ibias en sink_lin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_off sink_lin enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlin out sink_lin vss vss sky130_fd_pr__nfet_01v8 w=35 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32

.ends buffer

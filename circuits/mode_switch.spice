* Mode switch

.subckt mode_switch mode vg_mirror iclamp vg vbias vcas vcasr en enb vdd vss

* Buffer the mode pin
xinv_bn enb mode vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_bp enb mode vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_en en enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_ep en enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Select vg_mirror in gain mode
* The low-threshold nMOS and the wide pMOS keep both gates conducting up to 0.9 V at ss and -40 C,
* where the regular nMOS is cut off by body effect and the pMOS threshold is near 1 V.
xgain_n vbias enb vg_mirror vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xgain_p vbias en vg_mirror vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Select vg in linearity mode
xlin_n vbias en vg vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xlin_p vbias enb vg vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Pass vcas to the replica cascode
xcas_n vcasr en vcas vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcas_p vcasr enb vcas vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Turn the replica quad off in gain mode
xcas_off vcasr enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Clamp vg from below
* The sense device, a 10 um finger of the input device, holds iclamp low against
* the bias block's 25 uA while vg is above the floor. Where it starves, iclamp rises
* and the pull-up lifts vg past the OTA's 15 uA sink. The floor sits at 2.5 uA/um,
* under a quarter of the null's current density at every corner, so it follows the
* null through process and temperature and leans on no resistor. Its four 2.5 um
* fingers keep it in the input unit's model bin.
xsense iclamp vg vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
xpull vdd iclamp vg vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* Damp the clamp loop
* vg carries only a few pF, so without this capacitor the clamp's own loop crosses
* near 1 Grad/s with little phase margin while it holds the floor.
xcclamp iclamp vg sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* Precharge vg onto the clamp in gain mode
* Two 10 um devices in series stand in for one 20 um device, which the kit's models reject at ss.
xpre_a vg enb pre_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_b pre_mid enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Estimated wire load
* Route length at 0.1 fF/um, as at the top level. The ports' routes are counted there.

* Between the two precharge devices, 5 um
cw_pre_mid pre_mid vss 0.5f

.ends mode_switch

* CISNA servo OTA mirror loop gain, broken at the mirror follower's gate

.include ../circuits/cisna.spice

.control
set num_threads=1
.endc

.param inject_voltage=1 inject_current=0

* Whole IP with the OTA's mirror loop open
* The blocks and their wiring must stay those of cisna_open, with the OTA taken
* as servo_ota_open, because ngspice cannot open a loop inside a subcircuit that
* cisna_open instantiates. tests/test_bench_netlists.py compares the two.
.subckt cisna_mirror_open inp inn outp outn mode iref mirror follower_gate vdd vss
xcore gp gn sp sn dp dn vcas vcasr t3p t1p t1n t3n sa sb vdd vss lna_core
xlgp inp gp coil l=16n
xlgn inn gn coil l=16n
xlsp sp vss coil l=3.2n
xlsn sn vss coil l=3.2n
xbufp dp outp ib_buf en enb vdd vss buffer
xbufn dn outn ib_buf en enb vdd vss buffer
xbias iref vbias gp gn vg_mirror iclamp vcas ib_buf ib_ladder ib_ota vdd vss bias
xmode mode vg_mirror iclamp vg vbias vcas vcasr en enb vdd vss mode_switch
xladder vg t3p t1p t1n t3n ib_ladder en enb vdd vss servo_ladder
xota sb sa vg ib_ota en mirror follower_gate vdd vss servo_ota_open
cw_gp gp vss 20f
cw_gn gn vss 20f
cw_sp sp vss 15f
cw_sn sn vss 15f
cw_dp dp vss 5f
cw_dn dn vss 5f
cw_vcas vcas vss 10f
cw_vcasr vcasr vss 10f
cw_t3p t3p vss 6f
cw_t1p t1p vss 6f
cw_t1n t1n vss 6f
cw_t3n t3n vss 6f
cw_sa sa vss 8f
cw_sb sb vss 8f
cw_outp outp vss 20f
cw_outn outn vss 20f
cw_vg vg vss 20f
cw_vbias vbias vss 10f
cw_vg_mirror vg_mirror vss 6f
cw_iclamp iclamp vss 6f
cw_ib_buf ib_buf vss 15f
cw_ib_ladder ib_ladder vss 6f
cw_ib_ota ib_ota vss 6f
cw_en en vss 25f
cw_enb enb vss 25f
cw_mode mode vss 10f
cw_iref iref vss 10f
.ends cisna_mirror_open

* Supply, reference and mode pin
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
iref vdd iref 100u
riref vdd iref 1meg
vmode mode_drive 0 {vdd}
rmode mode_drive mode 1k

* Source and coupling as in use
rsp srcp 0 50
rsn srcn 0 50
ccp srcp inp 1n
ccn srcn inn 1n

* Mixer input load
clp outp 0 1p
cln outn 0 1p
rlp outp 0 2k
rln outn 0 2k

* Loop break between the mirror node and the follower's gate
* The DC path through vinject keeps the operating point of the closed loop
vinject gate mirror dc 0 ac {inject_voltage}
vsense gate gate_load dc 0
iinject 0 gate dc 0 ac {inject_current}

xdut inp inn outp outn mode iref mirror gate_load vdd 0 cisna_mirror_open

* Servo start inside the clamp window, replica sums near the null
.nodeset v(xdut.vg)=0.8 v(xdut.sa)=1.5 v(xdut.sb)=1.5

.control
set wr_singlescale
set wr_vecnames
op
let vg = v(xdut.vg)
let vg_mirror = v(xdut.vg_mirror)
let sa = v(xdut.sa)
let sb = v(xdut.sb)
let vdd = v(vdd)
wrdata servo_op.txt vg vg_mirror sa sb vdd

* Inject a voltage, then a current
ac dec 20 100 1g
let va = v(mirror)
let vb = v(gate)
wrdata loop_voltage.txt va vb
destroy all

alterparam inject_voltage=0
alterparam inject_current=1
reset
ac dec 20 100 1g
let io = i(vinject)
let il = i(vsense)
wrdata loop_current.txt io il
* Print the run's processor time for make cpu
echo cpu: ngspice status
shell cat /proc/$$/stat
.endc

.end

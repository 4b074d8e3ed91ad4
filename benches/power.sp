* CISNA supply power in each mode

.include ../circuits/cisna.spice

.control
set num_threads=1
.endc

.param mode_level=0

* Supply, reference and mode pin
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
iref vdd iref 100u
riref vdd iref 1meg
vmode mode_drive 0 {mode_level*vdd}
rmode mode_drive mode 1k

* Quiet source
rsp srcp 0 50
rsn srcn 0 50
ccp srcp inp 100p
ccn srcn inn 100p

* Mixer input load
clp outp 0 1p
cln outn 0 1p
rlp outp 0 2k
rln outn 0 2k

xdut inp inn outp outn mode iref vdd 0 cisna

* Servo start inside the clamp window, replica sums near the null
* Without the guesses on sa and sb, two of 30 mismatch seeds found no DC solution.
.nodeset v(xdut.vg)=0.8 v(xdut.xbody.sa)=1.5 v(xdut.xbody.sb)=1.5

.control
* Average each mode's supply power over a settled microsecond
tran 1n 3u
let power = -i(vsupply)*v(supply)
meas tran gain_w avg power from=2u to=3u
echo "gain $&gain_w" > power.txt

* Split the gain-mode current by branch
* The core current is read in the source coils and the followers in the buffer
* block, both outside the drawn core, so the split holds on the extracted core too
op
let core = i(l.xdut.xbody.xlsp.l1) + i(l.xdut.xbody.xlsn.l1)
let followers = @m.xdut.xbody.xbufp.xmf.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xbody.xbufn.xmf.msky130_fd_pr__nfet_01v8_lvt[id]
let total = -i(vsupply)
echo "gain_core $&core" >> power.txt
echo "gain_followers $&followers" >> power.txt
echo "gain_total $&total" >> power.txt
let out_level = (v(outp) + v(outn))/2
echo "gain_out_level $&out_level" >> power.txt

alterparam mode_level=1
reset
tran 1n 3u
let power = -i(vsupply)*v(supply)
meas tran linearity_w avg power from=2u to=3u
echo "linearity $&linearity_w" >> power.txt

* Split the linearity-mode current by branch
* The replica quad is the bulk of what the core, followers and reference leave
op
let core = i(l.xdut.xbody.xlsp.l1) + i(l.xdut.xbody.xlsn.l1)
let followers = @m.xdut.xbody.xbufp.xmf.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xbody.xbufn.xmf.msky130_fd_pr__nfet_01v8_lvt[id]
let total = -i(vsupply)
let quad_and_bias = total - core - followers - 100e-6
echo "linearity_core $&core" >> power.txt
echo "linearity_followers $&followers" >> power.txt
echo "linearity_quad_and_bias $&quad_and_bias" >> power.txt
echo "linearity_total $&total" >> power.txt
let out_level = (v(outp) + v(outn))/2
echo "linearity_out_level $&out_level" >> power.txt
* Print the run's processor time for make cpu
echo cpu: ngspice status
shell cat /proc/$$/stat
.endc

.end

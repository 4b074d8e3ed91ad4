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

* Servo start inside the clamp window
.nodeset v(xdut.vg)=0.8

.control
* Average each mode's supply power over a settled microsecond
tran 1n 3u
let power = -i(vsupply)*v(supply)
meas tran gain_w avg power from=2u to=3u
echo "gain $&gain_w" > power.txt

* Split the gain-mode current by branch
op
let core = @m.xdut.xbody.xcore.xm1a.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbody.xcore.xm1b.msky130_fd_pr__nfet_01v8[id]
let followers = @m.xdut.xbody.xbufp.xmf.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xbody.xbufn.xmf.msky130_fd_pr__nfet_01v8_lvt[id]
let total = -i(vsupply)
echo "gain_core $&core" >> power.txt
echo "gain_followers $&followers" >> power.txt
echo "gain_total $&total" >> power.txt

alterparam mode_level=1
reset
tran 1n 3u
let power = -i(vsupply)*v(supply)
meas tran linearity_w avg power from=2u to=3u
echo "linearity $&linearity_w" >> power.txt

* Split the linearity-mode current by branch
op
let core = @m.xdut.xbody.xcore.xm1a.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbody.xcore.xm1b.msky130_fd_pr__nfet_01v8[id]
let followers = @m.xdut.xbody.xbufp.xmf.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xbody.xbufn.xmf.msky130_fd_pr__nfet_01v8_lvt[id]
let quad = @m.xdut.xbody.xcore.xc3p.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbody.xcore.xc1n1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbody.xcore.xc1n2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbody.xcore.xc1n3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbody.xcore.xc1p1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbody.xcore.xc1p2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbody.xcore.xc1p3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbody.xcore.xc3n.msky130_fd_pr__nfet_01v8[id]
let total = -i(vsupply)
echo "linearity_core $&core" >> power.txt
echo "linearity_quad $&quad" >> power.txt
echo "linearity_followers $&followers" >> power.txt
echo "linearity_total $&total" >> power.txt
.endc

.end

* Mode switch DC levels
.include ../circuits/mode_switch.spice

.control
set num_threads=1
.endc

* Build the mirror reference and the cascode bias
vref_supply ref_supply 0 {vdd}
iref ref_supply vg_mirror 125u
xref vg_mirror vg_mirror 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Clamp sense currents, 25 uA each from a pMOS mirror as in the bias block
iclamp_ref clamp_gate 0 25u
xclamp_ref clamp_gate clamp_gate ref_supply ref_supply sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xclamp_hold iclamp_hold clamp_gate ref_supply ref_supply sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xclamp_free iclamp_free clamp_gate ref_supply ref_supply sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xclamp_floor iclamp_floor clamp_gate ref_supply ref_supply sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xclamp_leak iclamp_leak clamp_gate ref_supply ref_supply sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
vcas_source cas_source 0 1.2
rcas cas_source vcas 10k

* Drive the mode pin, low until 20 us
vmode mode_drive 0 pulse(0 {vdd} 20u 1n 1n 1 2)
rmode mode_drive mode 1k

* Hold vg 50 mV below vg_mirror through 100 kOhm
* A unity controlled source copies vg_mirror, so the hold level is 50 mV below it at every corner.
vdd_hold supply_hold 0 {vdd}
ehold hold_ref 0 vg_mirror 0 1
vhold hold_ref hold_set 50m
rhold hold_set vg_hold 100k
xhold mode vg_mirror iclamp_hold vg_hold vbias_hold vcas vcasr_hold en_hold enb_hold supply_hold 0 mode_switch
rbias_hold vbias_hold bias_rc_hold 100k
cbias_hold bias_rc_hold 0 2p
ccas_hold vcasr_hold 0 1p
cen_hold en_hold 0 200f
cenb_hold enb_hold 0 200f

* Leave vg to the block alone
vdd_free supply_free 0 {vdd}
xfree mode vg_mirror iclamp_free vg_free vbias_free vcas vcasr_free en_free enb_free supply_free 0 mode_switch
rbias_free vbias_free bias_rc_free 100k
cbias_free bias_rc_free 0 2p
ccas_free vcasr_free 0 1p
cen_free en_free 0 200f
cenb_free enb_free 0 200f

* Sink the OTA's largest current from vg
vdd_floor supply_floor 0 {vdd}
isink vg_floor 0 15u
xfloor mode vg_mirror iclamp_floor vg_floor vbias_floor vcas vcasr_floor en_floor enb_floor supply_floor 0 mode_switch
rbias_floor vbias_floor bias_rc_floor 100k
cbias_floor bias_rc_floor 0 2p
ccas_floor vcasr_floor 0 1p
cen_floor en_floor 0 200f
cenb_floor enb_floor 0 200f

* Force vg 30 mV below vg_mirror
vdd_leak supply_leak 0 {vdd}
eleak leak_ref 0 vg_mirror 0 1
vleak leak_ref vg_leak 30m
xleak mode vg_mirror iclamp_leak vg_leak vbias_leak vcas vcasr_leak en_leak enb_leak supply_leak 0 mode_switch
rbias_leak vbias_leak bias_rc_leak 100k
cbias_leak bias_rc_leak 0 2p
ccas_leak vcasr_leak 0 1p
cen_leak en_leak 0 200f
cenb_leak enb_leak 0 200f

* Integrate with gear
* Trapezoidal integration leaves about 1.5 uA of false supply current after the mode edge.
.options method=gear

* Start the operating point from a live mirror
* The controlled sources that track vg_mirror also admit a state with vg_mirror near -0.8 V,
* in which they sink the reference current through both gates of the forced instance.
.nodeset v(vg_mirror)=0.8

.control
tran 10n 40u

* Write the waveforms
set wr_singlescale
set wr_vecnames
wrdata mode_switch_dc.txt v(mode) v(vg_mirror) v(vbias_hold) v(vg_hold) v(vg_free) v(vg_floor) v(vcasr_hold) v(en_hold) v(enb_hold) i(vdd_free) i(vdd_hold)

* Resample on a 10 ns grid and check that the run reached 40 us
linearize
let points = length(time)
if points < 4001
  echo "ERROR: transient stopped at $&time[points-1] s"
  quit 1
end

* Reject a dead mirror
let start_level = v(vg_mirror)[0]
if (start_level < 0.5) | (start_level > 1.0)
  echo "ERROR: vg_mirror starts at $&start_level V"
  quit 1
end

* Sample gain mode at 18 us and linearity mode at 38 us
let gain = 1800
let lin = 3800
let vbias_err_gain_mv = 1e3 * (v(vbias_hold)[gain] - v(vg_mirror)[gain])
let vbias_err_lin_mv = 1e3 * (v(vbias_hold)[lin] - v(vg_hold)[lin])
let vcasr_gain_v = v(vcasr_hold)[gain]
let vcasr_lin_v = v(vcasr_hold)[lin]
let en_gain_v = v(en_hold)[gain]
let enb_gain_v = v(enb_hold)[gain]
let en_lin_v = v(en_hold)[lin]
let enb_lin_v = v(enb_hold)[lin]
let precharge_mv = 1e3 * (v(vg_mirror)[gain] - v(vg_free)[gain])
let floor_mv = 1e3 * (v(vg_mirror)[lin] - v(vg_floor)[lin])
let leak_na = -1e9 * i(vleak)[lin]
let idd_gain_ua = -1e6 * i(vdd_free)[gain]
let idd_lin_ua = -1e6 * i(vdd_hold)[lin]
let vg_mirror_v = v(vg_mirror)[gain]

* Print the figures
echo "vg_mirror_v = $&vg_mirror_v"
echo "vbias_err_gain_mv = $&vbias_err_gain_mv"
echo "vbias_err_lin_mv = $&vbias_err_lin_mv"
echo "vcasr_gain_v = $&vcasr_gain_v"
echo "vcasr_lin_v = $&vcasr_lin_v"
echo "en_gain_v = $&en_gain_v"
echo "enb_gain_v = $&enb_gain_v"
echo "en_lin_v = $&en_lin_v"
echo "enb_lin_v = $&enb_lin_v"
echo "precharge_mv = $&precharge_mv"
echo "floor_mv = $&floor_mv"
echo "leak_na = $&leak_na"
echo "idd_gain_ua = $&idd_gain_ua"
echo "idd_lin_ua = $&idd_lin_ua"
* Print the run's processor time for make cpu
echo cpu: ngspice status
shell cat /proc/$$/stat
.endc
.end

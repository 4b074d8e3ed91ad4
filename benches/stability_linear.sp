* CISNA linearity mode, two-port stability

.include ../circuits/cisna.spice

.control
set num_threads=1
.endc

* Supply, reference and mode pin
* make stability sets supply_inductance to 0 and 1 nH, a bond wire in the vdd feed and
* another in the vss return.
.param supply_inductance=0
vsupply supply 0 {vdd}
rsupply supply supply_feed 0.2
lsupply supply_feed vdd {supply_inductance}
lground vss 0 {supply_inductance}
iref vdd iref 100u
riref vdd iref 1meg
vmode mode_drive 0 {vdd}
rmode mode_drive mode 1k

* Port terminations, 50 Ohm a side through a DC block
* The mixer load is left off, so the two-port is the IP alone, pin to pin. 50 Ohm a
* side is the reference of both modes (100 Ohm differential, 25 Ohm common). The post
* solves S from both drives of a mode, so the blocks' 1.6 Ohm at 10 MHz costs nothing.
vdrive_inp drive_inp 0 dc 0 ac 0
vdrive_inn drive_inn 0 dc 0 ac 0
vdrive_outp drive_outp 0 dc 0 ac 0
vdrive_outn drive_outn 0 dc 0 ac 0
rterm_inp drive_inp term_inp 50 noisy=0
rterm_inn drive_inn term_inn 50 noisy=0
rterm_outp drive_outp term_outp 50 noisy=0
rterm_outn drive_outn term_outn 50 noisy=0
cblock_inp term_inp probe_inp 10n
cblock_inn term_inn probe_inn 10n
cblock_outp term_outp probe_outp 10n
cblock_outn term_outn probe_outn 10n

* Pin current probes, current into the pin
vprobe_inp probe_inp inp 0
vprobe_inn probe_inn inn 0
vprobe_outp probe_outp outp 0
vprobe_outn probe_outn outn 0

xdut inp inn outp outn mode iref vdd vss cisna

* Servo start inside the clamp window, replica sums near the null
* The guesses are those of the linearity-mode gain bench, and the outputs'. With the
* outputs held only by the follower and its sinks, ff_cold found no DC solution without them.
.nodeset v(xdut.vg)=0.8 v(xdut.xbody.sa)=1.5 v(xdut.xbody.sb)=1.5 v(xdut.xbody.vg_mirror)=0.85 v(outp)=0.8 v(outn)=0.8

.control
set wr_singlescale
set wr_vecnames
op
let vg = v(xdut.vg)
let vg_mirror = v(xdut.xbody.vg_mirror)
let sa = v(xdut.xbody.sa)
let sb = v(xdut.xbody.sb)
let vdd = v(vdd)
wrdata servo_op.txt vg vg_mirror sa sb vdd

* Drive the input differentially
alter @vdrive_inp[acmag]=0.5
alter @vdrive_inn[acmag]=0.5
alter @vdrive_inn[acphase]=180
ac dec 40 10meg 30g
wrdata differential_input.txt v(inp) v(inn) v(outp) v(outn) i(vprobe_inp) i(vprobe_inn) i(vprobe_outp) i(vprobe_outn)

* Drive the output differentially
alter @vdrive_inp[acmag]=0
alter @vdrive_inn[acmag]=0
alter @vdrive_outp[acmag]=0.5
alter @vdrive_outn[acmag]=0.5
alter @vdrive_outn[acphase]=180
ac dec 40 10meg 30g
wrdata differential_output.txt v(inp) v(inn) v(outp) v(outn) i(vprobe_inp) i(vprobe_inn) i(vprobe_outp) i(vprobe_outn)

* Drive the input in common mode
alter @vdrive_outp[acmag]=0
alter @vdrive_outn[acmag]=0
alter @vdrive_outn[acphase]=0
alter @vdrive_inp[acmag]=0.5
alter @vdrive_inn[acmag]=0.5
alter @vdrive_inn[acphase]=0
ac dec 40 10meg 30g
wrdata common_input.txt v(inp) v(inn) v(outp) v(outn) i(vprobe_inp) i(vprobe_inn) i(vprobe_outp) i(vprobe_outn)

* Drive the output in common mode
alter @vdrive_inp[acmag]=0
alter @vdrive_inn[acmag]=0
alter @vdrive_outp[acmag]=0.5
alter @vdrive_outn[acmag]=0.5
ac dec 40 10meg 30g
wrdata common_output.txt v(inp) v(inn) v(outp) v(outn) i(vprobe_inp) i(vprobe_inn) i(vprobe_outp) i(vprobe_outn)
* Print the run's processor time for make cpu
echo cpu: ngspice status
shell cat /proc/$$/stat
.endc

.end

* CISNA gain mode, noise figure

.include ../circuits/cisna.spice

.control
set num_threads=1
.endc

* Supply, reference and mode pin
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
iref vdd iref 100u
riref vdd iref 1meg noisy=0
vmode mode_drive 0 0
rmode mode_drive mode 1k noisy=0

* Floating differential source
* The source resistors are silent, and their 290 K noise is added by the post
* script, so the figure is referred to a 290 K source at every corner
vemf emfp emfn dc 0 ac 1
rsp emfp srcp 50 noisy=0
rsn emfn srcn 50 noisy=0
rref emfn 0 1g noisy=0
ccp srcp inp 100p
ccn srcn inn 100p

* Mixer input load
clp outp 0 1p
cln outn 0 1p
rlp outp 0 2k noisy=0
rln outn 0 2k noisy=0

xdut inp inn outp outn mode iref vdd 0 cisna

.control
set wr_singlescale
set wr_vecnames
op
noise v(outp,outn) vemf lin 3 890e6 910e6
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
* Print the run's processor time for make cpu
echo cpu: ngspice status
shell cat /proc/$$/stat
.endc

.end

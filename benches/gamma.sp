* Input device channel noise at 3 mA

.control
set num_threads=1
.endc

* Drain held at a quarter of the supply through a choke, shorted to ground at RF by a silent 1 Ohm
* A quarter of 1.8 V is the 0.45 V that vcas sets on the input device's drain.
vd dsupply 0 {0.25*vdd}
ld dsupply d 1
rd d ac 1 noisy=0
cd ac 0 1

* Gate bias, found below for 3 mA
vg g 0 dc 0.8 ac 1

* Circuit temperature in kelvin
btemp kelvin 0 v=temper+273.15
rtemp kelvin 0 1meg noisy=0

* One input device, as in the core
xm d g 0 0 sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5

.control
* Find the gate voltage for 3 mA
dc vg 0.4 1.2 1m
meas dc vg_v find v(g) when i(vd)=-3m
alter vg dc=$&vg_v

* Transconductance and drain noise at the bias
op
let gm = @m.xm.msky130_fd_pr__nfet_01v8[gm]
let kelvin = v(kelvin)
noise v(d) vg lin 1 900e6 900e6
setplot noise1
let density = onoise_spectrum
let gamma = density^2/(4*1.380649e-23*op1.kelvin*op1.gm)
let gm_ms = op1.gm*1e3
echo "gm_ms = $&gm_ms"
echo "gamma = $&gamma"
* Print the run's processor time for make cpu
echo cpu: ngspice status
shell cat /proc/$$/stat
.endc

.end

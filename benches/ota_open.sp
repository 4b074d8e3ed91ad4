* Servo OTA open-loop bench
.include ../circuits/servo_ota.spice

.control
set num_threads=1
.endc

* Supplies, one per instance
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd3 vdd3 0 {vdd}
vsup sup 0 {vdd}

* Feed 10 uA into each ibias pin
* A pMOS mirror stands in for the bias block, so each pin sees a finite output
* resistance, and a compliance at the supply once the block is off.
iref pref 0 10u
xbref pref pref sup sup sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbo1 ib1 pref sup sup sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbo2 ib2 pref sup sup sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbo3 ib3 pref sup sup sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Loop instance
* The replicas are replaced by a VCVS, inn = inp + beta (fb - vref), at beta = 1.
* It loads nothing, so the loop gain at beta = 1.5 is exactly 1.5 times this one.
* The 1 GH choke closes the loop at DC, which holds the output at vref without
* a separate servo, and the 1 F capacitor injects the test signal.
vcm1 inp1 0 1.5
vref vref 0 0.8
einn inn1 inp1 fb vref 1
lbrk out1 fb 1G
cbrk fb acin 1
vac acin 0 dc 0 ac 1
xota1 inp1 inn1 out1 ib1 vdd1 vdd1 0 servo_ota

* Load of vg
cload out1 0 3p
rload out1 vmid 100k
vmid vmid 0 0.8
iext 0 out1 dc 0

* Sink instance, inputs driving the output down
vinp2 inp2 0 1.4
vinn2 inn2 0 1.5
xota2 inp2 inn2 out2 ib2 vdd2 vdd2 0 servo_ota

* Disabled instance
vinp3 inp3 0 1.5
vinn3 inn3 0 1.5
xota3 inp3 inn3 out3 ib3 0 vdd3 0 servo_ota

* Force both outputs through one ammeter each
vforce force 0 0.8
vm2 force out2 0
vm3 force out3 0

.control
echo "ota_open: operating point"
op
let vout_op = v(out1)
let ibias_v = v(ib1)
let offset = (v(inp1) - v(inn1))*1e3
let idd_on = -i(vdd1)*1e6
let idd_off = -i(vdd3)*1e6
let vtop = v(vdd1) - 0.1
set vtop = "$&vtop"
echo "vout_op = $&vout_op"
echo "ibias_pin_v = $&ibias_v"
if abs(vout_op - 0.8) > 0.05
  echo "ERROR: the loop did not settle at its operating point"
end
echo "offset_mv = $&offset"
echo "idd_on_ua = $&idd_on"
echo "idd_off_ua = $&idd_off"

echo "ota_open: sink limit and disabled output"
dc vforce 0.45 1.2 0.05
let isink = i(vm2)*1e6
let ileak = abs(i(vm3))*1e9
let sink = vecmax(isink)
let sink_min = vecmin(isink)
let leak = vecmax(ileak)
echo "sink_ua = $&sink"
echo "sink_min_ua = $&sink_min"
echo "off_leak_na = $&leak"

echo "ota_open: loop gain"
ac dec 20 0.01 1g
let loop = -v(out1)/v(fb)
let ldb = db(loop)
let lph = 180/pi*cph(loop)
let ldb15 = db(1.5*loop)
let gain = ldb[0]
echo "gain_db = $&gain"

* Preset each measure, since a failed one keeps its old value
let ugf = -1
let phu = -1000
let ugf15 = -1
let phu15 = -1000
let hfpeak = 1000
meas ac ugf when ldb=0 fall=1
meas ac phu find lph when ldb=0 fall=1
meas ac ugf15 when ldb15=0 fall=1
meas ac phu15 find lph when ldb15=0 fall=1
meas ac hfpeak max ldb15 from=20e6 to=1e9
if ugf < 0 | ugf15 < 0 | phu < -900 | phu15 < -900 | hfpeak > 900
  echo "ERROR: a loop-gain measure failed"
end
let ugf_k = ugf/1e3
let pm = 180 + phu
let ugf15_k = ugf15/1e3
let pm15 = 180 + phu15
echo "ugf_khz = $&ugf_k"
echo "pm_deg = $&pm"
echo "ugf_beta15_khz = $&ugf15_k"
echo "pm_beta15_deg = $&pm15"
echo "loop_hf_peak_db = $&hfpeak"
set wr_singlescale
set wr_vecnames
wrdata ota_open_loop.txt ldb lph

* Sweep input common mode, output level and load current
* The value 9 stands for vdd - 0.1 V.
echo "ota_open: gain over the input and output range"
set gain_floor = 1000
foreach cm 1.0 1.5 9
  if $cm > 5
    alter vcm1 dc = $vtop
  else
    alter vcm1 dc = $cm
  end
  foreach vo 0.45 1.2
    alter vref dc = $vo
    foreach il -2u 2u
      alter iext dc = $il
      op
      let vo_op = v(out1)
      set vo_op = "$&vo_op"
      set vc_op = "$&v(inp1)"
      ac lin 1 0.01 0.01
      let gp = db(-v(out1)/v(fb))
      echo "range: vcm $vc_op vout $vo_op iload $il gain $&gp dB"
      if abs($vo_op - $vo) > 0.02
        echo "ERROR: the output missed its target"
        let gp = -1000
      end
      if gp < $gain_floor
        set gain_floor = "$&gp"
      end
    end
  end
end
echo "gain_min_db = $gain_floor"
* Print the run's processor time for make cpu
echo cpu: ngspice status
shell cat /proc/$$/stat
.endc
.end

Replica bias loop gain

.options method=gear reltol=1e-4

* Supplies and bias current
vsupply vdd 0 {vdd}
vchoke choke 0 {vdd}
vswitch switch_on 0 {vdd}
iin 0 ibias dc 100u

* Replica with the probe at the op-amp output
* Tian's two-run method (voltage run, then current run), exact for a single loop.
xcore ibias drive gate vbias vdd 0 replica
vprobe gate drive dc 0 ac 1
iprobe 0 drive dc 0 ac 0

* Baseband pins at their mean through 1 kOhm
vbb bbmean 0 dc 0.6
rbb0 bbmean bb0 1k
rbb1 bbmean bb1 1k
rbb2 bbmean bb2 1k
rbb3 bbmean bb3 1k
rbb4 bbmean bb4 1k
rbb5 bbmean bb5 1k
rbb6 bbmean bb6 1k
rbb7 bbmean bb7 1k

* Eight mixer cells with their switches held on
xmixer0 switch_on bb0 bb4 choke choke vbias 0 mixer
xmixer1 switch_on bb1 bb5 choke choke vbias 0 mixer
xmixer2 switch_on bb2 bb6 choke choke vbias 0 mixer
xmixer3 switch_on bb3 bb7 choke choke vbias 0 mixer
xmixer4 switch_on bb4 bb0 choke choke vbias 0 mixer
xmixer5 switch_on bb5 bb1 choke choke vbias 0 mixer
xmixer6 switch_on bb6 bb2 choke choke vbias 0 mixer
xmixer7 switch_on bb7 bb3 choke choke vbias 0 mixer

.control
set num_threads=1
save drive gate xcore.drain vbias vprobe#branch vsupply#branch vchoke#branch

* Operating point
echo "loop: operating point"
op
let supply = -i(vsupply)*1e6
let arm = -i(vchoke)/16*1e3
let bias = v(vbias)
set supply_ua = "$&supply"
set arm_ma = "$&arm"
set vbias_v = "$&bias"

* Voltage run, then current run
echo "loop: voltage injection run"
ac dec 20 1 10g
alter vprobe acmag=0
alter iprobe acmag=1
echo "loop: current injection run"
ac dec 20 1 10g

* Combine the two runs
let tv = -ac1.v(drive)/ac1.v(gate)
let iload = -i(vprobe)
let ti = (1 - iload)/iload
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let opamp = ac1.v(drive)/ac1.v(xcore.drain)
let opampdb = db(opamp)

* Crossover and phase margin
let fc = -1
let opugf = -1
meas ac fc when tdb=0 fall=1
meas ac opugf when opampdb=0 fall=1
if fc <= 0
  echo "loop: ERROR no unity-gain crossing found"
  quit 1
end
if abs(tph[0]) > 10
  echo "loop: ERROR loop gain is not negative feedback at low frequency"
  quit 1
end
let freq = real(frequency)
let beyond = (tdb + 1000)*(freq gt 1.05*fc) - 1000
if vecmax(beyond) >= 0
  echo "loop: ERROR loop gain crosses unity more than once"
  quit 1
end
let phc = -1000
meas ac phc find tph at=fc
if phc < -720
  echo "loop: ERROR phase at the crossing not found"
  quit 1
end
let pm = 180 + phc
let loopugf = fc/1e6
let loopgain = tdb[0]
let opgain = opampdb[0]
echo "pm_deg = $&pm"
echo "loop_ugf_mhz = $&loopugf"
echo "loop_gain_db = $&loopgain"
echo "opamp_gain_db = $&opgain"
if opugf > 0
  let opugfm = opugf/1e6
  echo "opamp_ugf_mhz = $&opugfm"
end
echo "supply_ua = $supply_ua"
echo "arm_ma = $arm_ma"
echo "vbias_v = $vbias_v"
.endc

.end

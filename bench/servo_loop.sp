Triode servo loop gain

.options method=gear reltol=1e-4

* Supply
vsupply vdd 0 {vdd}

* Servo with the probe at its output
* Tian's two-run method (voltage run, then current run), exact for a single loop.
xservo drive gate vdd 0 servo
vprobe gate drive dc 0 ac 1
iprobe 0 drive dc 0 ac 0

* Code 0, where the servo drives vdac through the switch tree
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vs0 s0 0 {vdd}
vs1 s1 0 {vdd}
vs2 s2 0 {vdd}
vs3 s3 0 {vdd}
vs4 s4 0 {vdd}
xdac d0 d1 d2 d3 d4 vdac drive vdd 0 dac
xcwvdac vdac 0 cparasitic c=50f ; the top cell's vdac line from the DAC

* Delay array on vdac, its phase inputs held
* The clock is stopped, so the divider's output stages hold ph0 to ph3 low and ph4 to ph7 high.
vhold_low hold_low 0 {vdd}
vhold_high hold_high 0 0
xmpd0 ph0 hold_low vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; divider-sized output stage
xmnd0 ph0 hold_low 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ; divider-sized output stage
xmpd1 ph1 hold_low vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; divider-sized output stage
xmnd1 ph1 hold_low 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ; divider-sized output stage
xmpd2 ph2 hold_low vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; divider-sized output stage
xmnd2 ph2 hold_low 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ; divider-sized output stage
xmpd3 ph3 hold_low vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; divider-sized output stage
xmnd3 ph3 hold_low 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ; divider-sized output stage
xmpd4 ph4 hold_high vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; divider-sized output stage
xmnd4 ph4 hold_high 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ; divider-sized output stage
xmpd5 ph5 hold_high vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; divider-sized output stage
xmnd5 ph5 hold_high 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ; divider-sized output stage
xmpd6 ph6 hold_high vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; divider-sized output stage
xmnd6 ph6 hold_high 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ; divider-sized output stage
xmpd7 ph7 hold_high vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; divider-sized output stage
xmnd7 ph7 hold_high 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ; divider-sized output stage
xarray ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdac s0 s1 s2 s3 s4 vdd 0 delay_array

.control
set num_threads=1
save drive gate vdac xservo.sense xservo.ref vprobe#branch vsupply#branch

* Operating point
echo "servo_loop: operating point"
op
let supply = -i(vsupply)*1e6
let gate_volts = v(drive)
let error_mv = (v(xservo.sense) - v(xservo.ref))*1e3
let drop_mv = (@vsupply[dc] - v(xservo.ref))*1e3
set supply_ua = "$&supply"
set gate_v = "$&gate_volts"
set error_mv = "$&error_mv"
set drop_mv = "$&drop_mv"

* Voltage run, then current run
echo "servo_loop: voltage injection run"
ac dec 20 1 10g
alter vprobe acmag=0
alter iprobe acmag=1
echo "servo_loop: current injection run"
ac dec 20 1 10g

* Combine the two runs
let tv = -ac1.v(drive)/ac1.v(gate)
let iload = -i(vprobe)
let ti = (1 - iload)/iload
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)

* Crossover and phase margin
let fc = -1
meas ac fc when tdb=0 fall=1
if fc <= 0
  echo "servo_loop: ERROR no unity-gain crossing found"
  quit 1
end
if abs(tph[0]) > 10
  echo "servo_loop: ERROR loop gain is not negative feedback at low frequency"
  quit 1
end
let freq = real(frequency)
let beyond = (tdb + 1000)*(freq gt 1.05*fc) - 1000
if vecmax(beyond) >= 0
  echo "servo_loop: ERROR loop gain crosses unity more than once"
  quit 1
end
let phc = -1000
meas ac phc find tph at=fc
if phc < -720
  echo "servo_loop: ERROR phase at the crossing not found"
  quit 1
end
let pm = 180 + phc
let loopugf = fc/1e6
let loopgain = tdb[0]
echo "pm_deg = $&pm"
echo "loop_ugf_mhz = $&loopugf"
echo "loop_gain_db = $&loopgain"
echo "supply_ua = $supply_ua"
echo "gate_v = $gate_v"
echo "error_mv = $error_mv"
echo "drop_mv = $drop_mv"
.endc

.end

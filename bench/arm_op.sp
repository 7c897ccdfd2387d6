Mixer arm operating point

.options method=gear reltol=1e-4

* Supplies and bias current
vsupply vdd 0 {vdd}
vswitch switch_on 0 {vdd}
iin 0 ibias dc 100u

* Replica as in the top cell
xrep ibias vgate vgate vbias vdd 0 replica

* Hold both drains where the mixer drains sit while they conduct at 0 dBm
vdrainp drainp 0 {vdd - 0.05}
vdrainn drainn 0 {vdd - 0.05}

* Gate swing in series with the bias, which draws no current at DC
vswing armbias vbias dc 0

* Baseband pins at their mean through 1 kOhm, the plus pin driven for the coupling division
vbbp bbsource 0 dc 0.6 ac 1
rbbp bbsource bbp 1k
vbbn bbmean 0 dc 0.6
rbbn bbmean bbn 1k

* One mixer cell with its switch held on
xarm switch_on bbp bbn drainp drainn armbias 0 mixer

.control
set num_threads=1
save vdd vbias xrep.drain xarm.gp bbp vdrainp#branch vsupply#branch

* Operating point
echo "arm_op: operating point"
op
let arm = -i(vdrainp)
let target = 20*1.35*100e-6
if arm <= 0
  echo "arm_op: ERROR the arm does not conduct"
  quit 1
end
let armma = arm*1e3
let errorpct = 100*(arm/target - 1)
let bias = v(vbias)
let gap = v(vdd) - v(xrep.drain)
let supply = -i(vsupply)*1e3
echo "arm_ma = $&armma"
echo "arm_error_pct = $&errorpct"
echo "vbias_v = $&bias"
echo "replica_gap_v = $&gap"
echo "replica_supply_ma = $&supply"

* Gate swing, for the fundamental that the post script takes
echo "arm_op: gate sweep"
dc vswing -0.25 0.25 0.002
let swept = -i(vdrainp)
wrdata arm_sweep.txt swept

* Coupling division at the baseband of an 800 MHz LO
echo "arm_op: coupling division"
ac lin 1 25meg 25meg
let divisiondb = real(db(v(xarm.gp)/v(bbp)))
if divisiondb >= 0
  echo "arm_op: ERROR the gate sees no coupling division"
  quit 1
end
echo "coupling_division_db = $&divisiondb"
.endc

.end

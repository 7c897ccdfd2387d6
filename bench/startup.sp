Replica bias start-up

.options method=gear reltol=1e-4

* Supplies and bias current ramp together
* The dc values give the operating point that the transient must reach.
vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vchoke choke 0 dc {vdd} pwl(0 0 1u {vdd})
vswitch switch_on 0 dc {vdd} pwl(0 0 1u {vdd})
iin 0 ibias dc 100u pwl(0 0 1u 100u)

xrep ibias vgate vgate vbias vdd 0 replica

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
save vbias vsupply#branch

* Operating point at full supply
echo "startup: operating point"
op
let bias = v(vbias)
let supply = -i(vsupply)
set vbias_op = "$&bias"
set supply_op = "$&supply"

* Ramp from zero, three times the settling limit
echo "startup: transient"
tran 20n 60u 0 50n

* Final value from the end of the window
let vfinal = -1
let vearlier = -1
let ifinal = -1
meas tran vfinal avg v(vbias) from=55u to=60u
meas tran vearlier avg v(vbias) from=45u to=50u
meas tran ifinal avg i(vsupply) from=55u to=60u
if vfinal <= 0
  echo "startup: ERROR final value not measured"
  quit 1
end
if abs(vearlier - vfinal) > 1e-3*vfinal
  echo "startup: ERROR vbias still drifts at the end of the window"
  quit 1
end

* Check that the block reached its operating point, not a stuck state
if abs(vfinal - $vbias_op) > 2e-3*$vbias_op
  echo "startup: ERROR vbias ends away from its operating point"
  quit 1
end
if abs(-ifinal - $supply_op) > 0.01*$supply_op
  echo "startup: ERROR supply current ends away from its operating point"
  quit 1
end

* Last time vbias leaves the 1 % band
let error = abs(v(vbias) - vfinal)/vfinal
let tsettle = -1
meas tran tsettle when error=0.01 cross=last
if tsettle <= 0
  echo "startup: ERROR settling time not measured"
  quit 1
end
let settle = tsettle*1e6
let vbiasfinal = vfinal
let supplyfinal = -ifinal*1e6
echo "settle_us = $&settle"
echo "vbias_final_v = $&vbiasfinal"
echo "supply_final_ua = $&supplyfinal"
.endc

.end

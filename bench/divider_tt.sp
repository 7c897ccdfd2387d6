Divider testbench

.param fclk=3.2e9
.param tedge=40p
.options method=gear reltol=1e-4

* supply the divider and its loads apart
VDD vdd 0 {vdd}
VLOAD vdd_load 0 {vdd}

* drive the clock through 50 Ohm
VCKP ckp_source 0 pulse(0 {vdd} {0.5/fclk} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
VCKN ckn_source 0 pulse({vdd} 0 {0.5/fclk} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
RCKP ckp_source ckp 50
RCKN ckn_source ckn 50
XCPINP ckp 0 cparasitic c=5f
XCPINN ckn 0 cparasitic c=5f

X1 ckp ckn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 divider

* load each phase with a delay unit input
XMPL0 load0 ph0 vdd_load vdd_load sg13_lv_pmos w=4u l=0.13u ng=2
XMNL0 load0 ph0 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XCL0 ph0 0 cparasitic c=10f
XMPL1 load1 ph1 vdd_load vdd_load sg13_lv_pmos w=4u l=0.13u ng=2
XMNL1 load1 ph1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XCL1 ph1 0 cparasitic c=10f
XMPL2 load2 ph2 vdd_load vdd_load sg13_lv_pmos w=4u l=0.13u ng=2
XMNL2 load2 ph2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XCL2 ph2 0 cparasitic c=10f
XMPL3 load3 ph3 vdd_load vdd_load sg13_lv_pmos w=4u l=0.13u ng=2
XMNL3 load3 ph3 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XCL3 ph3 0 cparasitic c=10f
XMPL4 load4 ph4 vdd_load vdd_load sg13_lv_pmos w=4u l=0.13u ng=2
XMNL4 load4 ph4 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XCL4 ph4 0 cparasitic c=10f
XMPL5 load5 ph5 vdd_load vdd_load sg13_lv_pmos w=4u l=0.13u ng=2
XMNL5 load5 ph5 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XCL5 ph5 0 cparasitic c=10f
XMPL6 load6 ph6 vdd_load vdd_load sg13_lv_pmos w=4u l=0.13u ng=2
XMNL6 load6 ph6 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XCL6 ph6 0 cparasitic c=10f
XMPL7 load7 ph7 vdd_load vdd_load sg13_lv_pmos w=4u l=0.13u ng=2
XMNL7 load7 ph7 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XCL7 ph7 0 cparasitic c=10f

* Start the ring in state 00 with the masters transparent. The operating point of a
* symmetric latch is metastable and a noiseless transient would not leave it.
.ic v(x1.slave1)=0 v(x1.slave1b)={vdd} v(x1.slave2)=0 v(x1.slave2b)={vdd}
.ic v(x1.master1)={vdd} v(x1.master1b)=0 v(x1.master2)=0 v(x1.master2b)={vdd}

.control
set num_threads=1
save v(vdd) i(VDD) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
save v(x1.ck) v(x1.ckb) v(x1.slave1) v(x1.master2)
let failed = 0

foreach mhz 3200 400
  echo "running the $mhz MHz clock"
  alterparam fclk={$mhz*1e6}
  reset

  * simulate 20 clock cycles and measure after the tenth
  * Skip ten cycles because the edges drift by about 0.1 ps after the defined start.
  * Limit the step to a twentieth of the clock period, so the cost follows the edges.
  let tclk = 1e-6/$mhz
  let tlo = 4*tclk
  let tstop = 20*tclk
  let tstart = 10*tclk
  let tmax = tclk/20
  tran 1p $&tstop 0 $&tmax

  * find the first rising ph0 edge in the window
  let vhalf = v(vdd)[0]/2
  let vlow = v(vdd)[0]/10
  let vhigh = v(vdd)[0]*0.9
  let tref = -1
  meas tran tref when v(ph0)=$&vhalf rise=1 td=$&tstart
  if tref < 0
    echo "ph0 never rises in the window"
    let failed = 1
    break
  end

  * check the division ratio
  let tnext = -1
  let tfrom = tref + tclk
  meas tran tnext when v(ph0)=$&vhalf rise=1 td=$&tfrom
  if tnext < 0
    echo "ph0 rises only once"
    let failed = 1
    break
  end
  let ratio = (tnext - tref)/tclk
  echo "ratio_{$mhz} = $&ratio"

  * measure spacing, duty and edges of every phase
  let skewmax = 0
  let dutymin = 100
  let dutymax = 0
  let risemax = 0
  let fallmax = 0
  foreach k 0 1 2 3 4 5 6 7
    let trise = -1
    let tfall = -1
    let t10 = -1
    let t90 = -1
    let u90 = -1
    let u10 = -1
    let tfrom = tref - tclk/8
    meas tran trise when v(ph$k)=$&vhalf rise=1 td=$&tfrom
    meas tran tfall when v(ph$k)=$&vhalf fall=1 td=$&trise
    meas tran t10 when v(ph$k)=$&vlow rise=1 td=$&tfrom
    meas tran t90 when v(ph$k)=$&vhigh rise=1 td=$&tfrom
    meas tran u90 when v(ph$k)=$&vhigh fall=1 td=$&trise
    meas tran u10 when v(ph$k)=$&vlow fall=1 td=$&trise
    if trise < 0 or tfall < trise or t10 < 0 or t90 < t10 or u90 < trise or u10 < u90
      echo "ph$k edges not found"
      let failed = 1
      break
    end
    let skew = (trise - tref - $k*tlo/8)*1e12
    let duty = (tfall - trise)/tlo*100
    let rise = (t90 - t10)*1e12
    let fall = (u10 - u90)*1e12
    echo "skew{$k}_{$mhz}_ps = $&skew"
    echo "duty{$k}_{$mhz}_pct = $&duty"
    if abs(skew) > skewmax
      let skewmax = abs(skew)
    end
    if duty < dutymin
      let dutymin = duty
    end
    if duty > dutymax
      let dutymax = duty
    end
    if rise > risemax
      let risemax = rise
    end
    if fall > fallmax
      let fallmax = fall
    end
  end
  if failed > 0
    break
  end
  echo "skew_max_{$mhz}_ps = $&skewmax"
  echo "duty_min_{$mhz}_pct = $&dutymin"
  echo "duty_max_{$mhz}_pct = $&dutymax"
  echo "rise_max_{$mhz}_ps = $&risemax"
  echo "fall_max_{$mhz}_ps = $&fallmax"

  * measure latch delays from the clock crossing
  let tslave = -1
  let tck = -1
  let tmaster = -1
  let tckb = -1
  meas tran tslave when v(x1.slave1)=$&vhalf rise=1 td=$&tstart
  let tfrom = tslave - tclk
  meas tran tck when v(x1.ck)=$&vhalf rise=1 td=$&tfrom
  meas tran tmaster when v(x1.master2)=$&vhalf rise=1 td=$&tslave
  let tfrom = tmaster - tclk
  meas tran tckb when v(x1.ckb)=$&vhalf rise=1 td=$&tfrom
  if tslave < 0 or tck < tslave - tclk or tck > tslave or tmaster < tslave or tckb < tmaster - tclk or tckb > tmaster
    echo "latch edges not found"
    let failed = 1
    break
  end
  let slave = (tslave - tck)*1e12
  let master = (tmaster - tckb)*1e12
  echo "latch_slave_{$mhz}_ps = $&slave"
  echo "latch_master_{$mhz}_ps = $&master"

  * average the divider supply current over two LO periods
  let idd = 0
  let tto = tstart + 2*tlo
  meas tran idd avg i(VDD) from=$&tstart to=$&tto
  if idd >= 0
    echo "supply current not measured"
    let failed = 1
    break
  end
  let power = -idd*v(vdd)[0]*1e3
  echo "power_{$mhz}_mw = $&power"
  rusage time
end

if failed > 0
  echo "divider testbench failed"
end
.endc

.end

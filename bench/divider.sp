Divider toggle range

.param fclk=400e6
.param tedge=40p

* Hold reltol at 1e-4. At the default the ring skipped a clock at 4.0 GHz at ss, 1.08 V, 85 C
* in the simulation alone, where 1e-4 and 1e-5 agree that it divides.
.options method=gear reltol=1e-4

* Supply the divider and its load apart
VDD vdd 0 {vdd}
VLOAD vdd_load 0 {vdd}

* Drive the clock through 50 Ohm
VCKP ckp_source 0 pulse(0 {vdd} {0.5/fclk} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
VCKN ckn_source 0 pulse({vdd} 0 {0.5/fclk} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
RCKP ckp_source ckp 50
RCKN ckn_source ckn 50
XCPINP ckp 0 cparasitic c=5f
XCPINN ckn 0 cparasitic c=5f

X1 ckp ckn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 divider

* Load each phase with a copy of the delay unit's input inverter
* The whole array and DAC as the load cost four times the run time and move the latch delay by 0.01 ps.
XMPL0 load0 ph0 vdd_load vdd_load sg13_lv_pmos w=5u l=0.18u ng=2 ; as the input inverter of delay_unit
XMNL0 load0 ph0 0 0 sg13_lv_nmos w=2.5u l=0.18u ng=1 ; as the input inverter of delay_unit
XCL0 ph0 0 cparasitic c=10f ; estimated wire to the array
XMPL1 load1 ph1 vdd_load vdd_load sg13_lv_pmos w=5u l=0.18u ng=2 ; as the input inverter of delay_unit
XMNL1 load1 ph1 0 0 sg13_lv_nmos w=2.5u l=0.18u ng=1 ; as the input inverter of delay_unit
XCL1 ph1 0 cparasitic c=10f ; estimated wire to the array
XMPL2 load2 ph2 vdd_load vdd_load sg13_lv_pmos w=5u l=0.18u ng=2 ; as the input inverter of delay_unit
XMNL2 load2 ph2 0 0 sg13_lv_nmos w=2.5u l=0.18u ng=1 ; as the input inverter of delay_unit
XCL2 ph2 0 cparasitic c=10f ; estimated wire to the array
XMPL3 load3 ph3 vdd_load vdd_load sg13_lv_pmos w=5u l=0.18u ng=2 ; as the input inverter of delay_unit
XMNL3 load3 ph3 0 0 sg13_lv_nmos w=2.5u l=0.18u ng=1 ; as the input inverter of delay_unit
XCL3 ph3 0 cparasitic c=10f ; estimated wire to the array
XMPL4 load4 ph4 vdd_load vdd_load sg13_lv_pmos w=5u l=0.18u ng=2 ; as the input inverter of delay_unit
XMNL4 load4 ph4 0 0 sg13_lv_nmos w=2.5u l=0.18u ng=1 ; as the input inverter of delay_unit
XCL4 ph4 0 cparasitic c=10f ; estimated wire to the array
XMPL5 load5 ph5 vdd_load vdd_load sg13_lv_pmos w=5u l=0.18u ng=2 ; as the input inverter of delay_unit
XMNL5 load5 ph5 0 0 sg13_lv_nmos w=2.5u l=0.18u ng=1 ; as the input inverter of delay_unit
XCL5 ph5 0 cparasitic c=10f ; estimated wire to the array
XMPL6 load6 ph6 vdd_load vdd_load sg13_lv_pmos w=5u l=0.18u ng=2 ; as the input inverter of delay_unit
XMNL6 load6 ph6 0 0 sg13_lv_nmos w=2.5u l=0.18u ng=1 ; as the input inverter of delay_unit
XCL6 ph6 0 cparasitic c=10f ; estimated wire to the array
XMPL7 load7 ph7 vdd_load vdd_load sg13_lv_pmos w=5u l=0.18u ng=2 ; as the input inverter of delay_unit
XMNL7 load7 ph7 0 0 sg13_lv_nmos w=2.5u l=0.18u ng=1 ; as the input inverter of delay_unit
XCL7 ph7 0 cparasitic c=10f ; estimated wire to the array

* Start the ring in state 00 with the masters transparent. The operating point of a
* symmetric latch is metastable and a noiseless transient would not leave it.
.ic v(x1.slave1)=0 v(x1.slave1b)={vdd} v(x1.slave2)=0 v(x1.slave2b)={vdd}
.ic v(x1.master1)={vdd} v(x1.master1b)=0 v(x1.master2)=0 v(x1.master2b)={vdd}

.control
set num_threads=1
save v(vdd) i(VDD) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
save v(x1.ck) v(x1.ckb) v(x1.slave1) v(x1.master2)
let fmax = 0
let good = 1
let supply = @VDD[dc]
let tedge = 40e-12

* Raise the clock until the ring stops dividing. 400 MHz is the bottom of the band
* and must divide too, so fmax reads zero if it fails there.
foreach mhz 400 3200 3600 4000 4400 4800
  echo "divider: clock at $mhz MHz"
  * set the clock period without a reset, which would reload the models
  let tclk = 1e-6/$mhz
  let tdelay = tclk/2
  let thigh = tclk/2 - tedge
  alter @VCKP[pulse] = [ 0 $&supply $&tdelay $&tedge $&tedge $&thigh $&tclk ]
  alter @VCKN[pulse] = [ $&supply 0 $&tdelay $&tedge $&tedge $&thigh $&tclk ]

  * run ten settling cycles and five LO periods
  let tlo = 4*tclk
  let tstart = 10*tclk
  let tstop = tstart + 5*tlo
  let tmax = tclk/20
  tran 1p $&tstop 0 $&tmax

  let vhalf = v(vdd)[0]/2
  let vlow = v(vdd)[0]/10
  let vhigh = v(vdd)[0]*0.9

  * find the first rising ph0 edge after settling
  let tref = -1
  meas tran tref when v(ph0)=$&vhalf rise=1 td=$&tstart
  if tref < tstart
    echo "divider: ph0 does not rise at $mhz MHz"
    let good = 0
  end

  * Check three LO periods of every phase: period, spacing, duty and full swing.
  * A quarter of the 45 degree spacing is allowed, far above the design's 1 ps.
  foreach k 0 1 2 3 4 5 6 7
    if good > 0
      let tfrom = tref + ($k - 0.5)*tlo/8
      let tto = tfrom + 3*tlo
      let rise1 = -1
      let rise2 = -1
      let rise3 = -1
      let fall1 = -1
      let fall2 = -1
      let fall3 = -1
      let vmax = -1
      let vmin = 10
      meas tran rise1 when v(ph$k)=$&vhalf rise=1 td=$&tfrom
      meas tran rise2 when v(ph$k)=$&vhalf rise=2 td=$&tfrom
      meas tran rise3 when v(ph$k)=$&vhalf rise=3 td=$&tfrom
      meas tran fall1 when v(ph$k)=$&vhalf fall=1 td=$&tfrom
      meas tran fall2 when v(ph$k)=$&vhalf fall=2 td=$&tfrom
      meas tran fall3 when v(ph$k)=$&vhalf fall=3 td=$&tfrom
      meas tran vmax max v(ph$k) from=$&tfrom to=$&tto
      meas tran vmin min v(ph$k) from=$&tfrom to=$&tto
      let skew = rise1 - tref - $k*tlo/8
      let period1 = rise2 - rise1
      let period2 = rise3 - rise2
      let duty1 = (fall1 - rise1)/tlo
      let duty2 = (fall2 - rise2)/tlo
      let duty3 = (fall3 - rise3)/tlo
      if rise1 < tfrom or rise3 > tto or abs(skew) > tlo/32
        echo "divider: ph$k is out of place at $mhz MHz"
        let good = 0
      end
      if abs(period1 - tlo) > 0.02*tlo or abs(period2 - tlo) > 0.02*tlo
        echo "divider: ph$k does not divide by four at $mhz MHz"
        let good = 0
      end
      if fall1 < rise1 or fall2 < rise2 or fall3 < rise3 or abs(duty1 - 0.5) > 0.1 or abs(duty2 - 0.5) > 0.1 or abs(duty3 - 0.5) > 0.1
        echo "divider: ph$k duty is off at $mhz MHz"
        let good = 0
      end
      if vmax < vhigh or vmin > vlow
        echo "divider: ph$k does not swing rail to rail at $mhz MHz"
        let good = 0
      end
    end
  end
  if good = 0
    break
  end
  let fmax = $mhz/1000

  * record latch delay and power at the top of the band
  if $mhz = 3200
    let tslave = -1
    let tck = -1
    let tmaster = -1
    let tckb = -1
    let idd = 0
    meas tran tslave when v(x1.slave1)=$&vhalf rise=1 td=$&tstart
    let tfrom = tslave - tclk
    meas tran tck when v(x1.ck)=$&vhalf rise=1 td=$&tfrom
    meas tran tmaster when v(x1.master2)=$&vhalf rise=1 td=$&tslave
    let tfrom = tmaster - tclk
    meas tran tckb when v(x1.ckb)=$&vhalf rise=1 td=$&tfrom
    let tto = tstart + 4*tlo
    meas tran idd avg i(VDD) from=$&tstart to=$&tto
    if tck < tslave - tclk or tck > tslave or tmaster < tslave or tckb < tmaster - tclk or tckb > tmaster or idd >= 0
      echo "divider: ERROR latch edges or supply current not measured at 3200 MHz"
      quit 1
    end
    let slave_ps = (tslave - tck)*1e12
    let master_ps = (tmaster - tckb)*1e12
    let power = -idd*v(vdd)[0]*1e3
    echo "latch_slave_3200_ps = $&slave_ps"
    echo "latch_master_3200_ps = $&master_ps"
    echo "power_3200_mw = $&power"
  end
end

echo "fmax_ghz = $&fmax"
rusage time
.endc

.end

delay_array rising-edge delay spread over the eight units

.options method=gear reltol=1e-4
.param tper=5n

* supplies
Vsupply vdd 0 {vdd}
Vdrive vdrive 0 {vdd}

* triode threshold reference
* The reference draws 150 nA so that its gate sits one threshold below vdd, and vdac is set from it.
Iref vref 0 150n
XMREF vref vref vdrive vdrive sg13_lv_pmos w=0.88u l=0.7u ng=1 ; one triode unit

* trim inputs
* Bank word 2 with vdac at half the reference (0.42 V) lies at the 100 MHz trim at typical, where the rising edge is slowest.
Vdac vdac 0 0
Vs0 s0 0 0
Vs1 s1 0 {vdd}
Vs2 s2 0 0
Vs3 s3 0 0
Vs4 s4 0 0

* phase drivers
* Each pulse is inverted by its driver, so ph_k rises k/8 of a period after ph0.
Vp0 pin0 0 pulse({vdd} 0 {0*tper/8} 40p 40p {tper/2-40p} {tper})
Vp1 pin1 0 pulse({vdd} 0 {1*tper/8} 40p 40p {tper/2-40p} {tper})
Vp2 pin2 0 pulse({vdd} 0 {2*tper/8} 40p 40p {tper/2-40p} {tper})
Vp3 pin3 0 pulse({vdd} 0 {3*tper/8} 40p 40p {tper/2-40p} {tper})
Vp4 pin4 0 pulse({vdd} 0 {4*tper/8} 40p 40p {tper/2-40p} {tper})
Vp5 pin5 0 pulse({vdd} 0 {5*tper/8} 40p 40p {tper/2-40p} {tper})
Vp6 pin6 0 pulse({vdd} 0 {6*tper/8} 40p 40p {tper/2-40p} {tper})
Vp7 pin7 0 pulse({vdd} 0 {7*tper/8} 40p 40p {tper/2-40p} {tper})
XMPD0 ph0 pin0 vdrive vdrive sg13_lv_pmos w=2u l=0.13u ng=2 ; divider-sized output stage
XMND0 ph0 pin0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ; divider-sized output stage
XMPD1 ph1 pin1 vdrive vdrive sg13_lv_pmos w=2u l=0.13u ng=2 ; divider-sized output stage
XMND1 ph1 pin1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ; divider-sized output stage
XMPD2 ph2 pin2 vdrive vdrive sg13_lv_pmos w=2u l=0.13u ng=2 ; divider-sized output stage
XMND2 ph2 pin2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ; divider-sized output stage
XMPD3 ph3 pin3 vdrive vdrive sg13_lv_pmos w=2u l=0.13u ng=2 ; divider-sized output stage
XMND3 ph3 pin3 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ; divider-sized output stage
XMPD4 ph4 pin4 vdrive vdrive sg13_lv_pmos w=2u l=0.13u ng=2 ; divider-sized output stage
XMND4 ph4 pin4 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ; divider-sized output stage
XMPD5 ph5 pin5 vdrive vdrive sg13_lv_pmos w=2u l=0.13u ng=2 ; divider-sized output stage
XMND5 ph5 pin5 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ; divider-sized output stage
XMPD6 ph6 pin6 vdrive vdrive sg13_lv_pmos w=2u l=0.13u ng=2 ; divider-sized output stage
XMND6 ph6 pin6 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ; divider-sized output stage
XMPD7 ph7 pin7 vdrive vdrive sg13_lv_pmos w=2u l=0.13u ng=2 ; divider-sized output stage
XMND7 ph7 pin7 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ; divider-sized output stage

* device under test
Xdut ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdac s0 s1 s2 s3 s4 vdd 0 delay_array

* mixer switch gates and wire
XMW0a 0 lo0 0 0 sg13_lv_nmos w=40u l=0.13u ng=20 ; plus arm switch
XMW0b 0 lo0 0 0 sg13_lv_nmos w=40u l=0.13u ng=20 ; minus arm switch
XCW0 lo0 0 cparasitic c=20f
XMW1a 0 lo1 0 0 sg13_lv_nmos w=40u l=0.13u ng=20 ; plus arm switch
XMW1b 0 lo1 0 0 sg13_lv_nmos w=40u l=0.13u ng=20 ; minus arm switch
XCW1 lo1 0 cparasitic c=20f
XMW2a 0 lo2 0 0 sg13_lv_nmos w=40u l=0.13u ng=20 ; plus arm switch
XMW2b 0 lo2 0 0 sg13_lv_nmos w=40u l=0.13u ng=20 ; minus arm switch
XCW2 lo2 0 cparasitic c=20f
XMW3a 0 lo3 0 0 sg13_lv_nmos w=40u l=0.13u ng=20 ; plus arm switch
XMW3b 0 lo3 0 0 sg13_lv_nmos w=40u l=0.13u ng=20 ; minus arm switch
XCW3 lo3 0 cparasitic c=20f
XMW4a 0 lo4 0 0 sg13_lv_nmos w=40u l=0.13u ng=20 ; plus arm switch
XMW4b 0 lo4 0 0 sg13_lv_nmos w=40u l=0.13u ng=20 ; minus arm switch
XCW4 lo4 0 cparasitic c=20f
XMW5a 0 lo5 0 0 sg13_lv_nmos w=40u l=0.13u ng=20 ; plus arm switch
XMW5b 0 lo5 0 0 sg13_lv_nmos w=40u l=0.13u ng=20 ; minus arm switch
XCW5 lo5 0 cparasitic c=20f
XMW6a 0 lo6 0 0 sg13_lv_nmos w=40u l=0.13u ng=20 ; plus arm switch
XMW6b 0 lo6 0 0 sg13_lv_nmos w=40u l=0.13u ng=20 ; minus arm switch
XCW6 lo6 0 cparasitic c=20f
XMW7a 0 lo7 0 0 sg13_lv_nmos w=40u l=0.13u ng=20 ; plus arm switch
XMW7b 0 lo7 0 0 sg13_lv_nmos w=40u l=0.13u ng=20 ; minus arm switch
XCW7 lo7 0 cparasitic c=20f

.control
set num_threads=1

* set vdac from the reference
op
let vsup = v(vdd)
let vd = 0.5*v(vref)
set vsup = "$&vsup"
echo "vdac = $&vd V"
alter vdac dc = $&vd
destroy all

* settle one period, measure the rising edges in the next
let per = 5e-9
let t0 = per
let tstop = 2.5*per
let tmax = per/500
tran 1p $&tstop 0 $&tmax
echo "transient done"

* take each unit's delay from ph rising to lo rising, checking every measure
let vhalf = $vsup/2
let delays = vector(8)
let good = 1
foreach k 0 1 2 3 4 5 6 7
  let tph = -1
  let tlo = -1
  meas tran tph when v(ph$k)=vhalf rise=1 td=$&t0
  if tph lt t0
    let good = 0
    echo "unit $k: no ph rise"
  else
    meas tran tlo when v(lo$k)=vhalf rise=1 td=$&tph
    if tlo le tph
      let good = 0
      echo "unit $k: no lo rise"
    else
      let delays[$k] = tlo - tph
      let dk = 1e12*(tlo - tph)
      echo "delay_unit$k = $&dk"
    end
  end
end

* report the spread only when every unit was measured
if good eq 1
  let spread = 1e12*(vecmax(delays) - vecmin(delays))
  echo "spread_ps = $&spread"
end
.endc

.end

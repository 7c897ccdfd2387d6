delay_array block testbench

.options method=gear reltol=1e-4
.param tper=1.25n

* supplies
Vsupply vdd 0 {vdd}
Vdrive vdrive 0 {vdd}

* triode threshold reference
* The reference draws 150 nA so that its gate sits one threshold below vdd and sets the top of the vdac range.
Iref vref 0 150n
XMREF vref vref vdrive vdrive sg13_lv_pmos w=0.44u l=0.5u ng=1 ; one triode unit

* trim inputs
Vdac vdac 0 0
Vs0 s0 0 {vdd}
Vs1 s1 0 {vdd}
Vs2 s2 0 {vdd}
Vs3 s3 0 {vdd}
Vs4 s4 0 {vdd}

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

* choose LO frequencies (MHz), bank words and DAC words
set frequencies = ( 800 100 )
set words = ( 31 0 )
set dacwords = ( 0 31 )

* read supply and vdac range
op
let vsup = v(vdd)
let vtop = 0.29*v(vref)
set vsup = "$&vsup"
set vtop = "$&vtop"
echo "vdac top at D = 31 is $vtop V"
destroy all

foreach freq $frequencies
  let per = 1e-6/$freq
  set per = "$&per"
  alterparam tper = $per
  reset
  destroy all

  foreach word $words

    * apply bank word
    let w = $word
    let b0 = (w - 2*floor(w/2))*$vsup
    let b1 = (floor(w/2) - 2*floor(w/4))*$vsup
    let b2 = (floor(w/4) - 2*floor(w/8))*$vsup
    let b3 = (floor(w/8) - 2*floor(w/16))*$vsup
    let b4 = (floor(w/16) - 2*floor(w/32))*$vsup
    alter vs0 dc = $&b0
    alter vs1 dc = $&b1
    alter vs2 dc = $&b2
    alter vs3 dc = $&b3
    alter vs4 dc = $&b4
    destroy all

    foreach dacword $dacwords
      set tag = "f{$freq}_s{$word}_d{$dacword}"

      * The ladder is graded, so only its two end points are exact here.
      let vd = $vtop*$dacword/31
      alter vdac dc = $&vd
      destroy all

      * run two periods to settle and two to measure
      let t0 = 2*$per
      let t1 = 4*$per
      let tmax = $per/100
      set t0 = "$&t0"
      set t1 = "$&t1"
      tran 1p $&t1 0 $&tmax
      echo "run $tag done"

      * count crossings of every phase in each measured period
      set tranplot = $curplot
      linearize v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7)
      let step = time[1] - time[0]
      let i0 = floor($t0/step + 0.5)
      let np = floor($per/step + 0.5)
      let good = 1
      let dutysum = 0
      let dutymin = 1
      let dutymax = 0
      foreach k 0 1 2 3 4 5 6 7
        let hi = v(lo$k) gt $vsup/2
        let n = length(hi)
        let edge = hi[1,n-1] - hi[0,n-2]
        foreach p 0 1
          let first = i0 + $p*np
          let last = first + np - 1
          let seg = edge[first,last]
          let up = seg gt 0.5
          let down = seg lt -0.5
          let rises = floor(mean(up)*length(up) + 0.5)
          let falls = floor(mean(down)*length(down) + 0.5)
          if rises ne 1
            let good = 0
          end
          if falls ne 1
            let good = 0
          end
        end
        let window = hi[i0+1,i0+2*np]
        let duty = mean(window)
        let dutysum = dutysum + duty
        if duty lt dutymin
          let dutymin = duty
        end
        if duty gt dutymax
          let dutymax = duty
        end
      end

      set good = "$&good"
      let dmean = 100*dutysum/8
      let dspread = 1e12*$per*(dutymax - dutymin)
      set dmean = "$&dmean"
      set dspread = "$&dspread"
      setplot $tranplot

      * measure edges and power, checking every measure
      set edgesok = 0
      if $good eq 1
        let t20 = -1
        let t80 = -1
        let t80f = -1
        let t20f = -1
        let ivdd = 1
        let v20 = 0.2*$vsup
        let v80 = 0.8*$vsup
        meas tran t20 when v(lo0)=v20 rise=1 td=$t0
        meas tran t80 when v(lo0)=v80 rise=1 td=$t0
        meas tran t80f when v(lo0)=v80 fall=1 td=$t0
        meas tran t20f when v(lo0)=v20 fall=1 td=$t0
        meas tran ivdd avg i(vsupply) from=$t0 to=$t1
        let rise = t80 - t20
        let fall = t20f - t80f
        let edgesok = 1
        if t20 lt 0
          let edgesok = 0
        end
        if t80f lt 0
          let edgesok = 0
        end
        if rise le 0
          let edgesok = 0
        end
        if fall le 0
          let edgesok = 0
        end
        if ivdd gt 0
          let edgesok = 0
        end
        let risep = 1e12*rise
        let fallp = 1e12*fall
        let power = -1e3*ivdd*$vsup
        set edgesok = "$&edgesok"
        set risep = "$&risep"
        set fallp = "$&fallp"
        set power = "$&power"
      end

      * report the point
      echo "pulses_{$tag} = $good"
      if $good eq 1
        echo "duty_{$tag}_pct = $dmean"
        echo "duty_spread_{$tag}_ps = $dspread"
      end
      if $edgesok eq 1
        echo "rise_{$tag}_ps = $risep"
        echo "fall_{$tag}_ps = $fallp"
        echo "power_{$tag}_mw = $power"
      end
      destroy all
    end
  end
end
.endc

.end

vdac settling after full-scale trim code changes

.options method=gear reltol=1e-4

* Supply
Vsupply vdd 0 {vdd}

* Trim pins
* Each pin is a rail-to-rail level with 300 ps edges. The control section sets
* each case's start and end levels, and every edge begins at 10 ns.
Vd0 d0 0 dc 0 pulse(0 0 10n 300p 300p 1 2)
Vd1 d1 0 dc 0 pulse(0 0 10n 300p 300p 1 2)
Vd2 d2 0 dc 0 pulse(0 0 10n 300p 300p 1 2)
Vd3 d3 0 dc 0 pulse(0 0 10n 300p 300p 1 2)
Vd4 d4 0 dc 0 pulse(0 0 10n 300p 300p 1 2)
Vs0 s0 0 dc 0 pulse(0 0 10n 300p 300p 1 2)
Vs1 s1 0 dc 0 pulse(0 0 10n 300p 300p 1 2)
Vs2 s2 0 dc 0 pulse(0 0 10n 300p 300p 1 2)
Vs3 s3 0 dc 0 pulse(0 0 10n 300p 300p 1 2)
Vs4 s4 0 dc 0 pulse(0 0 10n 300p 300p 1 2)

* Phase inputs
* The clock is stopped, so the divider's output stages hold ph0 to ph3 low and ph4 to ph7 high.
Vhold_low hold_low 0 {vdd}
Vhold_high hold_high 0 0
XMPD0 ph0 hold_low vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; divider-sized output stage
XMND0 ph0 hold_low 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ; divider-sized output stage
XMPD1 ph1 hold_low vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; divider-sized output stage
XMND1 ph1 hold_low 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ; divider-sized output stage
XMPD2 ph2 hold_low vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; divider-sized output stage
XMND2 ph2 hold_low 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ; divider-sized output stage
XMPD3 ph3 hold_low vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; divider-sized output stage
XMND3 ph3 hold_low 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ; divider-sized output stage
XMPD4 ph4 hold_high vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; divider-sized output stage
XMND4 ph4 hold_high 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ; divider-sized output stage
XMPD5 ph5 hold_high vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; divider-sized output stage
XMND5 ph5 hold_high 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ; divider-sized output stage
XMPD6 ph6 hold_high vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; divider-sized output stage
XMND6 ph6 hold_high 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ; divider-sized output stage
XMPD7 ph7 hold_high vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; divider-sized output stage
XMND7 ph7 hold_high 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ; divider-sized output stage

* DAC and delay array, wired as in the top cell
* The extracted array carries the strap along its units, and the line from the DAC is the top cell's
Xdac d0 d1 d2 d3 d4 vdac vservo vdd 0 dac
Xservo vservo vservo vdd 0 servo
XCwvdac vdac 0 cparasitic c=50f ; the top cell's vdac line from the DAC
Xarray ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdac s0 s1 s2 s3 s4 vdd 0 delay_array

* Mixer switch gates and LO wire
XMW0a 0 lo0 0 0 sg13_lv_nmos w=40u l=0.13u ng=20 ; plus arm switch
XMW0b 0 lo0 0 0 sg13_lv_nmos w=40u l=0.13u ng=20 ; minus arm switch
XCW0 lo0 0 cparasitic c=20f ; the top cell's 100 um LO line
XMW1a 0 lo1 0 0 sg13_lv_nmos w=40u l=0.13u ng=20 ; plus arm switch
XMW1b 0 lo1 0 0 sg13_lv_nmos w=40u l=0.13u ng=20 ; minus arm switch
XCW1 lo1 0 cparasitic c=20f ; the top cell's 100 um LO line
XMW2a 0 lo2 0 0 sg13_lv_nmos w=40u l=0.13u ng=20 ; plus arm switch
XMW2b 0 lo2 0 0 sg13_lv_nmos w=40u l=0.13u ng=20 ; minus arm switch
XCW2 lo2 0 cparasitic c=20f ; the top cell's 100 um LO line
XMW3a 0 lo3 0 0 sg13_lv_nmos w=40u l=0.13u ng=20 ; plus arm switch
XMW3b 0 lo3 0 0 sg13_lv_nmos w=40u l=0.13u ng=20 ; minus arm switch
XCW3 lo3 0 cparasitic c=20f ; the top cell's 100 um LO line
XMW4a 0 lo4 0 0 sg13_lv_nmos w=40u l=0.13u ng=20 ; plus arm switch
XMW4b 0 lo4 0 0 sg13_lv_nmos w=40u l=0.13u ng=20 ; minus arm switch
XCW4 lo4 0 cparasitic c=20f ; the top cell's 100 um LO line
XMW5a 0 lo5 0 0 sg13_lv_nmos w=40u l=0.13u ng=20 ; plus arm switch
XMW5b 0 lo5 0 0 sg13_lv_nmos w=40u l=0.13u ng=20 ; minus arm switch
XCW5 lo5 0 cparasitic c=20f ; the top cell's 100 um LO line
XMW6a 0 lo6 0 0 sg13_lv_nmos w=40u l=0.13u ng=20 ; plus arm switch
XMW6b 0 lo6 0 0 sg13_lv_nmos w=40u l=0.13u ng=20 ; minus arm switch
XCW6 lo6 0 cparasitic c=20f ; the top cell's 100 um LO line
XMW7a 0 lo7 0 0 sg13_lv_nmos w=40u l=0.13u ng=20 ; plus arm switch
XMW7b 0 lo7 0 0 sg13_lv_nmos w=40u l=0.13u ng=20 ; minus arm switch
XCW7 lo7 0 cparasitic c=20f ; the top cell's 100 um LO line

.control
set num_threads=1
save v(vdac) v(vdd)

* Start code, end code and the end code's D neighbour of each case, as bank word S and DAC word D
* Bank words 16 and 15 differ in every s bit, so the boundary case switches all of them.
set cases = ( up down bank )
set from_word = ( 16 16 16 )
set from_dac = ( 0 31 31 )
set to_word = ( 16 16 15 )
set to_dac = ( 31 0 0 )
set neighbour_dac = ( 30 1 1 )
set edge_mid = 10.15e-9
set stop = 4e-6
set good = 1

* Read the supply
op
let supply = v(vdd)
set supply = "$&supply"

* Run each case
set index = 0
set worst = 0
foreach case $cases
  let next = $index + 1
  set index = "$&next"
  echo "vdac_settle: case $case, S $from_word[$index] D $from_dac[$index] to S $to_word[$index] D $to_dac[$index]"

  * DAC voltage of the start code, the end code and its neighbour, from the operating point
  foreach role 0 1 2
    if $role = 0
      let word = $from_word[$index]
      let dac = $from_dac[$index]
    end
    if $role = 1
      let word = $to_word[$index]
      let dac = $to_dac[$index]
    end
    if $role = 2
      let word = $to_word[$index]
      let dac = $neighbour_dac[$index]
    end
    foreach k 0 1 2 3 4
      let level = $supply*(floor(word/2^$k) - 2*floor(word/2^($k+1)))
      alter vs$k dc = $&level
      let level = $supply*(floor(dac/2^$k) - 2*floor(dac/2^($k+1)))
      alter vd$k dc = $&level
    end
    op

    * keep the value in the constant plot, which later analyses still see
    set reached = $curplot
    setplot const
    let volts$role = {$reached}.vdac
  end

  * step every pin from the start code to the end code
  let from_word = $from_word[$index]
  let from_dac = $from_dac[$index]
  let to_word = $to_word[$index]
  let to_dac = $to_dac[$index]
  foreach k 0 1 2 3 4
    let start = $supply*(floor(from_word/2^$k) - 2*floor(from_word/2^($k+1)))
    let end = $supply*(floor(to_word/2^$k) - 2*floor(to_word/2^($k+1)))
    alter @vs{$k}[pulse] = [ $&start $&end 10n 300p 300p 1 2 ]
    let start = $supply*(floor(from_dac/2^$k) - 2*floor(from_dac/2^($k+1)))
    let end = $supply*(floor(to_dac/2^$k) - 2*floor(to_dac/2^($k+1)))
    alter @vd{$k}[pulse] = [ $&start $&end 10n 300p 300p 1 2 ]
  end
  tran 1n $stop 0 2n

  * compare with a tenth of the end code's step
  let step = abs(volts1 - volts2)
  let band = step/10
  let error = abs(v(vdac) - volts1)
  let last = length(error) - 1

  * check both ends against the operating points
  * Each end must lie within a fifth of the band, so the run is long enough for its final value to be final.
  if step <= 0
    echo "vdac_settle: ERROR case $case has no DAC step at its end code"
    set good = 0
  end
  if abs(v(vdac)[0] - volts0) > step/50
    echo "vdac_settle: ERROR case $case does not start at its code's operating point"
    set good = 0
  end
  if error[last] > step/50
    echo "vdac_settle: ERROR case $case has not settled by the end of the run"
    set good = 0
  end

  * find the last crossings of the band and of one whole step
  * The time from one step to a tenth of a step gives the time constant of the tail.
  let band_exit_s = -1
  let step_exit_s = -1
  meas tran band_exit_s when error=$&band cross=last
  meas tran step_exit_s when error=$&step cross=last
  if band_exit_s <= $edge_mid or step_exit_s <= $edge_mid or step_exit_s >= band_exit_s
    echo "vdac_settle: ERROR case $case has no settling edge"
    set good = 0
  else
    let settle_ns = (band_exit_s - $edge_mid)*1e9
    let tau_ns = (band_exit_s - step_exit_s)*1e9/ln(10)
    let step_mv = step*1e3
    let swing_mv = abs(volts1 - volts0)*1e3
    echo "settle_{$case}_ns = $&settle_ns"
    echo "tau_{$case}_ns = $&tau_ns"
    echo "step_{$case}_mv = $&step_mv"
    echo "swing_{$case}_mv = $&swing_mv"
    if settle_ns > $worst
      set worst = "$&settle_ns"
    end
  end
end

* Report the worst case only when every case was measured
if $good = 1
  echo "settle_ns = $worst"
else
  quit 1
end
.endc

.end

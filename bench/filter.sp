Output filter pole against its code

* The clock is held, so one divider state keeps four of the eight cells switched on,
* and the output nodes carry the mixer drains as in operation.
.include design/aitlo8.sp

* Supply and bias
Vdd vdd 0 {vdd}
Ibias 0 ibias 100u

* Clock held low
Vckp ckp_source 0 0
Vckn ckn_source 0 {vdd}
Rckp ckp_source ckp 50
Rckn ckn_source ckn 50

* Baseband pins at their mean through 1 kOhm
Vbbmean bbmean 0 {vdd/2}
Rbb0 bbmean bb0 1k
Rbb1 bbmean bb1 1k
Rbb2 bbmean bb2 1k
Rbb3 bbmean bb3 1k
Rbb4 bbmean bb4 1k
Rbb5 bbmean bb5 1k
Rbb6 bbmean bb6 1k
Rbb7 bbmean bb7 1k

* Trim code of the 400 MHz band, filter code set by the sweep
Vs0 s0 0 0
Vs1 s1 0 0
Vs2 s2 0 {vdd}
Vs3 s3 0 {vdd}
Vs4 s4 0 0
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vf0 f0 0 0
Vf1 f1 0 0
Vf2 f2 0 0
Vf3 f3 0 0
Vf4 f4 0 0

* Load: 50 Ohm and a Q = 20 choke to vdd on each side
Rloadp vdd outp 50
Lchokep vdd outp 470n
Rchokep vdd outp 23.6k
Rloadn vdd outn 50
Lchoken vdd outn 470n
Rchoken vdd outn 23.6k

* Differential test current into the outputs
Itest outn outp dc 0 ac 1

Xtop bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 ckp ckn ibias s0 s1 s2 s3 s4 d0 d1 d2 d3 d4
+ f0 f1 f2 f3 f4 outp outn vdd 0 aitlo8

* Start the latch ring on its cycle
.nodeset v(xtop.xdivider.master1)={vdd} v(xtop.xdivider.master1b)=0 v(xtop.xdivider.slave1)=0
+ v(xtop.xdivider.slave1b)={vdd} v(xtop.xdivider.master2)=0 v(xtop.xdivider.master2b)={vdd}
+ v(xtop.xdivider.slave2)=0 v(xtop.xdivider.slave2b)={vdd}

.control
set num_threads=1
save outp outn xtop.lo0 xtop.lo1 xtop.lo2 xtop.lo3 xtop.lo4 xtop.lo5 xtop.lo6 xtop.lo7
set lchoke = 470e-9
set rload = 50

* Check the frozen state
* The operating point may leave the ring on its metastable point, with cells 1, 3, 5 and 7 on.
* The output capacitance depends on how many cells conduct, not which, so four is all that is asked.
op
let cells_on = (v(xtop.lo0) gt 0.6) + (v(xtop.lo1) gt 0.6) + (v(xtop.lo2) gt 0.6) + (v(xtop.lo3) gt 0.6)
+ + (v(xtop.lo4) gt 0.6) + (v(xtop.lo5) gt 0.6) + (v(xtop.lo6) gt 0.6) + (v(xtop.lo7) gt 0.6)
set cells = "$&cells_on"
if cells_on <> 4
  echo "filter: ERROR the frozen state has $cells cells on, not four"
  quit 1
end
echo "cells_on = $cells"

* Sweep the band codes of the design's table
* The capacitance of one side is read at fLO from its admittance, less the choke.
* The relative attenuation at 7 fLO is what the filter adds to HD7.
foreach band 100 200 400 800
  if $band = 100
    set code = ( 0 0 1 1 1 )
  end
  if $band = 200
    set code = ( 1 1 1 1 0 )
  end
  if $band = 400
    set code = ( 1 0 1 0 0 )
  end
  if $band = 800
    set code = ( 0 1 0 0 0 )
  end
  echo "filter: $band MHz band, f[0:4] = $code"

  * set the capacitor enables
  set bit = 0
  foreach level $code
    let volts = $level*@Vdd[dc]
    alter Vf$bit dc = $&volts
    let next = $bit + 1
    set bit = "$&next"
  end

  * run fLO to 7 fLO
  let fstart = $band*1e6
  let fstop = 7*fstart
  ac lin 7 $&fstart $&fstop

  * read the first and last points
  let zside = v(outp,outn)/2
  let omega = 2*pi*real(frequency)
  let cside = (imag(1/zside) + 1/(omega*$lchoke))/omega
  let ratio = 1/(2*pi*$rload*cside[0])/real(frequency[0])
  let rel7 = db(mag(zside[0])/mag(zside[6]))
  if cside[0] <= 0 or ratio > 10
    echo "filter: ERROR no capacitance read at $band MHz"
    quit 1
  end
  let cpf = cside[0]*1e12
  echo "cap_{$band}_pf = $&cpf"
  echo "pole_{$band}_ratio = $&ratio"
  echo "rel7_{$band}_db = $&rel7"
end
.endc

.end

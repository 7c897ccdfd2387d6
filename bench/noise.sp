aitlo8 output noise with the LO frozen

* The clock is held, so one divider state keeps four of the eight cells switched on.
* The noise is read at fLO + 35 MHz for a 400 MHz LO and referred to a 0 dBm carrier.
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
Vbbmean bbmean 0 dc {vdd/2} ac 1
Rbb0 bbmean bb0 1k
Rbb1 bbmean bb1 1k
Rbb2 bbmean bb2 1k
Rbb3 bbmean bb3 1k
Rbb4 bbmean bb4 1k
Rbb5 bbmean bb5 1k
Rbb6 bbmean bb6 1k
Rbb7 bbmean bb7 1k

* Trim and filter codes of the 400 MHz band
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
Vf0 f0 0 {vdd}
Vf1 f1 0 0
Vf2 f2 0 {vdd}
Vf3 f3 0 0
Vf4 f4 0 0

* Load: 50 Ohm and a Q = 20 choke to vdd on each side
Rloadp vdd outp 50
Lchokep vdd outp 470n
Rchokep vdd outp 23.6k
Rloadn vdd outn 50
Lchoken vdd outn 470n
Rchoken vdd outn 23.6k

Xtop bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 ckp ckn ibias s0 s1 s2 s3 s4 d0 d1 d2 d3 d4
+ f0 f1 f2 f3 f4 outp outn vdd 0 aitlo8

* Start the latch ring on its cycle
.nodeset v(xtop.xdivider.master1)={vdd} v(xtop.xdivider.master1b)=0 v(xtop.xdivider.slave1)=0
+ v(xtop.xdivider.slave1b)={vdd} v(xtop.xdivider.master2)=0 v(xtop.xdivider.master2b)={vdd}
+ v(xtop.xdivider.slave2)=0 v(xtop.xdivider.slave2b)={vdd}

* Resistor noise check against an ideal resistor of the same value
Ichk 0 chk dc 1u ac 1
XRchk chk 0 0 rhigh w=0.5u l=100u
Iideal 0 ideal dc 1u ac 1
Rideal ideal 0 100k

.control
set num_threads=1

* Find the frozen state and check it
op
let cells_on = (v(xtop.lo0) gt 0.6) + (v(xtop.lo1) gt 0.6) + (v(xtop.lo2) gt 0.6) + (v(xtop.lo3) gt 0.6)
+ + (v(xtop.lo4) gt 0.6) + (v(xtop.lo5) gt 0.6) + (v(xtop.lo6) gt 0.6) + (v(xtop.lo7) gt 0.6)
set cells = "$&cells_on"
if cells_on <> 4
  echo "noise: ERROR the frozen state has $cells cells on, not four"
  quit 1
end
let rchk = v(chk)/1e-6
alter Rideal = $&rchk

* Check that the kit resistor makes thermal noise
noise v(chk) Ichk lin 1 35e6 35e6
let kit = onoise_spectrum^2
set kit_density = "$&kit"
noise v(ideal) Iideal lin 1 35e6 35e6
let ratio = $kit_density/onoise_spectrum^2
set resistor_ratio = "$&ratio"

* Output noise at fLO + 35 MHz
noise v(outp,outn) Vbbmean lin 1 435e6 435e6
let density = onoise_spectrum^2/100
if density <= 0
  echo "noise: ERROR no output noise"
  quit 1
end
let noise_dbchz = 10*log10(density/1e-3)
echo "noise_dbchz = $&noise_dbchz"
echo "resistor_noise_ratio = $resistor_ratio"
echo "cells_on = $cells"
.endc
.end

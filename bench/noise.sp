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

* Trim and filter codes of the 400 MHz band, bank word 12 and DAC word 10 of the tt trim
Vs0 s0 0 0
Vs1 s1 0 0
Vs2 s2 0 {vdd}
Vs3 s3 0 {vdd}
Vs4 s4 0 0
Vd0 d0 0 0
Vd1 d1 0 {vdd}
Vd2 d2 0 0
Vd3 d3 0 {vdd}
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

* Start the latch ring on its cycle, cells 4 to 7 conducting as in the whole-circuit benches
.ic v(xtop.xdivider.master1)={vdd} v(xtop.xdivider.master1b)=0 v(xtop.xdivider.slave1)=0
+ v(xtop.xdivider.slave1b)={vdd} v(xtop.xdivider.master2)=0 v(xtop.xdivider.master2b)={vdd}
+ v(xtop.xdivider.slave2)=0 v(xtop.xdivider.slave2b)={vdd}

* Resistor noise check against an ideal resistor of the same value
Ichk 0 chk dc 1u ac 1
XRchk chk 0 0 rhigh w=0.5u l=100u
Iideal 0 ideal dc 1u ac 1
Rideal ideal 0 100k

.control
set num_threads=1

* Check that the kit resistor makes thermal noise
op
let rchk = v(chk)/1e-6
alter Rideal = $&rchk
noise v(chk) Ichk lin 1 35e6 35e6
let kit = onoise_spectrum^2
set kit_density = "$&kit"
noise v(ideal) Iideal lin 1 35e6 35e6
let ratio = $kit_density/onoise_spectrum^2
set resistor_ratio = "$&ratio"

* Take later operating points from a transient
* Iteration and gmin and source stepping are skipped, and a 20 us transient from the .ic state
* stands in, because gmin stepping lands on the ring's metastable point. There cells 1, 3, 5 and 7
* conduct, and the noise of the baseband sources cancels at the output. 20 us settles the replica
* loop and the 0.5 us gate networks to tens of microvolts.
optran 0 0 0 5n 20u 0

* Find the frozen state and check it
op
let half = v(vdd)/2
let lo_high = vector(8)
let lo_high[0] = v(xtop.lo0) gt half
let lo_high[1] = v(xtop.lo1) gt half
let lo_high[2] = v(xtop.lo2) gt half
let lo_high[3] = v(xtop.lo3) gt half
let lo_high[4] = v(xtop.lo4) gt half
let lo_high[5] = v(xtop.lo5) gt half
let lo_high[6] = v(xtop.lo6) gt half
let lo_high[7] = v(xtop.lo7) gt half
let cells_on = lo_high[0] + lo_high[1] + lo_high[2] + lo_high[3] + lo_high[4] + lo_high[5] + lo_high[6] + lo_high[7]
let cycle_cells = lo_high[4] + lo_high[5] + lo_high[6] + lo_high[7]
set cells = "$&cells_on"
if cells_on <> 4 or cycle_cells <> 4
  echo "noise: ERROR cells conducting (1 = on, cells 0 to 7): $&lo_high, not cells 4 to 7"
  quit 1
end

* Check that the gate networks have settled on vbias
let gate_gap = vector(16)
let gate_gap[0] = abs(v(xtop.xmixer0.gp) - v(xtop.vbias))
let gate_gap[1] = abs(v(xtop.xmixer0.gn) - v(xtop.vbias))
let gate_gap[2] = abs(v(xtop.xmixer1.gp) - v(xtop.vbias))
let gate_gap[3] = abs(v(xtop.xmixer1.gn) - v(xtop.vbias))
let gate_gap[4] = abs(v(xtop.xmixer2.gp) - v(xtop.vbias))
let gate_gap[5] = abs(v(xtop.xmixer2.gn) - v(xtop.vbias))
let gate_gap[6] = abs(v(xtop.xmixer3.gp) - v(xtop.vbias))
let gate_gap[7] = abs(v(xtop.xmixer3.gn) - v(xtop.vbias))
let gate_gap[8] = abs(v(xtop.xmixer4.gp) - v(xtop.vbias))
let gate_gap[9] = abs(v(xtop.xmixer4.gn) - v(xtop.vbias))
let gate_gap[10] = abs(v(xtop.xmixer5.gp) - v(xtop.vbias))
let gate_gap[11] = abs(v(xtop.xmixer5.gn) - v(xtop.vbias))
let gate_gap[12] = abs(v(xtop.xmixer6.gp) - v(xtop.vbias))
let gate_gap[13] = abs(v(xtop.xmixer6.gn) - v(xtop.vbias))
let gate_gap[14] = abs(v(xtop.xmixer7.gp) - v(xtop.vbias))
let gate_gap[15] = abs(v(xtop.xmixer7.gn) - v(xtop.vbias))
let gate_gap_mv = 1e3*vecmax(gate_gap)
if gate_gap_mv > 0.5
  echo "noise: ERROR a mixer gate sits $&gate_gap_mv mV from vbias, so the transient has not settled"
  quit 1
end
set gap_mv = "$&gate_gap_mv"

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
echo "gate_gap_mv = $gap_mv"
.endc
.end

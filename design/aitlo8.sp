* aitlo8 top cell

.subckt aitlo8 bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 ckp ckn ibias s0 s1 s2 s3 s4 d0 d1 d2 d3 d4
+ f0 f1 f2 f3 f4 outp outn vdd vss

* LO generation
Xdivider ckp ckn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss divider
Xdelay ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdac s0 s1 s2 s3 s4 vdd vss delay_array
Xdac d0 d1 d2 d3 d4 vdac vservo vdd vss dac
Xservo vservo vservo vdd vss servo

* Bias
Xreplica ibias vgate vgate vbias vdd vss replica

* Mixer cells, cell k takes bb_k on its plus arm and bb_(k+4) on its minus arm
Xmixer0 lo0 bb0 bb4 outp outn vbias vss mixer
Xmixer1 lo1 bb1 bb5 outp outn vbias vss mixer
Xmixer2 lo2 bb2 bb6 outp outn vbias vss mixer
Xmixer3 lo3 bb3 bb7 outp outn vbias vss mixer
Xmixer4 lo4 bb4 bb0 outp outn vbias vss mixer
Xmixer5 lo5 bb5 bb1 outp outn vbias vss mixer
Xmixer6 lo6 bb6 bb2 outp outn vbias vss mixer
Xmixer7 lo7 bb7 bb3 outp outn vbias vss mixer

* Output filter
Xfilter outp outn f0 f1 f2 f3 f4 vss filter

* Wire loads
XCwlo0 lo0 vss cparasitic c=20f ; 100 um of LO line to the cell
XCwlo1 lo1 vss cparasitic c=20f ; as lo0
XCwlo2 lo2 vss cparasitic c=20f ; as lo0
XCwlo3 lo3 vss cparasitic c=20f ; as lo0
XCwlo4 lo4 vss cparasitic c=20f ; as lo0
XCwlo5 lo5 vss cparasitic c=20f ; as lo0
XCwlo6 lo6 vss cparasitic c=20f ; as lo0
XCwlo7 lo7 vss cparasitic c=20f ; as lo0
XCwoutp outp vss cparasitic c=100f ; output bus past eight cells and the bank
XCwoutn outn vss cparasitic c=100f ; as outp
XCwvdac vdac vss cparasitic c=50f ; 250 um of vdac line from the DAC to the array

.ends aitlo8

* Replica bias loop

* The top cell joins drive and gate, and the loop bench opens that join.
.subckt replica ibias drive gate vbias vdd vss

* Mirror ibias
* Every copy is a two-device stack with both gates on ibias. The wide upper device shields the lower one,
* so the copy no longer follows the drain voltage, which moved the single devices by -1.7 % to +1.8 %.
xnbias bmid ibias vss vss sg13_lv_nmos w=10u l=4u ng=10 ; ten 10 uA units, 4 um long
xnbiasc ibias ibias bmid vss sg13_lv_nmos w=80u l=1u ng=10 ; shield, eight times the lower W/L
xnref rmid ibias vss vss sg13_lv_nmos w=10u l=4u ng=10 ; 1:1 copy of ibias into the PMOS reference
xnrefc pgate ibias rmid vss sg13_lv_nmos w=80u l=1u ng=10 ; as xnbiasc
xnshift smid ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 ; one unit, 10 uA through the level shift
xnshiftc cbias ibias smid vss sg13_lv_nmos w=8u l=1u ng=1 ; as xnbiasc, one unit
xntail tmid ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 ; one unit, 10 uA op-amp tail
xntailc tail ibias tmid vss sg13_lv_nmos w=8u l=1u ng=1 ; as xnbiasc, one unit

* Hold the reference drain at the replica drain level
* 0.15 V is at the edge of saturation, so xpref runs at the same drain voltage as xpout to keep K exact.
xpref xref pgate vdd vdd sg13_lv_pmos w=120u l=0.5u ng=20 ; twenty 5 uA units in moderate inversion
xpcas pgate cbias xref vdd sg13_lv_pmos w=60u l=0.5u ng=10 ; 10 uA a finger, the density of xpshift
xpshift cbias cbias shift vdd sg13_lv_pmos w=6u l=0.5u ng=1 ; one finger at 10 uA, matches xpcas
xrshift vdd shift vss rppd w=1u l=61u ; 15.8 kOhm at 10 uA, less the xpcas to xpshift VSG step, sets the 0.15 V gap

* Feed the replica arm
* While they conduct at 0 dBm the mixer drains sit near vdd - 0.05 V, 0.1 V above the replica drain, and draw
* 2.0 % more current there, so xpout is made that much narrower than 27 reference units.
xpout drain pgate vdd vdd sg13_lv_pmos w=158.7u l=0.5u ng=27 ; 27 fingers of 5.88 um, K = 1.35 at the mixer drain
xngm drain gate source vss sg13_lv_nmos w=5u l=0.2u ng=1 ; one 5 um finger of the mixer gm device, M = 20
xnsw source vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; one finger of the mixer switch, held on

* Folded-cascode first stage
* The inputs sit 0.15 V below vdd, so a PMOS mirror load would push the NMOS pair into triode.
xn1 fold1 xref tail vss sg13_lv_nmos w=4u l=1u ng=1 ; gm near 85 uS at 5 uA, sets the bandwidth with xcc
xn2 fold2 drain tail vss sg13_lv_nmos w=4u l=1u ng=1 ; matches xn1
xpf1 fold1 pgate vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 ; two mirror units, 10 uA
xpf2 fold2 pgate vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 ; two mirror units, 10 uA
xpc1 mirror cbias fold1 vdd sg13_lv_pmos w=3u l=0.5u ng=1 ; 5 uA at the density of xpcas
xpc2 stage1 cbias fold2 vdd sg13_lv_pmos w=3u l=0.5u ng=1 ; 5 uA at the density of xpcas
xnm1 mirror mirror vss vss sg13_lv_nmos w=1u l=1u ng=1 ; 5 uA, sets the output stage gate level
xnm2 stage1 mirror vss vss sg13_lv_nmos w=1u l=1u ng=1 ; matches xnm1

* Output stage
xn6 drive stage1 vss vss sg13_lv_nmos w=8u l=1u ng=8 ; eight times xnm1 for no systematic offset
xp7 drive pgate vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8 ; eight mirror units, about 45 uA
xrz stage1 comp vss rppd w=1u l=9u ; 2.4 kOhm, near 1/gm of xn6 to cancel the right-half-plane zero
xcc comp drive cap_cmim w=58u l=58u ; 5 pF puts the loop crossover near 9 MHz

* Filter vbias
xrf drive vbias vss rhigh w=1u l=22u ; 31 kOhm, far above the output stage impedance
xcf vbias vss cap_cmim w=80u l=80u ; 9.6 pF, settles with the gate load well inside 20 us

.ends replica

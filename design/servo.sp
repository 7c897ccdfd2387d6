* Triode servo

* drive is the foot of the DAC ladder, so code 0 puts the bank at the servo's gate voltage.
* The top cell joins drive and gate, and the loop bench opens that join.
.subckt servo drive gate vdd vss

* Bias
XRbias vdd bias vss rhigh w=0.5u l=110u ; about 2.4 uA at tt, moves with the resistor corner so the drop across the reference moves less
XMbias bias bias vss vss sg13_lv_nmos w=2u l=2u ng=1 ; mirror reference
XMtail tail bias vss vss sg13_lv_nmos w=2u l=2u ng=1 ; one unit to the op-amp tail
XMref ref bias vss vss sg13_lv_nmos w=6u l=2u ng=3 ; three units, about 9 uA and 0.19 V across the reference at tt
XMsense sense bias vss vss sg13_lv_nmos w=6u l=2u ng=3 ; matches XMref, so the replica unit carries the same current
XMsink drive bias vss vss sg13_lv_nmos w=20u l=2u ng=10 ; ten units, more than the ladder current at every corner

* Reference and replica unit
XRref vdd ref vss rppd w=0.5u l=42u ; about 21 kOhm at tt, places the 800 MHz code 0 and the 100 MHz weakest code inside the range at both resistor corners
XMunit sense gate vdd vdd sg13_lv_pmos w=0.88u l=0.7u ng=1 ; one triode unit of the bank, as drawn

* First stage
* The inputs sit a few tenths of a volt below vdd, so the pair is narrow to keep its tail low
* and its drains in saturation.
XMin1 mirror ref tail vss sg13_lv_nmos w=1u l=1u ng=1 ; reference side
XMin2 stage1 sense tail vss sg13_lv_nmos w=1u l=1u ng=1 ; replica side
XMload1 mirror mirror vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; mirror load
XMload2 stage1 mirror vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; mirror load

* Output stage
XMout drive stage1 vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 ; wide, so the first stage output stays above the tail
XCc stage1 drive cap_cmim w=20u l=20u ; 0.6 pF Miller capacitor

.ends servo

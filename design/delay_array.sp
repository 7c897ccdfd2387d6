* delay_array

.subckt delay_array ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdac s0 s1 s2 s3 s4 vdd vss

* one LO phase
.subckt delay_unit ph lo vdac s0_n s1_n s2_n s3_n s4_n vdd vss

* input inverter
XMP1 ph_n ph vdd vdd sg13_lv_pmos w=5u l=0.18u ng=2 ; drives the 25 um of delay inverter gate
XMN1 ph_n ph vss vss sg13_lv_nmos w=2.5u l=0.18u ng=1 ; half the PMOS, L above minimum for 2 nm length mismatch

* delay inverter
XMP2 delayed ph_n bank vdd sg13_lv_pmos w=20u l=0.18u ng=10 ; about 130 Ohm against the full bank's 640 Ohm at slow, so code 0 clears 44.3 % at 800 MHz there
XMN2 delayed ph_n vss vss sg13_lv_nmos w=5u l=0.18u ng=2 ; slow fall, a fixed skew of -53 to -78 ps from tt to fast that lifts every code's duty at 800 MHz

* permanent leg
XMTP legp vdac vdd vdd sg13_lv_pmos w=3.96u l=0.7u ng=4 ; four and a half units, so words 1 and 0 differ by 11/9, which the DAC's span covers
XMSP bank vss legp vdd sg13_lv_pmos w=5.4u l=0.13u ng=4 ; always on, same series resistance per unit as the switched legs

* switched legs
XMT1 leg1 vdac vdd vdd sg13_lv_pmos w=0.88u l=0.7u ng=1 ; triode unit, 14 kOhm at ss, 85 C and vdac = 0, so the servo keeps 0.1 V of gate above vss there
XMS1 bank s0_n leg1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; about 8 % of the unit resistance
XMT2 leg2 vdac vdd vdd sg13_lv_pmos w=1.76u l=0.7u ng=2 ; two units
XMS2 bank s1_n leg2 vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ; scaled with its leg
XMT4 leg4 vdac vdd vdd sg13_lv_pmos w=3.52u l=0.7u ng=4 ; four units
XMS4 bank s2_n leg4 vdd sg13_lv_pmos w=4.8u l=0.13u ng=4 ; scaled with its leg
XMT8 leg8 vdac vdd vdd sg13_lv_pmos w=7.04u l=0.7u ng=8 ; eight units
XMS8 bank s3_n leg8 vdd sg13_lv_pmos w=9.6u l=0.13u ng=8 ; scaled with its leg
XMT16 leg16 vdac vdd vdd sg13_lv_pmos w=14.08u l=0.7u ng=16 ; sixteen units
XMS16 bank s4_n leg16 vdd sg13_lv_pmos w=19.2u l=0.13u ng=16 ; scaled with its leg

* vdac decoupling
XC2 vdac vdd cap_cmim w=30u l=30u ; 1.35 pF to vdd, which holds the triode overdrive through supply steps and keeps LO ripple near 0.5 mV behind 10 kOhm

* output buffer
* The first stage is the timing capacitance of the delay node. Its gate area is set by threshold mismatch,
* because the slow ramp on the delay node turns any offset of its switching point straight into timing error.
XMP3 drive1 delayed vdd vdd sg13_lv_pmos w=10u l=0.35u ng=5 ; 3.5 um2 of gate for mismatch
XMN3 drive1 delayed vss vss sg13_lv_nmos w=6u l=0.65u ng=2 ; 3.9 um2 of gate for mismatch
XMP4 drive2 drive1 vdd vdd sg13_lv_pmos w=4u l=0.18u ng=2 ; small load on the first stage
XMN4 drive2 drive1 vss vss sg13_lv_nmos w=2u l=0.18u ng=1 ; half the PMOS
XMP5 drive3 drive2 vdd vdd sg13_lv_pmos w=9u l=0.13u ng=4 ; fanout of two
XMN5 drive3 drive2 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2 ; half the PMOS
XMP6 lo drive3 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12 ; 37 ps 20-80 % rise into the two switch gates and wire
XMN6 lo drive3 vss vss sg13_lv_nmos w=12u l=0.13u ng=6 ; half the PMOS
.ends delay_unit

* inverted bank bits
XMPB0 s0_n s0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; static, minimum drive
XMNB0 s0_n s0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static, minimum drive
XMPB1 s1_n s1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; static, minimum drive
XMNB1 s1_n s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static, minimum drive
XMPB2 s2_n s2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; static, minimum drive
XMNB2 s2_n s2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static, minimum drive
XMPB3 s3_n s3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; static, minimum drive
XMNB3 s3_n s3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static, minimum drive
XMPB4 s4_n s4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; static, minimum drive
XMNB4 s4_n s4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static, minimum drive

* eight units
XU0 ph0 lo0 vdac s0_n s1_n s2_n s3_n s4_n vdd vss delay_unit
XU1 ph1 lo1 vdac s0_n s1_n s2_n s3_n s4_n vdd vss delay_unit
XU2 ph2 lo2 vdac s0_n s1_n s2_n s3_n s4_n vdd vss delay_unit
XU3 ph3 lo3 vdac s0_n s1_n s2_n s3_n s4_n vdd vss delay_unit
XU4 ph4 lo4 vdac s0_n s1_n s2_n s3_n s4_n vdd vss delay_unit
XU5 ph5 lo5 vdac s0_n s1_n s2_n s3_n s4_n vdd vss delay_unit
XU6 ph6 lo6 vdac s0_n s1_n s2_n s3_n s4_n vdd vss delay_unit
XU7 ph7 lo7 vdac s0_n s1_n s2_n s3_n s4_n vdd vss delay_unit

.ends delay_array

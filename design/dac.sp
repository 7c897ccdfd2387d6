* Ladder DAC on the triode replica
* Written by design/dac_ladder.py, which sizes the ladder at tt; edit that script, not this file.

.subckt dac d0 d1 d2 d3 d4 vdac vdd vss

* Replica of the triode bank
XMreplica replica replica vdd vdd sg13_lv_pmos w=14.08u l=0.5u ng=32 ; 32 triode units, 13 uA keeps it near threshold

* Ladder, taps 11.7 mV to 271.7 mV of 761 mV at tt
XRstep0 vss tap1 vss rppd w=1u l=3.32u ; 923 Ohm, one 1.1 % step
XRstep1 tap1 tap2 vss rppd w=1u l=3.24u ; 902 Ohm, one 1.1 % step
XRstep2 tap2 tap3 vss rppd w=1u l=3.16u ; 883 Ohm, one 1.1 % step
XRstep3 tap3 tap4 vss rppd w=1u l=3.09u ; 864 Ohm, one 1.1 % step
XRstep4 tap4 tap5 vss rppd w=1u l=3.02u ; 845 Ohm, one 1.1 % step
XRstep5 tap5 tap6 vss rppd w=1u l=2.95u ; 827 Ohm, one 1.1 % step
XRstep6 tap6 tap7 vss rppd w=1u l=2.88u ; 810 Ohm, one 1.1 % step
XRstep7 tap7 tap8 vss rppd w=1u l=2.81u ; 793 Ohm, one 1.1 % step
XRstep8 tap8 tap9 vss rppd w=1u l=2.75u ; 777 Ohm, one 1.1 % step
XRstep9 tap9 tap10 vss rppd w=1u l=2.69u ; 761 Ohm, one 1.1 % step
XRstep10 tap10 tap11 vss rppd w=1u l=2.63u ; 746 Ohm, one 1.1 % step
XRstep11 tap11 tap12 vss rppd w=1u l=2.57u ; 731 Ohm, one 1.1 % step
XRstep12 tap12 tap13 vss rppd w=1u l=2.52u ; 716 Ohm, one 1.1 % step
XRstep13 tap13 tap14 vss rppd w=1u l=2.46u ; 702 Ohm, one 1.1 % step
XRstep14 tap14 tap15 vss rppd w=1u l=2.41u ; 689 Ohm, one 1.1 % step
XRstep15 tap15 tap16 vss rppd w=1u l=2.36u ; 675 Ohm, one 1.1 % step
XRstep16 tap16 tap17 vss rppd w=1u l=2.31u ; 663 Ohm, one 1.1 % step
XRstep17 tap17 tap18 vss rppd w=1u l=2.26u ; 650 Ohm, one 1.1 % step
XRstep18 tap18 tap19 vss rppd w=1u l=2.21u ; 638 Ohm, one 1.1 % step
XRstep19 tap19 tap20 vss rppd w=1u l=2.16u ; 626 Ohm, one 1.1 % step
XRstep20 tap20 tap21 vss rppd w=1u l=2.12u ; 615 Ohm, one 1.1 % step
XRstep21 tap21 tap22 vss rppd w=1u l=2.08u ; 603 Ohm, one 1.1 % step
XRstep22 tap22 tap23 vss rppd w=1u l=2.03u ; 593 Ohm, one 1.1 % step
XRstep23 tap23 tap24 vss rppd w=1u l=1.99u ; 582 Ohm, one 1.1 % step
XRstep24 tap24 tap25 vss rppd w=1u l=1.95u ; 572 Ohm, one 1.1 % step
XRstep25 tap25 tap26 vss rppd w=1u l=1.91u ; 562 Ohm, one 1.1 % step
XRstep26 tap26 tap27 vss rppd w=1u l=1.88u ; 552 Ohm, one 1.1 % step
XRstep27 tap27 tap28 vss rppd w=1u l=1.84u ; 542 Ohm, one 1.1 % step
XRstep28 tap28 tap29 vss rppd w=1u l=1.80u ; 533 Ohm, one 1.1 % step
XRstep29 tap29 tap30 vss rppd w=1u l=1.77u ; 524 Ohm, one 1.1 % step
XRstep30 tap30 tap31 vss rppd w=1u l=1.73u ; 515 Ohm, one 1.1 % step
XRtop tap31 replica vss rppd w=0.5u l=74.83u ; 38587 Ohm above the last tap

* Bit complements
XMPinv0 d0_n d0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static, minimum size
XMNinv0 d0_n d0 vss vss sg13_lv_nmos w=0.3u l=0.13u ; static, minimum size
XMPinv1 d1_n d1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static, minimum size
XMNinv1 d1_n d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ; static, minimum size
XMPinv2 d2_n d2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static, minimum size
XMNinv2 d2_n d2 vss vss sg13_lv_nmos w=0.3u l=0.13u ; static, minimum size
XMPinv3 d3_n d3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static, minimum size
XMNinv3 d3_n d3 vss vss sg13_lv_nmos w=0.3u l=0.13u ; static, minimum size
XMPinv4 d4_n d4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static, minimum size
XMNinv4 d4_n d4 vss vss sg13_lv_nmos w=0.3u l=0.13u ; static, minimum size

* Tree level 0
XMsel0_0 vss d0_n level1_0 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel0_1 tap1 d0 level1_0 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel0_2 tap2 d0_n level1_1 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel0_3 tap3 d0 level1_1 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel0_4 tap4 d0_n level1_2 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel0_5 tap5 d0 level1_2 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel0_6 tap6 d0_n level1_3 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel0_7 tap7 d0 level1_3 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel0_8 tap8 d0_n level1_4 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel0_9 tap9 d0 level1_4 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel0_10 tap10 d0_n level1_5 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel0_11 tap11 d0 level1_5 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel0_12 tap12 d0_n level1_6 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel0_13 tap13 d0 level1_6 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel0_14 tap14 d0_n level1_7 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel0_15 tap15 d0 level1_7 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel0_16 tap16 d0_n level1_8 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel0_17 tap17 d0 level1_8 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel0_18 tap18 d0_n level1_9 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel0_19 tap19 d0 level1_9 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel0_20 tap20 d0_n level1_10 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel0_21 tap21 d0 level1_10 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel0_22 tap22 d0_n level1_11 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel0_23 tap23 d0 level1_11 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel0_24 tap24 d0_n level1_12 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel0_25 tap25 d0 level1_12 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel0_26 tap26 d0_n level1_13 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel0_27 tap27 d0 level1_13 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel0_28 tap28 d0_n level1_14 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel0_29 tap29 d0 level1_14 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel0_30 tap30 d0_n level1_15 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel0_31 tap31 d0 level1_15 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V

* Tree level 1
XMsel1_0 level1_0 d1_n level2_0 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel1_1 level1_1 d1 level2_0 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel1_2 level1_2 d1_n level2_1 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel1_3 level1_3 d1 level2_1 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel1_4 level1_4 d1_n level2_2 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel1_5 level1_5 d1 level2_2 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel1_6 level1_6 d1_n level2_3 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel1_7 level1_7 d1 level2_3 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel1_8 level1_8 d1_n level2_4 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel1_9 level1_9 d1 level2_4 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel1_10 level1_10 d1_n level2_5 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel1_11 level1_11 d1 level2_5 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel1_12 level1_12 d1_n level2_6 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel1_13 level1_13 d1 level2_6 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel1_14 level1_14 d1_n level2_7 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel1_15 level1_15 d1 level2_7 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V

* Tree level 2
XMsel2_0 level2_0 d2_n level3_0 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel2_1 level2_1 d2 level3_0 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel2_2 level2_2 d2_n level3_1 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel2_3 level2_3 d2 level3_1 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel2_4 level2_4 d2_n level3_2 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel2_5 level2_5 d2 level3_2 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel2_6 level2_6 d2_n level3_3 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel2_7 level2_7 d2 level3_3 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V

* Tree level 3
XMsel3_0 level3_0 d3_n level4_0 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel3_1 level3_1 d3 level4_0 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel3_2 level3_2 d3_n level4_1 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel3_3 level3_3 d3 level4_1 vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V

* Tree level 4
XMsel4_0 level4_0 d4_n vdac vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V
XMsel4_1 level4_1 d4 vdac vss sg13_lv_nmos w=0.5u l=0.13u ; full overdrive on taps below 0.3 V

.ends dac

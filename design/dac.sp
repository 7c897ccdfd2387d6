* Ladder DAC on the triode replica
* Written by design/dac_ladder.py from dac_grading.csv; edit the script, not this file.

.subckt dac d0 d1 d2 d3 d4 vdac vservo vdd vss

* Replica of the triode bank
XMreplica replica replica vdd vdd sg13_lv_pmos w=28.16u l=0.7u ng=32 ; 32 triode units, the ladder current keeps it near threshold

* The ladder hangs from the servo output, so every tap divides the overdrive left above it.

* Ladder graded at fast on bank word 1: 0.8 % of the resistance-dependent rise a step up to tap 16, 1.1 % above
XRstep0 vservo tap1 vss rppd w=1u l=1.14u ; 362 Ohm, one delay step
XRstep1 tap1 tap2 vss rppd w=1u l=1.22u ; 385 Ohm, one delay step
XRstep2 tap2 tap3 vss rppd w=1u l=1.19u ; 376 Ohm, one delay step
XRstep3 tap3 tap4 vss rppd w=1u l=1.16u ; 368 Ohm, one delay step
XRstep4 tap4 tap5 vss rppd w=1u l=1.13u ; 360 Ohm, one delay step
XRstep5 tap5 tap6 vss rppd w=1u l=1.10u ; 354 Ohm, one delay step
XRstep6 tap6 tap7 vss rppd w=1u l=1.08u ; 348 Ohm, one delay step
XRstep7 tap7 tap8 vss rppd w=1u l=1.06u ; 342 Ohm, one delay step
XRstep8 tap8 tap9 vss rppd w=1u l=1.04u ; 337 Ohm, one delay step
XRstep9 tap9 tap10 vss rppd w=1u l=1.02u ; 332 Ohm, one delay step
XRstep10 tap10 tap11 vss rppd w=1u l=1.00u ; 328 Ohm, one delay step
XRstep11 tap11 tap12 vss rppd w=1u l=0.99u ; 324 Ohm, one delay step
XRstep12 tap12 tap13 vss rppd w=1u l=0.97u ; 320 Ohm, one delay step
XRstep13 tap13 tap14 vss rppd w=1u l=0.96u ; 316 Ohm, one delay step
XRstep14 tap14 tap15 vss rppd w=1u l=0.95u ; 313 Ohm, one delay step
XRstep15 tap15 tap16 vss rppd w=1u l=0.93u ; 310 Ohm, one delay step
XRstep16 tap16 tap17 vss rppd w=1u l=1.36u ; 421 Ohm, one delay step
XRstep17 tap17 tap18 vss rppd w=1u l=1.35u ; 416 Ohm, one delay step
XRstep18 tap18 tap19 vss rppd w=1u l=1.33u ; 411 Ohm, one delay step
XRstep19 tap19 tap20 vss rppd w=1u l=1.31u ; 407 Ohm, one delay step
XRstep20 tap20 tap21 vss rppd w=1u l=1.30u ; 403 Ohm, one delay step
XRstep21 tap21 tap22 vss rppd w=1u l=1.28u ; 400 Ohm, one delay step
XRstep22 tap22 tap23 vss rppd w=1u l=1.27u ; 397 Ohm, one delay step
XRstep23 tap23 tap24 vss rppd w=1u l=1.26u ; 394 Ohm, one delay step
XRstep24 tap24 tap25 vss rppd w=1u l=1.25u ; 392 Ohm, one delay step
XRstep25 tap25 tap26 vss rppd w=1u l=1.24u ; 390 Ohm, one delay step
XRstep26 tap26 tap27 vss rppd w=1u l=1.24u ; 388 Ohm, one delay step
XRstep27 tap27 tap28 vss rppd w=1u l=1.23u ; 386 Ohm, one delay step
XRstep28 tap28 tap29 vss rppd w=1u l=1.22u ; 384 Ohm, one delay step
XRstep29 tap29 tap30 vss rppd w=1u l=1.22u ; 383 Ohm, one delay step
XRstep30 tap30 tap31 vss rppd w=1u l=1.22u ; 382 Ohm, one delay step
XRtop tap31 replica vss rppd w=0.5u l=94.27u ; 48574 Ohm above the last tap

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
XMsel0_0 vservo d0_n level1_0 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel0_1 tap1 d0 level1_0 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel0_2 tap2 d0_n level1_1 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel0_3 tap3 d0 level1_1 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel0_4 tap4 d0_n level1_2 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel0_5 tap5 d0 level1_2 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel0_6 tap6 d0_n level1_3 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel0_7 tap7 d0 level1_3 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel0_8 tap8 d0_n level1_4 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel0_9 tap9 d0 level1_4 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel0_10 tap10 d0_n level1_5 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel0_11 tap11 d0 level1_5 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel0_12 tap12 d0_n level1_6 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel0_13 tap13 d0 level1_6 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel0_14 tap14 d0_n level1_7 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel0_15 tap15 d0 level1_7 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel0_16 tap16 d0_n level1_8 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel0_17 tap17 d0 level1_8 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel0_18 tap18 d0_n level1_9 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel0_19 tap19 d0 level1_9 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel0_20 tap20 d0_n level1_10 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel0_21 tap21 d0 level1_10 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel0_22 tap22 d0_n level1_11 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel0_23 tap23 d0 level1_11 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel0_24 tap24 d0_n level1_12 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel0_25 tap25 d0 level1_12 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel0_26 tap26 d0_n level1_13 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel0_27 tap27 d0 level1_13 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel0_28 tap28 d0_n level1_14 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel0_29 tap29 d0 level1_14 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel0_30 tap30 d0_n level1_15 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel0_31 tap31 d0 level1_15 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling

* Tree level 1
XMsel1_0 level1_0 d1_n level2_0 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel1_1 level1_1 d1 level2_0 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel1_2 level1_2 d1_n level2_1 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel1_3 level1_3 d1 level2_1 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel1_4 level1_4 d1_n level2_2 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel1_5 level1_5 d1 level2_2 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel1_6 level1_6 d1_n level2_3 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel1_7 level1_7 d1 level2_3 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel1_8 level1_8 d1_n level2_4 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel1_9 level1_9 d1 level2_4 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel1_10 level1_10 d1_n level2_5 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel1_11 level1_11 d1 level2_5 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel1_12 level1_12 d1_n level2_6 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel1_13 level1_13 d1 level2_6 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel1_14 level1_14 d1_n level2_7 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel1_15 level1_15 d1 level2_7 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling

* Tree level 2
XMsel2_0 level2_0 d2_n level3_0 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel2_1 level2_1 d2 level3_0 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel2_2 level2_2 d2_n level3_1 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel2_3 level2_3 d2 level3_1 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel2_4 level2_4 d2_n level3_2 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel2_5 level2_5 d2 level3_2 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel2_6 level2_6 d2_n level3_3 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel2_7 level2_7 d2 level3_3 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling

* Tree level 3
XMsel3_0 level3_0 d3_n level4_0 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel3_1 level3_1 d3 level4_0 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel3_2 level3_2 d3_n level4_1 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel3_3 level3_3 d3 level4_1 vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling

* Tree level 4
XMsel4_0 level4_0 d4_n vdac vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling
XMsel4_1 level4_1 d4 vdac vss sg13_lv_nmos w=2u l=0.13u ; wide, because the servo lifts the taps and the tree sets vdac's settling

.ends dac

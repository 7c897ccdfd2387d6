* Divide-by-4 eight-phase divider

.subckt divider ckp ckn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* receive the clock
* The chain from ckn has three inversions, so ck rises with ckp.
XMP_CKN1 ckn1 ckn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; about 7 fF on the 50 Ohm line, under 1 ps of RC
XMN_CKN1 ckn1 ckn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; half the PMOS width for equal edges
XMP_CKN2 ckn2 ckn1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; fanout 2.5 from the first stage
XMN_CKN2 ckn2 ckn1 vss vss sg13_lv_nmos w=5u l=0.13u ng=2 ; half the PMOS width for equal edges
XMP_CKN3 ck ckn2 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 ; fanout 1.5 into 52 um of latch clock gates for sharp clock edges
XMN_CKN3 ck ckn2 vss vss sg13_lv_nmos w=12u l=0.13u ng=2 ; half the PMOS width for equal edges
XMP_CKP1 ckp1 ckp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; about 7 fF on the 50 Ohm line, under 1 ps of RC
XMN_CKP1 ckp1 ckp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; half the PMOS width for equal edges
XMP_CKP2 ckp2 ckp1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; fanout 2.5 from the first stage
XMN_CKP2 ckp2 ckp1 vss vss sg13_lv_nmos w=5u l=0.13u ng=2 ; half the PMOS width for equal edges
XMP_CKP3 ckb ckp2 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 ; fanout 1.5 into 52 um of latch clock gates for sharp clock edges
XMN_CKP3 ckb ckp2 vss vss sg13_lv_nmos w=12u l=0.13u ng=2 ; half the PMOS width for equal edges

* align the clock crossings
XMP_ALIGNP ckp1 ckn1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; an eighth of the first stage, a stronger pair stalls the receiver at slow
XMN_ALIGNP ckp1 ckn1 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; half the PMOS width for equal edges
XMP_ALIGNN ckn1 ckp1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; an eighth of the first stage, a stronger pair stalls the receiver at slow
XMN_ALIGNN ckn1 ckp1 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; half the PMOS width for equal edges
XCCK ck vss cparasitic c=5f ; estimated clock wire across four latches
XCCKB ckb vss cparasitic c=5f ; estimated clock wire across four latches

* Both outputs of a latch are driven by clocked stacks at the same edge and the
* cross-coupled keepers only hold the state, so true and complement switch together.
* Masters are transparent while ck is low and slaves while ck is high.

* sample slave2 inverted (master1)
XMP_MASTER1_DATA master1_up slave2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; stack of two, sized so the rise matches the NMOS fall
XMP_MASTER1_CLOCK master1 ck master1_up vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; wide clock device at the output for a fast edge, shared drain
XMN_MASTER1_CLOCK master1 ckb master1_down vss sg13_lv_nmos w=3u l=0.13u ng=2 ; wide clock device at the output for a fast edge, shared drain
XMN_MASTER1_DATA master1_down slave2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; narrow to keep the load on the previous latch low
XMP_MASTER1_KEEP master1 master1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; minimum keeper, twice this width loses the 4 GHz margin at slow
XMN_MASTER1_KEEP master1 master1b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum keeper, twice this width loses the 4 GHz margin at slow
XMP_MASTER1B_DATA master1b_up slave2b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; stack of two, sized so the rise matches the NMOS fall
XMP_MASTER1B_CLOCK master1b ck master1b_up vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; wide clock device at the output for a fast edge, shared drain
XMN_MASTER1B_CLOCK master1b ckb master1b_down vss sg13_lv_nmos w=3u l=0.13u ng=2 ; wide clock device at the output for a fast edge, shared drain
XMN_MASTER1B_DATA master1b_down slave2b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; narrow to keep the load on the previous latch low
XMP_MASTER1B_KEEP master1b master1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; minimum keeper, twice this width loses the 4 GHz margin at slow
XMN_MASTER1B_KEEP master1b master1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum keeper, twice this width loses the 4 GHz margin at slow

* pass master1 on (slave1)
XMP_SLAVE1_DATA slave1_up master1b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; stack of two, sized so the rise matches the NMOS fall
XMP_SLAVE1_CLOCK slave1 ckb slave1_up vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; wide clock device at the output for a fast edge, shared drain
XMN_SLAVE1_CLOCK slave1 ck slave1_down vss sg13_lv_nmos w=3u l=0.13u ng=2 ; wide clock device at the output for a fast edge, shared drain
XMN_SLAVE1_DATA slave1_down master1b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; narrow to keep the load on the previous latch low
XMP_SLAVE1_KEEP slave1 slave1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; minimum keeper, twice this width loses the 4 GHz margin at slow
XMN_SLAVE1_KEEP slave1 slave1b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum keeper, twice this width loses the 4 GHz margin at slow
XMP_SLAVE1B_DATA slave1b_up master1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; stack of two, sized so the rise matches the NMOS fall
XMP_SLAVE1B_CLOCK slave1b ckb slave1b_up vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; wide clock device at the output for a fast edge, shared drain
XMN_SLAVE1B_CLOCK slave1b ck slave1b_down vss sg13_lv_nmos w=3u l=0.13u ng=2 ; wide clock device at the output for a fast edge, shared drain
XMN_SLAVE1B_DATA slave1b_down master1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; narrow to keep the load on the previous latch low
XMP_SLAVE1B_KEEP slave1b slave1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; minimum keeper, twice this width loses the 4 GHz margin at slow
XMN_SLAVE1B_KEEP slave1b slave1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum keeper, twice this width loses the 4 GHz margin at slow

* sample slave1 (master2)
XMP_MASTER2_DATA master2_up slave1b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; stack of two, sized so the rise matches the NMOS fall
XMP_MASTER2_CLOCK master2 ck master2_up vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; wide clock device at the output for a fast edge, shared drain
XMN_MASTER2_CLOCK master2 ckb master2_down vss sg13_lv_nmos w=3u l=0.13u ng=2 ; wide clock device at the output for a fast edge, shared drain
XMN_MASTER2_DATA master2_down slave1b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; narrow to keep the load on the previous latch low
XMP_MASTER2_KEEP master2 master2b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; minimum keeper, twice this width loses the 4 GHz margin at slow
XMN_MASTER2_KEEP master2 master2b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum keeper, twice this width loses the 4 GHz margin at slow
XMP_MASTER2B_DATA master2b_up slave1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; stack of two, sized so the rise matches the NMOS fall
XMP_MASTER2B_CLOCK master2b ck master2b_up vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; wide clock device at the output for a fast edge, shared drain
XMN_MASTER2B_CLOCK master2b ckb master2b_down vss sg13_lv_nmos w=3u l=0.13u ng=2 ; wide clock device at the output for a fast edge, shared drain
XMN_MASTER2B_DATA master2b_down slave1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; narrow to keep the load on the previous latch low
XMP_MASTER2B_KEEP master2b master2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; minimum keeper, twice this width loses the 4 GHz margin at slow
XMN_MASTER2B_KEEP master2b master2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum keeper, twice this width loses the 4 GHz margin at slow

* pass master2 on (slave2)
XMP_SLAVE2_DATA slave2_up master2b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; stack of two, sized so the rise matches the NMOS fall
XMP_SLAVE2_CLOCK slave2 ckb slave2_up vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; wide clock device at the output for a fast edge, shared drain
XMN_SLAVE2_CLOCK slave2 ck slave2_down vss sg13_lv_nmos w=3u l=0.13u ng=2 ; wide clock device at the output for a fast edge, shared drain
XMN_SLAVE2_DATA slave2_down master2b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; narrow to keep the load on the previous latch low
XMP_SLAVE2_KEEP slave2 slave2b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; minimum keeper, twice this width loses the 4 GHz margin at slow
XMN_SLAVE2_KEEP slave2 slave2b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum keeper, twice this width loses the 4 GHz margin at slow
XMP_SLAVE2B_DATA slave2b_up master2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; stack of two, sized so the rise matches the NMOS fall
XMP_SLAVE2B_CLOCK slave2b ckb slave2b_up vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; wide clock device at the output for a fast edge, shared drain
XMN_SLAVE2B_CLOCK slave2b ck slave2b_down vss sg13_lv_nmos w=3u l=0.13u ng=2 ; wide clock device at the output for a fast edge, shared drain
XMN_SLAVE2B_DATA slave2b_down master2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; narrow to keep the load on the previous latch low
XMP_SLAVE2B_KEEP slave2b slave2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; minimum keeper, twice this width loses the 4 GHz margin at slow
XMN_SLAVE2B_KEEP slave2b slave2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum keeper, twice this width loses the 4 GHz margin at slow

* buffer the phases
* Phase k is the latch output that rises k/8 of the LO period after ph0.
XMP_PH0_A ph0_mid slave1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; light load on the latch node
XMN_PH0_A ph0_mid slave1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; half the PMOS width for equal edges
XMP_PH0_B ph0 ph0_mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; fanout 4, drives the delay unit input and its wire
XMN_PH0_B ph0 ph0_mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; half the PMOS width, holds duty within 0.5 % over corners
XMP_PH1_A ph1_mid master2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; light load on the latch node
XMN_PH1_A ph1_mid master2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; half the PMOS width for equal edges
XMP_PH1_B ph1 ph1_mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; fanout 4, drives the delay unit input and its wire
XMN_PH1_B ph1 ph1_mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; half the PMOS width, holds duty within 0.5 % over corners
XMP_PH2_A ph2_mid slave2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; light load on the latch node
XMN_PH2_A ph2_mid slave2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; half the PMOS width for equal edges
XMP_PH2_B ph2 ph2_mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; fanout 4, drives the delay unit input and its wire
XMN_PH2_B ph2 ph2_mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; half the PMOS width, holds duty within 0.5 % over corners
XMP_PH3_A ph3_mid master1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; light load on the latch node
XMN_PH3_A ph3_mid master1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; half the PMOS width for equal edges
XMP_PH3_B ph3 ph3_mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; fanout 4, drives the delay unit input and its wire
XMN_PH3_B ph3 ph3_mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; half the PMOS width, holds duty within 0.5 % over corners
XMP_PH4_A ph4_mid slave1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; light load on the latch node
XMN_PH4_A ph4_mid slave1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; half the PMOS width for equal edges
XMP_PH4_B ph4 ph4_mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; fanout 4, drives the delay unit input and its wire
XMN_PH4_B ph4 ph4_mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; half the PMOS width, holds duty within 0.5 % over corners
XMP_PH5_A ph5_mid master2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; light load on the latch node
XMN_PH5_A ph5_mid master2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; half the PMOS width for equal edges
XMP_PH5_B ph5 ph5_mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; fanout 4, drives the delay unit input and its wire
XMN_PH5_B ph5 ph5_mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; half the PMOS width, holds duty within 0.5 % over corners
XMP_PH6_A ph6_mid slave2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; light load on the latch node
XMN_PH6_A ph6_mid slave2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; half the PMOS width for equal edges
XMP_PH6_B ph6 ph6_mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; fanout 4, drives the delay unit input and its wire
XMN_PH6_B ph6 ph6_mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; half the PMOS width, holds duty within 0.5 % over corners
XMP_PH7_A ph7_mid master1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; light load on the latch node
XMN_PH7_A ph7_mid master1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; half the PMOS width for equal edges
XMP_PH7_B ph7 ph7_mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; fanout 4, drives the delay unit input and its wire
XMN_PH7_B ph7 ph7_mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; half the PMOS width, holds duty within 0.5 % over corners

.ends divider

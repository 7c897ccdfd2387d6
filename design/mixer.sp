* Split-switch switched-gm mixer cell

.subckt mixer lo bbp bbn outp outn vbias vss

* Plus arm
XMGP outp gp sp vss sg13_lv_nmos w=40u l=0.2u ng=20 ; 2.7 mA on-current at 0.2 V of gate swing, L above minimum to halve DIBL
XMSP sp lo vss vss sg13_lv_nmos w=40u l=0.13u ng=20 ; about 17 Ohm on, 50 mV drop at 2.7 mA
XCP bbp gp cap_cmim w=36u l=36u ; 1.9 pF, twenty times the gm gate
XRP vbias gp vss rhigh w=0.5u l=100u ; 270 kOhm, high-pass corner near 300 kHz

* Minus arm
XMGN outn gn sn vss sg13_lv_nmos w=40u l=0.2u ng=20 ; as the plus arm
XMSN sn lo vss vss sg13_lv_nmos w=40u l=0.13u ng=20 ; as the plus arm
XCN bbn gn cap_cmim w=36u l=36u ; as the plus arm
XRN vbias gn vss rhigh w=0.5u l=100u ; as the plus arm

.ends mixer

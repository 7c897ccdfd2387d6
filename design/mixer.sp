* Split-switch switched-gm mixer cell

.subckt mixer lo bbp bbn outp outn vbias vss

* Plus arm
XMGP outp gp sp vss sg13_lv_nmos w=100u l=0.2u ng=20 ; twenty 5 um fingers, width for 0 dBm at ss, 1.08 V, 85 C on 2.7 mA, L kept for DIBL and sigma L
XMSP sp lo vss vss sg13_lv_nmos w=40u l=0.13u ng=20 ; about 17 Ohm on, 50 mV drop at 2.7 mA
XCP bbp gp cap_cmim w=40u l=40u ; 2.4 pF, about twenty times the gm gate, no larger for the bias start-up
XRP vbias gp vss rhigh w=0.5u l=100u ; 270 kOhm, high-pass corner near 250 kHz

* Minus arm
XMGN outn gn sn vss sg13_lv_nmos w=100u l=0.2u ng=20 ; as the plus arm
XMSN sn lo vss vss sg13_lv_nmos w=40u l=0.13u ng=20 ; as the plus arm
XCN bbn gn cap_cmim w=40u l=40u ; as the plus arm
XRN vbias gn vss rhigh w=0.5u l=100u ; as the plus arm

.ends mixer

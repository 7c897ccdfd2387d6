* Output capacitor bank

.subckt filter outp outn f0 f1 f2 f3 f4 vss

* Plus side bank
XCp0 outp bp0 cap_cmim w=20.8u l=20.8u ; LSB 0.65 pF, 4.4 Ohm switch keeps 10 % of its reactance at 5.6 GHz
XSp0 bp0 f0 vss vss sg13_lv_nmos w=150u l=0.13u ng=30 ; 4.4 Ohm on, 93 fF off
XRp0 bp0 vss vss rhigh w=0.5u l=20u ; 65 kOhm holds the open plate at vss
XCp1 outp bp1 cap_cmim w=20.8u l=41.6u ; 1.3 pF, used at 800 MHz
XSp1 bp1 f1 vss vss sg13_lv_nmos w=300u l=0.13u ng=60 ; 2.2 Ohm on, 186 fF off
XRp1 bp1 vss vss rhigh w=0.5u l=20u ; 65 kOhm holds the open plate at vss
XCp2 outp bp2 cap_cmim w=20.8u l=83.2u ; 2.6 pF, used at 400 MHz
XSp2 bp2 f2 vss vss sg13_lv_nmos w=300u l=0.13u ng=60 ; 2.2 Ohm on, 186 fF off
XRp2 bp2 vss vss rhigh w=0.5u l=20u ; 65 kOhm holds the open plate at vss
XCp3 outp bp3 cap_cmim w=20.8u l=166.4u ; 5.2 pF, used at 200 MHz and below
XSp3 bp3 f3 vss vss sg13_lv_nmos w=300u l=0.13u ng=60 ; 2.2 Ohm on, 186 fF off
XRp3 bp3 vss vss rhigh w=0.5u l=20u ; 65 kOhm holds the open plate at vss
XCp4 outp bp4 cap_cmim w=20.8u l=332.8u ; 10.4 pF, used at 100 MHz
XSp4 bp4 f4 vss vss sg13_lv_nmos w=300u l=0.13u ng=60 ; 2.2 Ohm on, 186 fF off
XRp4 bp4 vss vss rhigh w=0.5u l=20u ; 65 kOhm holds the open plate at vss

* Minus side bank
XCn0 outn bn0 cap_cmim w=20.8u l=20.8u ; LSB 0.65 pF, 4.4 Ohm switch keeps 10 % of its reactance at 5.6 GHz
XSn0 bn0 f0 vss vss sg13_lv_nmos w=150u l=0.13u ng=30 ; 4.4 Ohm on, 93 fF off
XRn0 bn0 vss vss rhigh w=0.5u l=20u ; 65 kOhm holds the open plate at vss
XCn1 outn bn1 cap_cmim w=20.8u l=41.6u ; 1.3 pF, used at 800 MHz
XSn1 bn1 f1 vss vss sg13_lv_nmos w=300u l=0.13u ng=60 ; 2.2 Ohm on, 186 fF off
XRn1 bn1 vss vss rhigh w=0.5u l=20u ; 65 kOhm holds the open plate at vss
XCn2 outn bn2 cap_cmim w=20.8u l=83.2u ; 2.6 pF, used at 400 MHz
XSn2 bn2 f2 vss vss sg13_lv_nmos w=300u l=0.13u ng=60 ; 2.2 Ohm on, 186 fF off
XRn2 bn2 vss vss rhigh w=0.5u l=20u ; 65 kOhm holds the open plate at vss
XCn3 outn bn3 cap_cmim w=20.8u l=166.4u ; 5.2 pF, used at 200 MHz and below
XSn3 bn3 f3 vss vss sg13_lv_nmos w=300u l=0.13u ng=60 ; 2.2 Ohm on, 186 fF off
XRn3 bn3 vss vss rhigh w=0.5u l=20u ; 65 kOhm holds the open plate at vss
XCn4 outn bn4 cap_cmim w=20.8u l=332.8u ; 10.4 pF, used at 100 MHz
XSn4 bn4 f4 vss vss sg13_lv_nmos w=300u l=0.13u ng=60 ; 2.2 Ohm on, 186 fF off
XRn4 bn4 vss vss rhigh w=0.5u l=20u ; 65 kOhm holds the open plate at vss

.ends filter

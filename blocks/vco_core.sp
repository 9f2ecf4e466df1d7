.subckt vco_core vdda vss vbp ct outp outn en

* ENABLE
xm1 gate en vbp vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.2p as=1.8p pd=9.2u ps=13.8u  $ charges the 5 pF source gate within 0.1 us
xm2 gate en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ minimum size, pulls the gate to vdda while en is low

* CURRENT SOURCE
xm3 ct gate vdda vdda sg13_lv_pmos w=768u l=0.6u ng=384 ad=115.2p as=115.8p pd=883.2u ps=887.8u  $ eight times the bias diode, 4 mA

* CROSS-COUPLED PAIR
xm4 outp outn vss vss sg13_lv_nmos w=160u l=0.13u ng=80 ad=24p as=24.6p pd=184u ps=188.6u  $ about 24 mS each at 2 mA
xm5 outn outp vss vss sg13_lv_nmos w=160u l=0.13u ng=80 ad=24p as=24.6p pd=184u ps=188.6u  $ about 24 mS each at 2 mA
cw1 outp vss 10f  $ wire estimate
cw2 outn vss 10f  $ wire estimate
cw3 ct vss 20f  $ wire estimate

.ends vco_core

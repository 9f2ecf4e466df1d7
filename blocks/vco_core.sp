.subckt vco_core vdda vss vbp ct outp outn en

* ENABLE
* The source gate is vbp itself, so the bias filter or its bypass drives it with no switch in between. With en low
* the pull-up lifts vbp to vdda, which turns the source off and, in fallback mode, carries the reference diode's
* 0.5 mA through the bypass.
xm2 vbp en vdda vdda sg13_lv_pmos w=16u l=0.13u ng=8 ad=2.4p as=3p pd=18.4u ps=23u  $ about 0.2 kohm, leaves the off source below 0.1 V of gate drive

* CURRENT SOURCE
xm3 ct vbp vdda vdda sg13_lv_pmos w=768u l=0.6u ng=384 ad=115.2p as=115.8p pd=883.2u ps=887.8u  $ eight times the bias diode, 4 mA

* CROSS-COUPLED PAIR
xm4 outp outn vss vss sg13_lv_nmos w=160u l=0.13u ng=80 ad=24p as=24.6p pd=184u ps=188.6u  $ about 24 mS each at 2 mA
xm5 outn outp vss vss sg13_lv_nmos w=160u l=0.13u ng=80 ad=24p as=24.6p pd=184u ps=188.6u  $ about 24 mS each at 2 mA
cw1 outp vss 10f  $ wire estimate
cw2 outn vss 10f  $ wire estimate
cw3 ct vss 20f  $ wire estimate

.ends vco_core

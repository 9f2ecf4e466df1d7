.subckt vco_core vdda vss vbp ct outp outn en

* ENABLE
* The source gate is vbp itself, so the bias filter or its bypass drives it with no switch in between. With en low
* the pull-up lifts vbp to vdda, which turns the source off and, in fallback mode, holds the reference diode's
* 0.5 mA through the bypass.
xm2 vbp en vdda vdda sg13_lv_pmos w=16u l=0.13u ng=8 ad=2.4p as=3p pd=18.4u ps=23u  $ about 0.2 kohm, leaves the off source below 0.1 V of gate drive

* CURRENT SOURCE
* The source and the bias diode run at half the current density of the first 12 mA source, at which the fast
* supply pushing at tt was -152 MHz/V. At this density it is +58 MHz/V (model bench).
xm3 ct vbp vdda vdda sg13_lv_pmos w=4608u l=0.6u ng=2304 ad=691.2p as=691.8p pd=5299.2u ps=5303.8u  $ 24 times the bias diode, 12 mA for a start-up ratio of 2.5 with the hot coil

* CROSS-COUPLED PAIR
* The width holds the pair's share of the tank capacitance, so the band plan stays where it was.
xm4 outp outn vss vss sg13_lv_nmos w=160u l=0.13u ng=80 ad=24p as=24.6p pd=184u ps=188.6u  $ 6 mA each
xm5 outn outp vss vss sg13_lv_nmos w=160u l=0.13u ng=80 ad=24p as=24.6p pd=184u ps=188.6u  $ 6 mA each
cw1 outp vss 10f  $ wire estimate
cw2 outn vss 10f  $ wire estimate
cw3 ct vss 40f  $ wire estimate, wide source

.ends vco_core

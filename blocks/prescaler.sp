.subckt prescaler vdda vss inp inn mc outp outn

* BIAS
xra vdda nb vss rppd w=0.5u l=6.0u b=0  $ rppd like the loads, so the swing tracks the corner
xmb nb nb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ 0.11 mA reference, 1:4 to each clock transistor
xcb nb vss cap_cmim w=10u l=10u  $ keeps input coupling off the bias node

* INPUT COUPLING
xccp inp ckp cap_cmim w=6u l=6u  $ 55 fF, passes about 60% of the swing
xccn inn ckn cap_cmim w=6u l=6u  $ 55 fF, passes about 60% of the swing
xrcp nb ckp vss rhigh w=0.5u l=7u b=0  $ 20 kohm, about 2 ns bias time constant
xrcn nb ckn vss rhigh w=0.5u l=7u b=0  $ 20 kohm, about 2 ns bias time constant

* MODE CONTROL
xmip mcb mc vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u  $ drives one 4 um bypass switch
xmin mcb mc vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ drives one 4 um bypass switch

* FIRST FLIP-FLOP, MASTER WITH NOR(Q1, Q2)
xrl1p vdda outp vss rppd w=0.5u l=2.2u b=0  $ 1.26 kohm, 0.4 V swing a side from 0.15 V of input at ss
xrl1n vdda outn vss rppd w=0.5u l=2.2u b=0  $ 1.26 kohm, 0.4 V swing a side from 0.15 V of input at ss
xmk1a e1 ckn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u  $ current source and clock switch, 0.35 mA at the bias point
xmk1b h1 ckp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u  $ current source and clock switch, 0.35 mA at the bias point
xmd1a outp q1p e1 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u  $ switches fully on the 0.5 V swing
xmd1b outp q2p e1 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u  $ parallel with the q1 device, an OR
xmd1d outn q1n r1 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.9p as=1.8p pd=6.6u ps=13.2u  $ series pair, 1.5 times the single width
xmd1e r1 q2n e1 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.9p as=1.8p pd=6.6u ps=13.2u  $ series pair, 1.5 times the single width
xmh1a outp outn h1 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.9p as=1.8p pd=6.6u ps=13.2u  $ hold gain well above 1 at ss
xmh1b outn outp h1 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.9p as=1.8p pd=6.6u ps=13.2u  $ hold gain well above 1 at ss

* FIRST FLIP-FLOP, SLAVE
xrl2p vdda q1p vss rppd w=0.5u l=2.2u b=0  $ 1.26 kohm, 0.4 V swing a side from 0.15 V of input at ss
xrl2n vdda q1n vss rppd w=0.5u l=2.2u b=0  $ 1.26 kohm, 0.4 V swing a side from 0.15 V of input at ss
xmk2a e2 ckp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u  $ current source and clock switch, 0.35 mA at the bias point
xmk2b h2 ckn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u  $ current source and clock switch, 0.35 mA at the bias point
xmd2a q1n outp e2 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u  $ switches fully on the 0.5 V swing
xmd2b q1p outn e2 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u  $ switches fully on the 0.5 V swing
xmh2a q1p q1n h2 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.9p as=1.8p pd=6.6u ps=13.2u  $ hold gain well above 1 at ss
xmh2b q1n q1p h2 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.9p as=1.8p pd=6.6u ps=13.2u  $ hold gain well above 1 at ss

* SECOND FLIP-FLOP, MASTER WITH Q1 AND MC
* mc is read here rather than in the first master. q2 then changes only while the first master holds, so an mc edge
* at any time shifts the swallow by a cycle at most and never cuts a pulse on the output that clocks the counter.
xrl3p vdda m2p vss rppd w=0.5u l=2.2u b=0  $ 1.26 kohm, 0.4 V swing a side from 0.15 V of input at ss
xrl3n vdda m2n vss rppd w=0.5u l=2.2u b=0  $ 1.26 kohm, 0.4 V swing a side from 0.15 V of input at ss
xmk3a e3 ckn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u  $ current source and clock switch, 0.35 mA at the bias point
xmk3b h3 ckp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u  $ current source and clock switch, 0.35 mA at the bias point
xmd3a m2n q1p s3 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.9p as=1.8p pd=6.6u ps=13.2u  $ in series with the mode switch
xmd3c s3 mc e3 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.9p as=1.8p pd=6.6u ps=13.2u  $ gate at vdd, small drop
xmd3b m2p q1n e3 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u  $ switches fully on the 0.5 V swing
xmd3f m2p mcb e3 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u  $ holds q2 low for divide by 2
xmh3a m2p m2n h3 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.9p as=1.8p pd=6.6u ps=13.2u  $ hold gain well above 1 at ss
xmh3b m2n m2p h3 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.9p as=1.8p pd=6.6u ps=13.2u  $ hold gain well above 1 at ss

* SECOND FLIP-FLOP, SLAVE
xrl4p vdda q2p vss rppd w=0.5u l=2.2u b=0  $ 1.26 kohm, 0.4 V swing a side from 0.15 V of input at ss
xrl4n vdda q2n vss rppd w=0.5u l=2.2u b=0  $ 1.26 kohm, 0.4 V swing a side from 0.15 V of input at ss
xmk4a e4 ckp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u  $ current source and clock switch, 0.35 mA at the bias point
xmk4b h4 ckn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u  $ current source and clock switch, 0.35 mA at the bias point
xmd4a q2n m2p e4 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u  $ switches fully on the 0.5 V swing
xmd4b q2p m2n e4 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u  $ switches fully on the 0.5 V swing
xmh4a q2p q2n h4 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.9p as=1.8p pd=6.6u ps=13.2u  $ hold gain well above 1 at ss
xmh4b q2n q2p h4 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.9p as=1.8p pd=6.6u ps=13.2u  $ hold gain well above 1 at ss


* WIRE
cwop outp vss 3f  $ wire estimate
cwon outn vss 3f  $ wire estimate
.ends prescaler

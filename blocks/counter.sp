.subckt counter vddd vss inp inn s_sel rst mc fb ckw

* CML TO CMOS
xrt ct vss vss rppd w=0.5u l=0.6u b=0  $ tail of about 0.5 mA at the CML common mode
xmc1 cm inn ct vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u  $ takes the whole tail at 0.3 V of drive
xmc2 ca inp ct vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u  $ takes the whole tail at 0.3 V of drive
xmc3 cm cm vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u  $ mirror load, same size as the pair
xmc4 ca cm vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u  $ mirror load, same size as the pair
xmc5p cb ca vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u  $ restores full swing, fan-out of three
xmc5n cb ca vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ restores full swing, fan-out of three
xmc6p ck cb vddd vddd sg13_lv_pmos w=12u l=0.13u ng=3 ad=1.2p as=2.4p pd=8.6u ps=17.2u  $ drives the eight clock gates of the fast stage
xmc6n ck cb vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.9p as=1.8p pd=6.6u ps=13.2u  $ drives the eight clock gates of the fast stage

* CML TO CMOS FOR THE MODULUS FLIP-FLOP
* A second converter with one inverter clocks the modulus flip-flop about 60 ps ahead of ck at ss, because mc must
* reach the prescaler's second master latch within two and a half input cycles of the output edge.
xrtm ctm vss vss rppd w=0.5u l=0.9u b=0  $ tail of about 0.35 mA at the CML common mode
xmm5 cmm inp ctm vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.45p as=0.9p pd=3.6u ps=7.2u  $ crossed, so cam has the polarity of ck
xmm6 cam inn ctm vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.45p as=0.9p pd=3.6u ps=7.2u  $ crossed, so cam has the polarity of ck
xmm7 cmm cmm vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.45p as=0.9p pd=3.6u ps=7.2u  $ mirror load, same size as the pair
xmm8 cam cmm vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.45p as=0.9p pd=3.6u ps=7.2u  $ mirror load, same size as the pair
xmm9p ckm cam vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u  $ drives the four clock gates of the modulus flip-flop
xmm9n ckm cam vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ drives the four clock gates of the modulus flip-flop

* DIVIDE BY 3 ON THE PRESCALER CLOCK
* Kept in complement form (p1 = not q1, p2 = not q2), so the first stage of the first flip-flop is a NAND with a
* two-high pull-up instead of a NOR with a three-high PMOS stack, which missed the short clock-low phase at ss.
xmap0 ua0 p1 vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u  $ NAND pull-up, parallel
xmap1 ua0 p2 vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u  $ NAND pull-up, parallel
xmapc xa ck ua0 vddd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u  $ transparent while ck is low
xman0 xa p1 ga vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ NAND pull-down, two high
xman1 ga p2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ NAND pull-down, two high
xmapy ya ck vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u  $ precharge
xmany ya xa va vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ evaluates while ck is high
xmanc va ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ evaluates while ck is high
xmapo p1 ya vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u  $ drives both flip-flops, the q1 inverter and the modulus flip-flop
xmano p1 ck wa vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ drives both flip-flops, the q1 inverter and the modulus flip-flop
xmanw wa ya vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ drives both flip-flops, the q1 inverter and the modulus flip-flop
xmi1p q1 p1 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ input of the second flip-flop, kept light
xmi1n q1 p1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ input of the second flip-flop, kept light
xmbp0 ub0 q1 vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u  $ 3.6 GHz at ss
xmbpc xb ck ub0 vddd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u  $ 3.6 GHz at ss
xmbn0 xb q1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u  $ 3.6 GHz at ss
xmbpy yb ck vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u  $ 3.6 GHz at ss
xmbny yb xb vb vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ 3.6 GHz at ss
xmbnc vb ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ 3.6 GHz at ss
xmbpo p2 yb vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u  $ drives the first flip-flop and the modulus flip-flop
xmbno p2 ck wb vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ drives the first flip-flop and the modulus flip-flop
xmbnw wb yb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ drives the first flip-flop and the modulus flip-flop

* SLOW CLOCK, RISING WHEN Q1 FALLS
xmi3p qd q1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ light load on q1
xmi3n qd q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ light load on q1
xmi4p qe qd vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ taper
xmi4n qe qd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ taper
xmi5p qs qe vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ clocks twelve gates of the slow stage
xmi5n qs qe vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ clocks twelve gates of the slow stage

* DIVIDE BY 5 ON THE SLOW CLOCK
xmcp0 uc0 fs vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ minimum size, 1.2 GHz
xmcp1 uc1 r3 uc0 vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ minimum size, 1.2 GHz
xmcp2 uc2 rst uc1 vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ minimum size, 1.2 GHz
xmcpc xc qs uc2 vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ minimum size, 1.2 GHz
xmcn0 xc fs vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum size, 1.2 GHz
xmcn1 xc r3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum size, 1.2 GHz
xmcn2 xc rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum size, 1.2 GHz
xmcpy yc qs vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ minimum size, 1.2 GHz
xmcny yc xc vc vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum size, 1.2 GHz
xmcnc vc qs vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum size, 1.2 GHz
xmcpo r1 yc vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ minimum size, 1.2 GHz
xmcno r1 qs wc vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum size, 1.2 GHz
xmcnw wc yc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum size, 1.2 GHz
xmdp0 ud0 r1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ minimum size, 1.2 GHz
xmdpc xd qs ud0 vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ minimum size, 1.2 GHz
xmdn0 xd r1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum size, 1.2 GHz
xmdpy yd qs vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ minimum size, 1.2 GHz
xmdny yd xd vd vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum size, 1.2 GHz
xmdnc vd qs vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum size, 1.2 GHz
xmdpo r2b yd vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ minimum size, 1.2 GHz
xmdno r2b qs wd vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum size, 1.2 GHz
xmdnw wd yd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum size, 1.2 GHz
xmep0 ue0 r2b vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ minimum size, 1.2 GHz
xmepc xe qs ue0 vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ minimum size, 1.2 GHz
xmen0 xe r2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum size, 1.2 GHz
xmepy ye qs vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ minimum size, 1.2 GHz
xmeny ye xe ve vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum size, 1.2 GHz
xmenc ve qs vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum size, 1.2 GHz
xmepo r3 ye vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ minimum size, 1.2 GHz
xmeno r3 qs we vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum size, 1.2 GHz
xmenw we ye vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum size, 1.2 GHz

* FEEDBACK OUTPUT
* fs is the divide-by-5's state, NOR of r2b and rst, and drives only its own stage and the taper to fb. The PFD's
* flip-flop, its balance buffer and 9 fF of wire on the NOR itself gave fb a 94 ps rise against the reference's 21 ps,
* which moved the PFD's balance point by about 32 ps (note loop-static-offset).
xmf1 fn rst vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ two-high stack, light load
xmf2 fs r2b fn vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ two-high stack, light load
xmf3 fs r2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ light load
xmf4 fs rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ light load
xmt1p fsb fs vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ taper, fan-out of three
xmt1n fsb fs vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ taper, fan-out of three
xmt2p fb fsb vddd vddd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.9p as=1.8p pd=6.6u ps=13.2u  $ edge as fast as the reference's into a flip-flop clock, buffer and 9 fF of wire
xmt2n fb fsb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.45p as=0.9p pd=3.6u ps=7.2u  $ edge as fast as the reference's into a flip-flop clock, buffer and 9 fF of wire

* WINDOW QUALIFIER ON THE SLOW CLOCK
* Registers the decode of slow state 100, so the window's slow term is ready long before the modulus flip-flop needs it.
xmwp0 xw r1 uw0 vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ minimum size, 1.2 GHz
xmwp1 xw r2b uw0 vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ minimum size, 1.2 GHz
xmwpc uw0 qs vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ minimum size, 1.2 GHz
xmwn0 xw r1 gw vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ two-high stack
xmwn1 gw r2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ two-high stack
xmwpy yw qs vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ minimum size, 1.2 GHz
xmwny yw xw vw vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum size, 1.2 GHz
xmwnc vw qs vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum size, 1.2 GHz
xmwpo tbr yw vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ minimum size, 1.2 GHz
xmwno tbr qs ww vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum size, 1.2 GHz
xmwnw ww yw vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum size, 1.2 GHz
xmwip w tbr vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ w high in the window's slow state
xmwin w tbr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ w high in the window's slow state

* REGISTERED MODULUS CONTROL ON THE PRESCALER CLOCK
* The first stage decodes the next cycle's mode one prescaler cycle ahead, so mc changes one flip-flop delay after
* the clock on every path.
xmmp0 xm w um1 vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ parallel pull-up of the decode
xmmp1 xm p2 um1 vddd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u  $ parallel pull-up of the decode
xmmp2 xm s_sel um0 vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ s_sel and p1 in series
xmmp3 um0 p1 um1 vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ s_sel and p1 in series
xmmpc um1 ckm vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u  $ clocked pull-up, transparent while ckm is low
xmmn0 xm w gm0 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u  $ three-high decode stack
xmmn1 gm0 p2 gm1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u  $ three-high decode stack
xmmn2 gm1 s_sel vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u  $ three-high decode stack
xmmn3 gm1 p1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ three-high decode stack
xmmpy ym ckm vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u  $ precharges the output stage within the short clock-low phase
xmmny ym xm vm vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u  $ fast evaluation of the output stage
xmmnc vm ckm vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u  $ fast evaluation of the output stage
xmmpo mcr ym vddd vddd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.9p as=1.8p pd=6.6u ps=13.2u  $ sized for equal mc edges
xmmno mcr ckm wm vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ drives the mc inverter
xmmnw wm ym vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ drives the mc inverter
xmm1 mc mcr vddd vddd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.9p as=1.8p pd=6.6u ps=13.2u  $ drives the prescaler mode switch and inverter
xmm2 mc mcr vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u  $ drives the prescaler mode switch and inverter

* CALIBRATION CLOCK
* ckw follows ck only while rst holds the counters, so the calibration count and its watchdog divider stand still
* in lock. ck sees one gate pair more. With 1 um devices ckw fell only to 0.2 V at 3.2 GHz at ss.
xmw1 ckw ck vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ full swing into cal_count's input and 60 um of wire at ss
xmw2 ckw rst vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ holds ckw high in lock
xmw3 ckw ck kw vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ full swing into cal_count's input and 60 um of wire at ss
xmw4 kw rst vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ full swing into cal_count's input and 60 um of wire at ss

* WIRE
cwmc mc vss 5f  $ wire estimate
cwfb fb vss 5f  $ wire estimate
.ends counter

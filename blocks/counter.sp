.subckt counter vddd vss inp inn s_sel rst mc fb

* CML TO CMOS
xrt ct vss vss rppd w=0.5u l=1.5u b=0  $ tail of about 0.2 mA at the CML common mode
xmc1 cm inn ct vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.45p as=0.9p pd=3.6u ps=7.2u  $ takes the whole tail at 0.3 V of drive
xmc2 ca inp ct vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.45p as=0.9p pd=3.6u ps=7.2u  $ takes the whole tail at 0.3 V of drive
xmc3 cm cm vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.45p as=0.9p pd=3.6u ps=7.2u  $ mirror load, same size as the pair
xmc4 ca cm vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.45p as=0.9p pd=3.6u ps=7.2u  $ mirror load, same size as the pair
xmc5p cb ca vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u  $ fan-out of three into the clock driver
xmc5n cb ca vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u  $ fan-out of three into the clock driver
xmc6p ck cb vddd vddd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.2p as=2.4p pd=8.6u ps=17.2u  $ drives the eight clock gates of the fast stage
xmc6n ck cb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u  $ drives the eight clock gates of the fast stage

* DIVIDE BY 3 ON THE PRESCALER CLOCK
xmap0 ua0 q1 vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u  $ 3.6 GHz at ss
xmap1 ua1 q2 ua0 vddd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u  $ 3.6 GHz at ss
xmapc xa ck ua1 vddd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u  $ 3.6 GHz at ss
xman0 xa q1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u  $ 3.6 GHz at ss
xman1 xa q2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u  $ 3.6 GHz at ss
xmapy ya ck vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u  $ 3.6 GHz at ss
xmany ya xa va vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u  $ 3.6 GHz at ss
xmanc va ck vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u  $ 3.6 GHz at ss
xmapo q1 ya vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u  $ 3.6 GHz at ss
xmano q1 ck wa vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u  $ 3.6 GHz at ss
xmanw wa ya vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u  $ 3.6 GHz at ss
xmi1p q1i q1 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ small, keeps the q2 input quick
xmi1n q1i q1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ small, keeps the q2 input quick
xmi3p qd q1i vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ light load on q1i
xmi3n qd q1i vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ light load on q1i
xmi4p qs qd vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u  $ clocks nine gates of the slow stage
xmi4n qs qd vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u  $ clocks nine gates of the slow stage
xmbp0 ub0 q1i vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u  $ 3.6 GHz at ss
xmbpc xb ck ub0 vddd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u  $ 3.6 GHz at ss
xmbn0 xb q1i vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u  $ 3.6 GHz at ss
xmbpy yb ck vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u  $ 3.6 GHz at ss
xmbny yb xb vb vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u  $ 3.6 GHz at ss
xmbnc vb ck vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u  $ 3.6 GHz at ss
xmbpo q2 yb vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u  $ 3.6 GHz at ss
xmbno q2 ck wb vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u  $ 3.6 GHz at ss
xmbnw wb yb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u  $ 3.6 GHz at ss
xmi2p q2b q2 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ restores a full swing for the modulus gate
xmi2n q2b q2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ restores a full swing for the modulus gate

* DIVIDE BY 5 ON THE SLOW CLOCK
xmcp0 uc0 fb vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ minimum size, 1.2 GHz
xmcp1 uc1 r3 uc0 vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ minimum size, 1.2 GHz
xmcp2 uc2 rst uc1 vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ minimum size, 1.2 GHz
xmcpc xc qs uc2 vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ minimum size, 1.2 GHz
xmcn0 xc fb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum size, 1.2 GHz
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
xmf1 fn rst vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u  $ drives a flip-flop clock and wire
xmf2 fb r2b fn vddd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u  $ drives a flip-flop clock and wire
xmf3 fb r2b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u  $ drives a flip-flop clock and wire
xmf4 fb rst vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u  $ drives a flip-flop clock and wire

* MODULUS CONTROL
xmt1 tb r1 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ decodes the slow state within a prescaler cycle
xmt2 tb r2b vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ decodes the slow state within a prescaler cycle
xmt3 tb r1 gt vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ decodes the slow state within a prescaler cycle
xmt4 gt r2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ decodes the slow state within a prescaler cycle
xmx1 xs q2b vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ fast path, two-high stack
xmx2 xs s_sel gx vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ fast path, two-high stack
xmx3 gx q1i vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ fast path, two-high stack
xmx4 xs q2b gs vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ fast path, two-high stack
xmx5 gs s_sel vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ fast path, two-high stack
xmx6 gs q1i vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ fast path, two-high stack
xmm1 gm tb vddd vddd sg13_lv_pmos w=6u l=0.13u ng=1 ad=1.8p as=1.8p pd=12.6u ps=12.6u  $ drives the prescaler mode switches
xmm2 mc xs gm vddd sg13_lv_pmos w=6u l=0.13u ng=1 ad=1.8p as=1.8p pd=12.6u ps=12.6u  $ drives the prescaler mode switches
xmm3 mc xs vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u  $ drives the prescaler mode switches
xmm4 mc tb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u  $ drives the prescaler mode switches

* WIRE
cwmc mc vss 5f  $ wire estimate
cwfb fb vss 5f  $ wire estimate
.ends counter

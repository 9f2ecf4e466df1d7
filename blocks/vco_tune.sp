.subckt vco_tune vdda vss outp outn vtune band0 band1 band2 band3 hard filt

* FIXED CAPACITANCE
xc0 outp outn cap_cmim w=18.3u l=18.3u  $ sets the top band near 6.9 GHz

* SWITCHED BANK
xc0p outp bp0 cap_cmim w=5.8u l=5.8u  $ weight 1, about 50 fF
xc0n outn bn0 cap_cmim w=5.8u l=5.8u  $ weight 1, about 50 fF
xm0s bp0 band0 bn0 vss sg13_lv_nmos w=32u l=0.13u ng=16 ad=4.8p as=5.4p pd=36.8u ps=41.4u  $ on-resistance scaled with weight 1
xm0p bias0 band0 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ switch-node bias driver
xm0n bias0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ switch-node bias driver
xr0p bp0 bias0 vss rhigh w=0.5u l=7u b=0  $ about 20 kohm, light tank load
xr0n bn0 bias0 vss rhigh w=0.5u l=7u b=0  $ about 20 kohm, light tank load

xc1p outp bp1 cap_cmim w=8.2u l=8.2u  $ weight 2, about 100 fF
xc1n outn bn1 cap_cmim w=8.2u l=8.2u  $ weight 2, about 100 fF
xm1s bp1 band1 bn1 vss sg13_lv_nmos w=64u l=0.13u ng=32 ad=9.6p as=10.2p pd=73.6u ps=78.2u  $ on-resistance scaled with weight 2
xm1p bias1 band1 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ switch-node bias driver
xm1n bias1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ switch-node bias driver
xr1p bp1 bias1 vss rhigh w=0.5u l=7u b=0  $ about 20 kohm, light tank load
xr1n bn1 bias1 vss rhigh w=0.5u l=7u b=0  $ about 20 kohm, light tank load

xc2p outp bp2 cap_cmim w=11.6u l=11.6u  $ weight 4, about 200 fF
xc2n outn bn2 cap_cmim w=11.6u l=11.6u  $ weight 4, about 200 fF
xm2s bp2 band2 bn2 vss sg13_lv_nmos w=128u l=0.13u ng=64 ad=19.2p as=19.8p pd=147.2u ps=151.8u  $ on-resistance scaled with weight 4
xm2p bias2 band2 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ switch-node bias driver
xm2n bias2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ switch-node bias driver
xr2p bp2 bias2 vss rhigh w=0.5u l=7u b=0  $ about 20 kohm, light tank load
xr2n bn2 bias2 vss rhigh w=0.5u l=7u b=0  $ about 20 kohm, light tank load

xc3p outp bp3 cap_cmim w=16.4u l=16.4u  $ weight 8, about 400 fF
xc3n outn bn3 cap_cmim w=16.4u l=16.4u  $ weight 8, about 400 fF
xm3s bp3 band3 bn3 vss sg13_lv_nmos w=256u l=0.13u ng=128 ad=38.4p as=39p pd=294.4u ps=299u  $ on-resistance scaled with weight 8
xm3p bias3 band3 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ switch-node bias driver
xm3n bias3 band3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ switch-node bias driver
xr3p bp3 bias3 vss rhigh w=0.5u l=7u b=0  $ about 20 kohm, light tank load
xr3n bn3 bias3 vss rhigh w=0.5u l=7u b=0  $ about 20 kohm, light tank load

* VARACTORS
* Each side holds two halves, one with its gate biased to 0.35 V and one with its gate on vss. Their C-V steps lie
* about 0.35 V apart, so together they spread the gain over the whole tuning range.
xc4p outp gp cap_cmim w=17u l=17u  $ coupling, about 0.43 pF
xc4n outn gn cap_cmim w=17u l=17u  $ coupling, about 0.43 pF
xr4p gp gbias vss rhigh w=0.5u l=1.8u b=0  $ about 5.4 kohm, gate RC near 3 ns
xr4n gn gbias vss rhigh w=0.5u l=1.8u b=0  $ about 5.4 kohm, gate RC near 3 ns
xm4p vvar gp vvar well sg13_lv_pmos w=32u l=0.5u ng=16 ad=4.8p as=5.4p pd=36.8u ps=41.4u
xm4n vvar gn vvar well sg13_lv_pmos w=32u l=0.5u ng=16 ad=4.8p as=5.4p pd=36.8u ps=41.4u
xc8p outp lp cap_cmim w=17u l=17u  $ coupling, about 0.43 pF
xc8n outn ln cap_cmim w=17u l=17u  $ coupling, about 0.43 pF
xr9p lp vss vss rhigh w=0.5u l=1.8u b=0  $ about 5.4 kohm, gate RC near 3 ns
xr9n ln vss vss rhigh w=0.5u l=1.8u b=0  $ about 5.4 kohm, gate RC near 3 ns
xm16p vvar lp vvar well sg13_lv_pmos w=32u l=0.5u ng=16 ad=4.8p as=5.4p pd=36.8u ps=41.4u
xm16n vvar ln vvar well sg13_lv_pmos w=32u l=0.5u ng=16 ad=4.8p as=5.4p pd=36.8u ps=41.4u

* VARACTOR DECOUPLING
* The varactors pump charge at twice the oscillator frequency. Their node is fed from vtune through 0.82 kohm and held
* by its own capacitor, so the pump sees about a thirtieth of the ripple. The pole sits near 210 MHz at tt.
xr8 vtune vvar vss rppd w=0.5u l=1.3u b=0  $ 0.82 kohm, about 1.2 degrees at 4 MHz with the varactor at its largest
xc7 vvar vss cap_cmim w=11.6u l=11.6u  $ 0.2 pF, adds to the loop filter's ripple capacitor

* GATE BIAS
xr10 vdda gbias vss rhigh w=0.5u l=10.1u b=0  $ 30 uA divider to 0.35 V, 75 ns with c6
xr11 gbias vss vss rhigh w=0.5u l=4.2u b=0  $ 30 uA divider to 0.35 V, 75 ns with c6
* 10 pF in four, so vtune steps barely move gbias. One MIM may hold at most 5625 um2.
xc6a gbias vss cap_cmim w=41u l=41u
xc6b gbias vss cap_cmim w=41u l=41u
xc6c gbias vss cap_cmim w=41u l=41u
xc6d gbias vss cap_cmim w=41u l=41u

* MODE CONTROL
xm5p hard_b hard vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xm5n hard_b hard vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xm6p filt_b filt vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xm6n filt_b filt vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u

* BREAK BEFORE MAKE
* A path turns on only after the other's NMOS gate has fallen, sensed through a slow inverter, so the well network and
* the varactor node are never joined during a mode change.
xm10p hard_pg hard vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xm10q hard_pg fall_off vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xm10n hard_pg hard hard_nand vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xm10m hard_nand fall_off vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xm11p hard_ng hard_pg vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xm11n hard_ng hard_pg vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xm12p hard_off hard_ng vdda vdda sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ slow, widens the gap
xm12n hard_off hard_ng vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ slow, widens the gap
xm13p fall_pg hard_b vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xm13q fall_pg hard_off vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xm13n fall_pg hard_b fall_nand vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xm13m fall_nand hard_off vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xm14p fall_ng fall_pg vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xm14n fall_ng fall_pg vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xm15p fall_off fall_ng vdda vdda sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ slow, widens the gap
xm15n fall_off fall_ng vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ slow, widens the gap

* WELL NETWORK
* The well sits at six sevenths of vdda, above the top of the pump's matched range at every corner, so the varactor
* junctions stay reverse-biased in hardened mode.
xr5 vdda wdiv vss rhigh w=0.5u l=3.4u b=0  $ about 10 kohm, 17 uA divider
xr6 wdiv vss vss rhigh w=0.5u l=22u b=0  $ about 60 kohm, 17 uA divider
xr7 wdiv wfilt vss rhigh w=0.5u l=68u b=0  $ about 200 kohm, 0.4 us with c5
xc5 wfilt vss cap_cmim w=36.5u l=36.5u  $ 2 pF reservoir for well charge
xm7n wdiv filt_b wfilt vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u  $ bypass while filt is low
xm7p wdiv filt wfilt vdda sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u  $ bypass while filt is low
xm8n wfilt hard_ng well vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ hardened well return
xm8p wfilt hard_pg well vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ hardened well return
xm9n vvar fall_ng well vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u  $ fallback well tie
xm9p vvar fall_pg well vdda sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u  $ fallback well tie

.ends vco_tune

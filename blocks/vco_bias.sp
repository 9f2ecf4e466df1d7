.subckt vco_bias vdda vss iref filt vbp

* REFERENCE MIRROR
xm1 iref iref vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ 50 uA diode, unit cell
xm2 ref iref vss vss sg13_lv_nmos w=20u l=0.5u ng=10 ad=3p as=3.6p pd=23u ps=27.6u  $ ten unit cells, 0.5 mA
xm3 ref ref vdda vdda sg13_lv_pmos w=192u l=0.6u ng=96 ad=28.8p as=29.4p pd=220.8u ps=225.6u  $ 0.5 mA diode at the source's low density, long channel against supply ripple

* SUPPLY-REFERRED FILTER
xr1 ref vbp vss rhigh w=0.5u l=5.5u b=0  $ about 15 kohm, 1 us with c1 and the source gate
xc1 vbp vdda cap_cmim w=164u l=164u  $ 40 pF, holds vbp to vdda against the source's gate-drain capacitance

* BYPASS
* vbp sits near 0.5 V, where a lone PMOS barely conducts at ss, so the bypass is a transmission gate.
xm5p filt_b filt vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xm5n filt_b filt vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xm4n ref filt_b vbp vss sg13_lv_nmos w=64u l=0.13u ng=32 ad=9.6p as=10.2p pd=73.6u ps=78.2u  $ keeps the source gate below 0.7 kohm at ss and -40 C with the low-density diode
xm4p ref filt vbp vdda sg13_lv_pmos w=32u l=0.13u ng=16 ad=4.8p as=5.4p pd=36.8u ps=41.4u  $ cancels part of the NMOS charge as filt rises
cw1 vbp vss 10f  $ wire estimate

.ends vco_bias

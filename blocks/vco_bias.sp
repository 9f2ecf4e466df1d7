.subckt vco_bias vdda vss iref filt vbp

* REFERENCE MIRROR
xm1 iref iref vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ 50 uA diode, unit cell
xm2 ref iref vss vss sg13_lv_nmos w=20u l=0.5u ng=10 ad=3p as=3.6p pd=23u ps=27.6u  $ ten unit cells, 0.5 mA
xm3 ref ref vdda vdda sg13_lv_pmos w=96u l=0.6u ng=48 ad=14.4p as=15p pd=110.4u ps=115u  $ 0.5 mA diode, long channel against supply ripple

* SUPPLY-REFERRED FILTER
xr1 ref vbp vss rhigh w=0.5u l=31u b=0  $ about 85 kohm, 0.8 us with c1 and the tail gate
xc1 vbp vdda cap_cmim w=58u l=58u  $ 5 pF, holds vbp to vdda

* BYPASS
* vbp sits near 0.5 V, where a lone PMOS barely conducts at ss, so the bypass is a transmission gate.
xm5p filt_b filt vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xm5n filt_b filt vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xm4n ref filt_b vbp vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.4p as=3p pd=18.4u ps=23u  $ about 0.3 kohm at ss
xm4p ref filt vbp vdda sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.2p as=1.8p pd=9.2u ps=13.8u  $ cancels part of the NMOS charge as filt rises
cw1 vbp vss 10f  $ wire estimate

.ends vco_bias

.subckt vtune_window vdda vddd vss vtune vtune_low vtune_high

* THRESHOLD DIVIDER
* Taps at 0.19, 0.21, 0.99 and 1.01 V at 1.2 V, as fractions of vdda. Each comparator takes the inner tap while
* it is asserted and the outer one while it is not, which gives 20 mV of hysteresis about 0.2 V and vdda - 0.2 V.
xr_bottom tap1 vss vss rhigh w=0.5u l=32u b=0 $ about 2 uA through the string
xr_low tap2 tap1 vss rhigh w=0.5u l=3.1u b=0 $ 20 mV step
xr_middle tap3 tap2 vss rhigh w=0.5u l=132u b=0
xr_high tap4 tap3 vss rhigh w=0.5u l=3.1u b=0 $ 20 mV step
xr_top vdda tap4 vss rhigh w=0.5u l=32u b=0

* BIAS
xr_bias vdda nbias vss rhigh w=0.5u l=270u b=0 $ about 1 uA
xm_nbias nbias nbias vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
xm_pleg pbias nbias vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
xm_pbias pbias pbias vdda vdda sg13_lv_pmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u

* LOW COMPARATOR
* PMOS pair, so that it works with both inputs near 0.2 V. Long devices keep its offset near 3 mV per sigma.
* Each comparator has a common-source second stage, because the first stage's low or high level follows the tail.
xm_lo_tail lo_tail pbias vdda vdda sg13_lv_pmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u
xm_lo_in lo_diode vtune lo_tail vdda sg13_lv_pmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=4.6u ps=4.6u
xm_lo_ref lo_out ref_low lo_tail vdda sg13_lv_pmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=4.6u ps=4.6u
xm_lo_diode lo_diode lo_diode vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
xm_lo_mirror lo_out lo_diode vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
xm_lo_gain lo_second lo_out vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u $ twice the diode, 1 uA at balance
xm_lo_load lo_second pbias vdda vdda sg13_lv_pmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u $ 1 uA
xm_lo_b_n low_b lo_second vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u $ long, little crowbar current
xm_lo_b_p low_b lo_second vdda vdda sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u
xm_lo_a_n low_a low_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u
xm_lo_a_p low_a low_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
xm_lo_sel_in ref_low low_a tap2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u $ release tap while asserted
xm_lo_sel_out ref_low low_b tap1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u $ trip tap

* HIGH COMPARATOR
xm_hi_tail hi_tail nbias vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
xm_hi_in hi_diode vtune hi_tail vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=4.6u ps=4.6u
xm_hi_ref hi_out ref_high hi_tail vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=4.6u ps=4.6u
xm_hi_diode hi_diode hi_diode vdda vdda sg13_lv_pmos w=2u l=1u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u
xm_hi_mirror hi_out hi_diode vdda vdda sg13_lv_pmos w=2u l=1u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u
xm_hi_gain hi_second hi_out vdda vdda sg13_lv_pmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=4.6u ps=4.6u $ twice the diode, 1 uA at balance
xm_hi_load hi_second nbias vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u $ 1 uA
xm_hi_a_n high_a hi_second vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u $ long, little crowbar current
xm_hi_a_p high_a hi_second vdda vdda sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u
xm_hi_b_n high_b high_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u
xm_hi_b_p high_b high_a vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
xm_hi_sel_in ref_high high_b tap3 vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u $ release tap while asserted
xm_hi_sel_out ref_high high_a tap4 vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u $ trip tap

* OUTPUTS ON VDDD
xlo_out1 low_c low_a vddd vss sg13g2_inv_1
xlo_out2 vtune_low low_c vddd vss sg13g2_inv_1
xhi_out1 high_c high_a vddd vss sg13g2_inv_1
xhi_out2 vtune_high high_c vddd vss sg13g2_inv_1

cw_low vtune_low vss 2f $ wire estimate
cw_high vtune_high vss 2f $ wire estimate

.ends vtune_window

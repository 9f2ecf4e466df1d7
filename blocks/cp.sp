.subckt cp vdda vss iref up upb dn dnb en preset hard vtune

* BIAS
xm_ref iref iref vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1 ad=0.75p as=0.75p pd=3.1u ps=3.1u $ 50 uA reference diode, unit finger of the sink
xm_bias_n vbias_p iref vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u $ 5 uA into the PMOS bias diode
xm_bias_p vbias_p vbias_p vdda vdda sg13_lv_pmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u $ PMOS diode for the OTA tail

* PRESET REFERENCE
* The replica's source sits where a varactor half with its gate at the oscillator's gate bias and its well on vtune
* (fallback) turns on, so it falls with the varactor's threshold. Each mode's tap takes the share of that fall that
* its tuning curve shows at constant frequency, and the rest of its level from vdda. The gate divider repeats the
* oscillator's own resistors in series, so that the ratio matches whatever the sheet resistance does.
xr_replica_top1 vdda replica_top1 vss rhigh w=0.5u l=10.1u b=0 $ eight copies of the oscillator's upper gate resistor
xr_replica_top2 replica_top1 replica_top2 vss rhigh w=0.5u l=10.1u b=0
xr_replica_top3 replica_top2 replica_top3 vss rhigh w=0.5u l=10.1u b=0
xr_replica_top4 replica_top3 replica_top4 vss rhigh w=0.5u l=10.1u b=0
xr_replica_top5 replica_top4 replica_top5 vss rhigh w=0.5u l=10.1u b=0
xr_replica_top6 replica_top5 replica_top6 vss rhigh w=0.5u l=10.1u b=0
xr_replica_top7 replica_top6 replica_top7 vss rhigh w=0.5u l=10.1u b=0
xr_replica_top8 replica_top7 replica_gate vss rhigh w=0.5u l=10.1u b=0
xr_replica_bot1 replica_gate replica_bot1 vss rhigh w=0.5u l=4.2u b=0 $ and of its lower one, 3.2 uA
xr_replica_bot2 replica_bot1 replica_bot2 vss rhigh w=0.5u l=4.2u b=0
xr_replica_bot3 replica_bot2 replica_bot3 vss rhigh w=0.5u l=4.2u b=0
xr_replica_bot4 replica_bot3 replica_bot4 vss rhigh w=0.5u l=4.2u b=0
xr_replica_bot5 replica_bot4 replica_bot5 vss rhigh w=0.5u l=4.2u b=0
xr_replica_bot6 replica_bot5 replica_bot6 vss rhigh w=0.5u l=4.2u b=0
xr_replica_bot7 replica_bot6 replica_bot7 vss rhigh w=0.5u l=4.2u b=0
xr_replica_bot8 replica_bot7 vss vss rhigh w=0.5u l=4.2u b=0
xm_replica_feed replica vbias_p vdda vdda sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u $ about 1.7 uA, long for a small copy of the OTA bias
xm_replica vss replica_gate replica replica sg13_lv_pmos w=16u l=0.5u ng=8 ad=2.4p as=3p pd=18.4u ps=23u $ eight varactor fingers, weak inversion for the steepest fall
xr_hardened_replica replica tap_hardened vss rhigh w=0.5u l=132.6u b=0 $ 0.43 Mohm, 60% of the replica's drift
xr_hardened_top vdda tap_hardened vss rhigh w=0.5u l=454.9u b=0 $ 1.48 Mohm
xr_hardened_bot tap_hardened vss vss rhigh w=0.5u l=304.5u b=0 $ 0.99 Mohm
xr_fallback_replica replica tap_fallback vss rhigh w=0.5u l=109.3u b=0 $ 0.36 Mohm, 73% of the replica's drift
xr_fallback_top vdda tap_fallback vss rhigh w=0.5u l=780.3u b=0 $ 2.54 Mohm
xr_fallback_bot tap_fallback vss vss rhigh w=0.5u l=385u b=0 $ 1.25 Mohm
xm_select_hard_n tap_hardened hard preset_reference vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u $ gate load only
xm_select_hard_p tap_hardened hard_b preset_reference vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u $ gate load only
xm_select_fall_n tap_fallback hard_b preset_reference vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u $ gate load only
xm_select_fall_p tap_fallback hard preset_reference vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u $ gate load only

* CONTROL
xm_pre_n preset_b preset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u $ static control, minimum size
xm_pre_p preset_b preset vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u $ static control
xm_hard_n hard_b hard vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u $ static control
xm_hard_p hard_b hard vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u $ static control
xm_off_n1 off en off_x vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u $ static control
xm_off_n2 off_x preset_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u $ static control
xm_off_p1 off en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u $ static control
xm_off_p2 off preset_b vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u $ static control
xm_on_n on off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u $ static control
xm_on_p on off vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u $ static control

* SWITCH DRIVERS
* The output switches open about as fast on both sides, so the end of each pulse moves little with the
* source and sink levels. The NMOS dummy opens slowly enough that the sink node keeps a path near the top.
xm_gup_n1 gate_up upb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u $ moderate fall, switch opens late
xm_gup_n2 gate_up off vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u $ moderate fall
xm_gup_p2 gup_x off vdda vdda sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.9p as=1.8p pd=3.6u ps=7.2u $ strong rise, switch closes early
xm_gup_p1 gate_up upb gup_x vdda sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.9p as=1.8p pd=3.6u ps=7.2u $ strong rise
xm_gupd_p1 gate_up_dummy up vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=3.6u ps=3.6u $ strong rise, dummy closes early
xm_gupd_p2 gate_up_dummy on vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=3.6u ps=3.6u $ strong rise
xm_gupd_n1 gate_up_dummy up gupd_x vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u $ weak fall, dummy opens late, also at the top of the range
xm_gupd_n2 gupd_x on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u $ weak fall
xm_gdn_p1 gate_dn dn vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=1.8u ps=1.8u $ matches the NMOS fall
xm_gdn_p2 gate_dn on vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=1.8u ps=1.8u $ matches the NMOS fall
xm_gdn_n1 gate_dn dn gdn_x vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u $ strong fall, switch closes early
xm_gdn_n2 gdn_x on vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u $ strong fall
xm_gdnd_n1 gate_dn_dummy dnb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u $ strong fall, dummy closes early
xm_gdnd_n2 gate_dn_dummy off vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u $ strong fall
xm_gdnd_p2 gdnd_x off vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u $ weak rise, dummy opens late
xm_gdnd_p1 gate_dn_dummy dnb gdnd_x vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u $ weak rise

* PUMP CORE
xm_sink sink iref vss vss sg13_lv_nmos w=21u l=0.5u ng=8 ad=3.15p as=3.938p pd=12.9u ps=16.12u $ 400 uA, ratio 8.4 makes up for its lower drain voltage
xm_source source vbp vdda vdda sg13_lv_pmos w=96u l=0.4u ng=24 ad=14.4p as=15.6p pd=55.2u ps=59.8u $ 400 uA at ss with 0.25 V left for it and its switch, short for gate drive
xm_sw_up vtune gate_up sink vss sg13_lv_nmos w=6u l=0.13u ng=4 ad=0.9p as=1.35p pd=4.2u ps=6.3u $ wide for a small drop at vtune = 0.3 V
xm_sw_up_dummy dummy gate_up_dummy sink vss sg13_lv_nmos w=6u l=0.13u ng=4 ad=0.9p as=1.35p pd=4.2u ps=6.3u $ copy of the output switch
xm_sw_dn vtune gate_dn source vdda sg13_lv_pmos w=12u l=0.13u ng=8 ad=1.8p as=2.25p pd=8.4u ps=10.5u $ twice the NMOS width for a similar drop
xm_sw_dn_dummy dummy gate_dn_dummy source vdda sg13_lv_pmos w=12u l=0.13u ng=8 ad=1.8p as=2.25p pd=8.4u ps=10.5u $ copy of the output switch
* The dummy node follows vtune, and the source current that moves it also reaches vtune while both output
* switches conduct, about a tenth of each cycle. The dummy capacitor is kept small for that reason, and the
* resistor and capacitor below are scaled with it to keep the crossover and the zero. The larger compensation
* capacitor slows the loop's return of steered charge, which lowers the pump gain read at the ends of the range.
xc_dummy dummy vss cap_cmim w=36.4u l=36.4u $ 2 pF, second integrator of the matching loop
xc_comp1 vbp comp_zero cap_cmim w=81.6u l=81.6u $ 30 pF as three 10 pF plates, dominant pole of the matching loop
xc_comp2 vbp comp_zero cap_cmim w=81.6u l=81.6u
xc_comp3 vbp comp_zero cap_cmim w=81.6u l=81.6u
xr_comp comp_zero vdda vss rppd w=3u l=5.6u b=0 $ 0.5 kohm, zero at 11 MHz, crossover 16 to 53 MHz

* OTA, NMOS PAIR
* Both pairs work into diodes and reach the output only through mirrors, so
* each pair keeps its headroom whatever level the output has to take.
xm_na_in1 sum_p plus tail_n vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u $ 20 uA each, near weak inversion
xm_na_in2 na2 vtune tail_n vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u $ matched to in1
xm_na_ld2 na2 na2 vdda vdda sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.2p as=2.4p pd=4.6u ps=9.2u $ wide, leaves drain headroom for the NMOS pair
xm_na_cp2 sum_n na2 vdda vdda sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.2p as=2.4p pd=4.6u ps=9.2u $ folds the inverting half down
xm_na_tail tail_n iref vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=4.6u ps=4.6u $ 40 uA slews vbp at 1.3 mV/ns and drives the preset

* OTA, PMOS PAIR
xm_pa_in1 sum_n plus tail_p vdda sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.2p as=1.2p pd=4.6u ps=4.6u $ matches the NMOS pair gm
xm_pa_in2 pa2 vtune tail_p vdda sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.2p as=1.2p pd=4.6u ps=4.6u $ matched to in1
xm_pa_ld2 pa2 pa2 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u $ diode at the level of sum_n
xm_pa_cp2 sum_p pa2 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u $ folds the non-inverting half up
xm_pa_tail tail_p vbias_p vdda vdda sg13_lv_pmos w=8u l=1u ng=2 ad=1.2p as=2.4p pd=4.6u ps=9.2u $ 40 uA

* OTA, OUTPUT
xm_sum_p sum_p sum_p vdda vdda sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.2p as=2.4p pd=4.6u ps=9.2u $ sums the currents that raise the output, wide like the loads
xm_out_p ota_out sum_p vdda vdda sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.2p as=2.4p pd=4.6u ps=9.2u $ 1:1, rail to rail output
xm_sum_n sum_n sum_n vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u $ sums the currents that lower the output
xm_out_n ota_out sum_n vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u $ 1:1

* MODE SWITCHES
xm_tg_dummy_n dummy preset_b plus vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u $ gate load only
xm_tg_dummy_p dummy preset plus vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u $ gate load only
xm_tg_reference_n preset_reference preset plus vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u $ gate load only
xm_tg_reference_p preset_reference preset_b plus vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u $ gate load only
xm_tg_bias_n ota_out preset_b vbp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u $ small, leaks little while vbp holds
xm_tg_bias_p ota_out preset vbp vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u $ small
xm_tg_tune_n ota_out preset vtune vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.2p as=1.8p pd=9.2u ps=13.8u $ carries the 200 uA preset current
xm_tg_tune_p ota_out preset_b vtune vdda sg13_lv_pmos w=16u l=0.13u ng=8 ad=2.4p as=3p pd=18.4u ps=23u $ passes the upper half

* PRESET BOOST
* Four more copies of each output device join the OTA output while preset is high, so the
* preset slews the 41 pF filter at about 200 uA. Otherwise their gates are parked at the
* rails and cut off from the mirror nodes, which keeps the matching loop's poles where they were.
xm_bst_pass_pn sum_p preset boost_p vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u $ static control
xm_bst_pass_pp sum_p preset_b boost_p vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u $ static control
xm_bst_park_p boost_p preset vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u $ off at vdda
xm_bst_pass_nn sum_n preset boost_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u $ static control
xm_bst_pass_np sum_n preset_b boost_n vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u $ static control
xm_bst_park_n boost_n preset_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u $ off at vss
xm_boost_p ota_out boost_p vdda vdda sg13_lv_pmos w=32u l=0.5u ng=8 ad=4.8p as=5.6p pd=36.8u ps=41.6u $ 4 x out_p
xm_boost_n ota_out boost_n vss vss sg13_lv_nmos w=4u l=0.5u ng=4 ad=0.6p as=0.9p pd=5.2u ps=7.8u $ 4 x out_n

cw_vtune vtune vss 10f $ wire estimate
cw_dummy dummy vss 5f $ wire estimate
cw_reference preset_reference vss 5f $ wire estimate

.ends cp

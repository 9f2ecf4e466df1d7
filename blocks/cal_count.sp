.subckt cal_count vddd vss ckw rst cal_gate wd cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 cnt10

* CLOCK PHASES
* ckw comes from a NAND gate in the counter, so a small inverter takes it and a taper drives the phases.
xclock1n clock_b ckw vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ light load on ckw
xclock1p clock_b ckw vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ light load on ckw
xclock2n clock clock_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ taper
xclock2p clock clock_b vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ taper
xphase1n phase_b clock vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u  $ six synchroniser gates and the second phase
xphase1p phase_b clock vddd vddd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.9p as=1.8p pd=6.6u ps=13.2u  $ six synchroniser gates and the second phase
xphase2n phase phase_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u  $ six synchroniser gates, the gated clock and the watchdog clock
xphase2p phase phase_b vddd vddd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.9p as=1.8p pd=6.6u ps=13.2u  $ six synchroniser gates, the gated clock and the watchdog clock
xphase3n wd_clock phase vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ four clock gates of the first watchdog stage
xphase3p wd_clock phase vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ four clock gates of the first watchdog stage

* CAL_GATE SYNCHRONISER
* Static flops with keepers on both latches, twice the count's minimum, so that they settle within a 156 ps
* phase at ss. Their keepers are 0.5 um long, short enough to regenerate a late cal_gate edge within the phase.
* Their slaves are cleared while rst is low, when ckw stands high and the slaves are shut, so that the block has
* one operating point in lock.
xsync1_mtn sync1_master phase cal_gate vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xsync1_mtp sync1_master phase_b cal_gate vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xsync1_min sync1_master_b sync1_master vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xsync1_mip sync1_master_b sync1_master vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xsync1_mkn sync1_master sync1_master_b vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xsync1_mkp sync1_master sync1_master_b vddd vddd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xsync1_stn sync1_slave phase_b sync1_master_b vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xsync1_stp sync1_slave phase sync1_master_b vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xsync1_sin sync1 sync1_slave vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xsync1_sip sync1 sync1_slave vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xsync1_skn sync1_slave sync1 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xsync1_skp sync1_slave sync1 vddd vddd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xsync1_sc sync1_slave rst vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ clear
xsync2_mtn sync2_master phase sync1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xsync2_mtp sync2_master phase_b sync1 vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xsync2_min sync2_master_b sync2_master vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xsync2_mip sync2_master_b sync2_master vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xsync2_mkn sync2_master sync2_master_b vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xsync2_mkp sync2_master sync2_master_b vddd vddd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xsync2_stn sync2_slave phase_b sync2_master_b vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xsync2_stp sync2_slave phase sync2_master_b vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xsync2_sin sync2 sync2_slave vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xsync2_sip sync2 sync2_slave vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xsync2_skn sync2_slave sync2 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xsync2_skp sync2_slave sync2 vddd vddd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xsync2_sc sync2_slave rst vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ clear
xsync3_mtn sync3_master phase sync2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xsync3_mtp sync3_master phase_b sync2 vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xsync3_min sync3_master_b sync3_master vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xsync3_mip sync3_master_b sync3_master vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xsync3_mkn sync3_master sync3_master_b vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xsync3_mkp sync3_master sync3_master_b vddd vddd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xsync3_stn sync3_slave phase_b sync3_master_b vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xsync3_stp sync3_slave phase sync3_master_b vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xsync3_sin sync3 sync3_slave vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xsync3_sip sync3 sync3_slave vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xsync3_skn sync3_slave sync3 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xsync3_skp sync3_slave sync3 vddd vddd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xsync3_sc sync3_slave rst vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ clear

* CLEAR
* Asserted while rst is low and for one ckw cycle after sync1 sees cal_gate rise. It forces every latch of the
* count, so it does not wait for the ripple.
xclear1n clear_pulse_b sync1 clear_pulse_g vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xclear2n clear_pulse_g sync2_slave vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xclear1p clear_pulse_b sync1 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xclear2p clear_pulse_b sync2_slave vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xclear3n clear rst clear_g vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ eleven clear gates
xclear4n clear_g clear_pulse_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ eleven clear gates
xclear3p clear rst vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ eleven clear gates
xclear4p clear clear_pulse_b vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ eleven clear gates
xclear5n clear_b clear vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ eleven clear gates
xclear5p clear_b clear vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ eleven clear gates
xrstn rst_b rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xrstp rst_b rst vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u

* GATED CLOCK
* sync3 changes only while phase is low, so a gate edge never cuts a pulse. In lock the synchroniser's clear holds
* sync3 low, which holds gated_b low. The phase pull-up is 6 um because with 2 um the NAND's slow rise left gated_b
* high for 83% of the period at ss, and the first count stage missed its precharge.
xgate1n gated phase gated_g vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u  $ two-high stack, fast fall
xgate2n gated_g sync3 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u  $ two-high stack, fast fall
xgate1p gated phase vddd vddd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.9p as=1.8p pd=6.6u ps=13.2u
xgate2p gated sync3 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xgate4n gated_b gated vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u  $ four clock gates of the first count stage
xgate4p gated_b gated vddd vddd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.9p as=1.8p pd=6.6u ps=13.2u  $ four clock gates of the first count stage

* COUNT
* The first stage is a TSPC toggle sized as the counter's divide-by-3 stages. Its clock stands low whenever
* the gate is shut or rst is low, and then only count0_state is undriven, so a weak keeper holds it through the
* read and the clear forces it low. The later stages run at 1.6 GHz or below and stay static. Their keepers are
* 1 um long, because at ss and -40 C a 0.3 um keeper held the minimum stages against their transmission gates.
xcount0_1p count0_u count0_state vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u
xcount0_1c count0_x gated_b count0_u vddd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u
xcount0_1n count0_x count0_state vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
xcount0_2p count0_y gated_b vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u
xcount0_2n count0_y count0_x count0_v vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xcount0_2c count0_v gated_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xcount0_3p count0_state count0_y vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u
xcount0_3c count0_state gated_b count0_w vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xcount0_3n count0_w count0_y vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xcount0_kn count0_state count0_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount0_kp count0_state count0_b vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount0_bn count0_b count0_state vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u  $ outside the loop, drives count1's clocks and cnt0
xcount0_bp count0_b count0_state vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u  $ outside the loop, drives count1's clocks and cnt0
xcount0_in count0 count0_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xcount0_ip count0 count0_b vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xcount0_c count0_state clear vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ clear
xcount0_outn cnt0 count0_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ the controller's wire
xcount0_outp cnt0 count0_b vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ the controller's wire
xcount1_mtn count1_master count0 count1_b vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xcount1_mtp count1_master count0_b count1_b vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xcount1_min count1_master_b count1_master vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xcount1_mip count1_master_b count1_master vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xcount1_mkn count1_master count1_master_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount1_mkp count1_master count1_master_b vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount1_stn count1_slave count0_b count1_master_b vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xcount1_stp count1_slave count0 count1_master_b vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xcount1_sin count1 count1_slave vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xcount1_sip count1 count1_slave vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xcount1_skn count1_slave count1 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount1_skp count1_slave count1 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount1_oin count1_b count1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xcount1_oip count1_b count1 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xcount1_mc count1_master clear vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ clear
xcount1_sc count1_slave clear_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ clear
xcount1_outn cnt1 count1_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ the controller's wire
xcount1_outp cnt1 count1_b vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ the controller's wire
xcount2_mtn count2_master count1 cnt2_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount2_mtp count2_master count1_b cnt2_b vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xcount2_min count2_master_b count2_master vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount2_mip count2_master_b count2_master vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xcount2_mkn count2_master count2_master_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount2_mkp count2_master count2_master_b vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount2_stn count2_slave count1_b count2_master_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount2_stp count2_slave count1 count2_master_b vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xcount2_sin cnt2 count2_slave vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount2_sip cnt2 count2_slave vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xcount2_skn count2_slave cnt2 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount2_skp count2_slave cnt2 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount2_oin cnt2_b cnt2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount2_oip cnt2_b cnt2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xcount2_mc count2_master clear vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ clear
xcount2_sc count2_slave clear_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ clear
xcount3_mtn count3_master cnt2 cnt3_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount3_mtp count3_master cnt2_b cnt3_b vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xcount3_min count3_master_b count3_master vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount3_mip count3_master_b count3_master vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xcount3_mkn count3_master count3_master_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount3_mkp count3_master count3_master_b vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount3_stn count3_slave cnt2_b count3_master_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount3_stp count3_slave cnt2 count3_master_b vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xcount3_sin cnt3 count3_slave vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount3_sip cnt3 count3_slave vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xcount3_skn count3_slave cnt3 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount3_skp count3_slave cnt3 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount3_oin cnt3_b cnt3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount3_oip cnt3_b cnt3 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xcount3_mc count3_master clear vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ clear
xcount3_sc count3_slave clear_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ clear
xcount4_mtn count4_master cnt3 cnt4_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount4_mtp count4_master cnt3_b cnt4_b vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xcount4_min count4_master_b count4_master vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount4_mip count4_master_b count4_master vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xcount4_mkn count4_master count4_master_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount4_mkp count4_master count4_master_b vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount4_stn count4_slave cnt3_b count4_master_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount4_stp count4_slave cnt3 count4_master_b vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xcount4_sin cnt4 count4_slave vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount4_sip cnt4 count4_slave vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xcount4_skn count4_slave cnt4 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount4_skp count4_slave cnt4 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount4_oin cnt4_b cnt4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount4_oip cnt4_b cnt4 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xcount4_mc count4_master clear vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ clear
xcount4_sc count4_slave clear_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ clear
xcount5_mtn count5_master cnt4 cnt5_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount5_mtp count5_master cnt4_b cnt5_b vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xcount5_min count5_master_b count5_master vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount5_mip count5_master_b count5_master vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xcount5_mkn count5_master count5_master_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount5_mkp count5_master count5_master_b vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount5_stn count5_slave cnt4_b count5_master_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount5_stp count5_slave cnt4 count5_master_b vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xcount5_sin cnt5 count5_slave vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount5_sip cnt5 count5_slave vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xcount5_skn count5_slave cnt5 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount5_skp count5_slave cnt5 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount5_oin cnt5_b cnt5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount5_oip cnt5_b cnt5 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xcount5_mc count5_master clear vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ clear
xcount5_sc count5_slave clear_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ clear
xcount6_mtn count6_master cnt5 cnt6_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount6_mtp count6_master cnt5_b cnt6_b vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xcount6_min count6_master_b count6_master vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount6_mip count6_master_b count6_master vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xcount6_mkn count6_master count6_master_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount6_mkp count6_master count6_master_b vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount6_stn count6_slave cnt5_b count6_master_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount6_stp count6_slave cnt5 count6_master_b vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xcount6_sin cnt6 count6_slave vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount6_sip cnt6 count6_slave vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xcount6_skn count6_slave cnt6 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount6_skp count6_slave cnt6 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount6_oin cnt6_b cnt6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount6_oip cnt6_b cnt6 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xcount6_mc count6_master clear vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ clear
xcount6_sc count6_slave clear_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ clear
xcount7_mtn count7_master cnt6 cnt7_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount7_mtp count7_master cnt6_b cnt7_b vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xcount7_min count7_master_b count7_master vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount7_mip count7_master_b count7_master vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xcount7_mkn count7_master count7_master_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount7_mkp count7_master count7_master_b vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount7_stn count7_slave cnt6_b count7_master_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount7_stp count7_slave cnt6 count7_master_b vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xcount7_sin cnt7 count7_slave vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount7_sip cnt7 count7_slave vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xcount7_skn count7_slave cnt7 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount7_skp count7_slave cnt7 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount7_oin cnt7_b cnt7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount7_oip cnt7_b cnt7 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xcount7_mc count7_master clear vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ clear
xcount7_sc count7_slave clear_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ clear
xcount8_mtn count8_master cnt7 cnt8_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount8_mtp count8_master cnt7_b cnt8_b vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xcount8_min count8_master_b count8_master vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount8_mip count8_master_b count8_master vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xcount8_mkn count8_master count8_master_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount8_mkp count8_master count8_master_b vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount8_stn count8_slave cnt7_b count8_master_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount8_stp count8_slave cnt7 count8_master_b vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xcount8_sin cnt8 count8_slave vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount8_sip cnt8 count8_slave vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xcount8_skn count8_slave cnt8 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount8_skp count8_slave cnt8 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount8_oin cnt8_b cnt8 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount8_oip cnt8_b cnt8 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xcount8_mc count8_master clear vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ clear
xcount8_sc count8_slave clear_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ clear
xcount9_mtn count9_master cnt8 cnt9_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount9_mtp count9_master cnt8_b cnt9_b vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xcount9_min count9_master_b count9_master vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount9_mip count9_master_b count9_master vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xcount9_mkn count9_master count9_master_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount9_mkp count9_master count9_master_b vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount9_stn count9_slave cnt8_b count9_master_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount9_stp count9_slave cnt8 count9_master_b vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xcount9_sin cnt9 count9_slave vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount9_sip cnt9 count9_slave vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xcount9_skn count9_slave cnt9 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount9_skp count9_slave cnt9 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount9_oin cnt9_b cnt9 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount9_oip cnt9_b cnt9 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xcount9_mc count9_master clear vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ clear
xcount9_sc count9_slave clear_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ clear
xcount10_mtn count10_master cnt9 cnt10_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount10_mtp count10_master cnt9_b cnt10_b vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xcount10_min count10_master_b count10_master vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount10_mip count10_master_b count10_master vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xcount10_mkn count10_master count10_master_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount10_mkp count10_master count10_master_b vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount10_stn count10_slave cnt9_b count10_master_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount10_stp count10_slave cnt9 count10_master_b vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xcount10_sin cnt10 count10_slave vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount10_sip cnt10 count10_slave vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xcount10_skn count10_slave cnt10 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount10_skp count10_slave cnt10 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xcount10_oin cnt10_b cnt10 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcount10_oip cnt10_b cnt10 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xcount10_mc count10_master clear vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ clear
xcount10_sc count10_slave clear_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ clear

* FREE-RUNNING WATCHDOG DIVIDER
* Not gated by cal_gate. wd is bit 5, 64 ckw cycles a period, and the divider is cleared while rst is low. The
* first stage is a TSPC toggle on wd_clock, sized as the count's, which stands low while ckw stands high, so its
* keeper and clear act as in the count's first stage.
xfree0_1p free0_u free0_state vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u
xfree0_1c free0_x wd_clock free0_u vddd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u
xfree0_1n free0_x free0_state vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
xfree0_2p free0_y wd_clock vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u
xfree0_2n free0_y free0_x free0_v vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xfree0_2c free0_v wd_clock vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xfree0_3p free0_state free0_y vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u
xfree0_3c free0_state wd_clock free0_w vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xfree0_3n free0_w free0_y vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xfree0_kn free0_state free0_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xfree0_kp free0_state free0_b vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xfree0_bn free0_b free0_state vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ outside the loop, drives free1's clocks
xfree0_bp free0_b free0_state vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ outside the loop, drives free1's clocks
xfree0_in free0 free0_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xfree0_ip free0 free0_b vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xfree0_c free0_state rst_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ clear
xfree1_mtn free1_master free0 free1_b vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xfree1_mtp free1_master free0_b free1_b vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xfree1_min free1_master_b free1_master vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xfree1_mip free1_master_b free1_master vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xfree1_mkn free1_master free1_master_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xfree1_mkp free1_master free1_master_b vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xfree1_stn free1_slave free0_b free1_master_b vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xfree1_stp free1_slave free0 free1_master_b vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xfree1_sin free1 free1_slave vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xfree1_sip free1 free1_slave vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xfree1_skn free1_slave free1 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xfree1_skp free1_slave free1 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xfree1_oin free1_b free1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xfree1_oip free1_b free1 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xfree1_mc free1_master rst_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ clear
xfree2_mtn free2_master free1 free2_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xfree2_mtp free2_master free1_b free2_b vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xfree2_min free2_master_b free2_master vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xfree2_mip free2_master_b free2_master vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xfree2_mkn free2_master free2_master_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xfree2_mkp free2_master free2_master_b vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xfree2_stn free2_slave free1_b free2_master_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xfree2_stp free2_slave free1 free2_master_b vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xfree2_sin free2 free2_slave vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xfree2_sip free2 free2_slave vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xfree2_skn free2_slave free2 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xfree2_skp free2_slave free2 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xfree2_oin free2_b free2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xfree2_oip free2_b free2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xfree2_mc free2_master rst_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ clear
xfree3_mtn free3_master free2 free3_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xfree3_mtp free3_master free2_b free3_b vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xfree3_min free3_master_b free3_master vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xfree3_mip free3_master_b free3_master vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xfree3_mkn free3_master free3_master_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xfree3_mkp free3_master free3_master_b vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xfree3_stn free3_slave free2_b free3_master_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xfree3_stp free3_slave free2 free3_master_b vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xfree3_sin free3 free3_slave vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xfree3_sip free3 free3_slave vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xfree3_skn free3_slave free3 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xfree3_skp free3_slave free3 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xfree3_oin free3_b free3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xfree3_oip free3_b free3 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xfree3_mc free3_master rst_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ clear
xfree4_mtn free4_master free3 free4_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xfree4_mtp free4_master free3_b free4_b vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xfree4_min free4_master_b free4_master vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xfree4_mip free4_master_b free4_master vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xfree4_mkn free4_master free4_master_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xfree4_mkp free4_master free4_master_b vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xfree4_stn free4_slave free3_b free4_master_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xfree4_stp free4_slave free3 free4_master_b vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xfree4_sin free4 free4_slave vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xfree4_sip free4 free4_slave vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xfree4_skn free4_slave free4 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xfree4_skp free4_slave free4 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xfree4_oin free4_b free4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xfree4_oip free4_b free4 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xfree4_mc free4_master rst_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ clear
xfree5_mtn free5_master free4 wd_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xfree5_mtp free5_master free4_b wd_b vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xfree5_min free5_master_b free5_master vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xfree5_mip free5_master_b free5_master vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xfree5_mkn free5_master free5_master_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xfree5_mkp free5_master free5_master_b vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xfree5_stn free5_slave free4_b free5_master_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xfree5_stp free5_slave free4 free5_master_b vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xfree5_sin wd free5_slave vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xfree5_sip wd free5_slave vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xfree5_skn free5_slave wd vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xfree5_skp free5_slave wd vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xfree5_oin wd_b wd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xfree5_oip wd_b wd vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xfree5_mc free5_master rst_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ clear

.ends cal_count

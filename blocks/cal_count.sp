.subckt cal_sync_flop vddd vss d q q_b phase phase_b rst
* Static, with keepers on both latches, twice the count's minimum, so that it settles within a 156 ps phase at ss.
* The keepers are 0.5 um long, short enough to regenerate a late cal_gate edge within the phase. The slave is cleared
* while rst is low, when ckw stands high and the slave is shut, so that the block has one operating point in lock.
xmtn master phase d vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmtp master phase_b d vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmin master_b master vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmip master_b master vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmkn master master_b vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xmkp master master_b vddd vddd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xstn q_b phase_b master_b vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xstp q_b phase master_b vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xsin q q_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xsip q q_b vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xskn q_b q vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xskp q_b q vddd vddd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xsc q_b rst vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ clear
.ends cal_sync_flop

.subckt cal_count_toggle vddd vss clock clock_b clear clear_b q q_b
* Minimum static toggle, 800 MHz and below. The keepers are 1 um long, because at ss and -40 C a 0.3 um keeper held
* the stage against its transmission gates. The master takes q_b through a NOR with clear, so while clear is high
* the open gate carries the cleared value and neither gate fights the clear, whatever the stage below it does.
xfeed1n feed q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xfeed2n feed clear vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xfeed1p feed_p clear vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xfeed2p feed q feed_p vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xmtn master clock feed vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmtp master clock_b feed vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmin master_b master vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmip master_b master vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xmkn master master_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xmkp master master_b vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xstn slave clock_b master_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xstp slave clock master_b vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xsin q slave vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xsip q slave vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xskn slave q vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xskp slave q vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xoin q_b q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xoip q_b q vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xmc master clear vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ clear
xsc slave clear_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ clear
.ends cal_count_toggle

.subckt cal_watch_toggle vddd vss clock clock_b clear q q_b
* Minimum static toggle of the watchdog divider, its master cleared while rst is low, with 1 um keepers as the count's.
xmtn master clock q_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmtp master clock_b q_b vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmin master_b master vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmip master_b master vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xmkn master master_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xmkp master master_b vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xstn slave clock_b master_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xstp slave clock master_b vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xsin q slave vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xsip q slave vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xskn slave q vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xskp slave q vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ keeper
xoin q_b q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xoip q_b q vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xmc master clear vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ clear
.ends cal_watch_toggle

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
xsync1 vddd vss cal_gate sync1 sync1_b phase phase_b rst cal_sync_flop
xsync2 vddd vss sync1 sync2 sync2_b phase phase_b rst cal_sync_flop
xsync3 vddd vss sync2 sync3 sync3_b phase phase_b rst cal_sync_flop

* CLEAR
* Asserted while rst is low and for one ckw cycle after sync1 sees cal_gate rise. It forces every latch of the
* count at once, so it does not wait for the ripple.
xclear1n clear_pulse_b sync1 clear_pulse_g vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xclear2n clear_pulse_g sync2_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xclear1p clear_pulse_b sync1 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xclear2p clear_pulse_b sync2_b vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xclear3n clear_request rst clear_g vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xclear4n clear_g clear_pulse_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xclear3p clear_request rst vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xclear4p clear_request clear_pulse_b vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xclear5n clear_b clear_request vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ ten slave clears and the taper
xclear5p clear_b clear_request vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ ten slave clears and the taper
xclear6n clear clear_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ eleven clears and ten feed gates
xclear6p clear clear_b vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ eleven clears and ten feed gates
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
* read and the clear forces it low. The second stage runs at 1.6 GHz and is the static toggle at three times the
* minimum, and the later stages are minimum toggles.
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
xcount1_feed1n count1_feed count1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ the master's feed, as in cal_count_toggle
xcount1_feed2n count1_feed clear vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xcount1_feed1p count1_feed_p clear vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xcount1_feed2p count1_feed count1 count1_feed_p vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xcount1_mtn count1_master count0 count1_feed vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xcount1_mtp count1_master count0_b count1_feed vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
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
xcount2 vddd vss count1 count1_b clear clear_b cnt2 cnt2_b cal_count_toggle
xcount3 vddd vss cnt2 cnt2_b clear clear_b cnt3 cnt3_b cal_count_toggle
xcount4 vddd vss cnt3 cnt3_b clear clear_b cnt4 cnt4_b cal_count_toggle
xcount5 vddd vss cnt4 cnt4_b clear clear_b cnt5 cnt5_b cal_count_toggle
xcount6 vddd vss cnt5 cnt5_b clear clear_b cnt6 cnt6_b cal_count_toggle
xcount7 vddd vss cnt6 cnt6_b clear clear_b cnt7 cnt7_b cal_count_toggle
xcount8 vddd vss cnt7 cnt7_b clear clear_b cnt8 cnt8_b cal_count_toggle
xcount9 vddd vss cnt8 cnt8_b clear clear_b cnt9 cnt9_b cal_count_toggle
xcount10 vddd vss cnt9 cnt9_b clear clear_b cnt10 cnt10_b cal_count_toggle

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
xfree2 vddd vss free1 free1_b rst_b free2 free2_b cal_watch_toggle
xfree3 vddd vss free2 free2_b rst_b free3 free3_b cal_watch_toggle
xfree4 vddd vss free3 free3_b rst_b free4 free4_b cal_watch_toggle
xfree5 vddd vss free4 free4_b rst_b wd wd_b cal_watch_toggle

.ends cal_count

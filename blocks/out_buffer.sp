.subckt out_buffer vdda vss inp inn clk_out clk_out_b

* BIAS
* The tail copies a reference set by rppd like the loads, so the swing tracks the resistor corner.
xra vdda bias vss rppd w=0.5u l=2.4u b=0 $ 1.4 kohm, with xrb about 0.17 mA at tt
xrb bias nb vss rppd w=0.5u l=2u b=0 $ 1.2 kohm, puts the pair's gate bias 0.2 V above the mirror gate for tail headroom
xmb nb nb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ mirror reference, 1:16 to the tail
xcbias bias vss cap_cmim w=10u l=10u $ 150 fF, keeps the input swing off the gate bias
xcnb nb vss cap_cmim w=10u l=10u $ 150 fF, keeps the input swing off the tail gate

* INPUT COUPLING
xcc_p inp gate_p cap_cmim w=8u l=8u $ 95 fF, passes about 75% of the tank swing into the pair
xcc_n inn gate_n cap_cmim w=8u l=8u $ 95 fF, passes about 75% of the tank swing into the pair
xrg_p bias gate_p vss rhigh w=0.5u l=6u b=0 $ 20 kohm, 2 ns, light load on the tank
xrg_n bias gate_n vss rhigh w=0.5u l=6u b=0 $ 20 kohm, 2 ns, light load on the tank

* PRE-AMPLIFIER
* Most of the gain is placed here, because the pair's delay is set by its loads and not by vdda.
xmt tail nb vss vss sg13_lv_nmos w=32u l=0.13u ng=16 ad=4.8p as=5.4p pd=36.8u ps=41.4u $ 1.7 mA at tt and 1.2 mA at ss, short of 1:16 because the tail node sits near 0.14 V
xma_p drain_p gate_p tail vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.2p as=1.2p pd=9.2u ps=9.2u $ about 10 fF at the tank; 12 um gave 4 fF more for little swing at ss
xma_n drain_n gate_n tail vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.2p as=1.2p pd=9.2u ps=9.2u $ about 10 fF at the tank; 12 um gave 4 fF more for little swing at ss
xrl_p vdda drain_p vss rppd w=1u l=1.8u b=0 $ 0.5 kohm, 20 ps into the output gates; 0.7 kohm gave more swing and more pushing
xrl_n vdda drain_n vss rppd w=1u l=1.8u b=0 $ 0.5 kohm, 20 ps into the output gates; 0.7 kohm gave more swing and more pushing
cwd_p drain_p vss 2f $ wire estimate
cwd_n drain_n vss 2f $ wire estimate

* OUTPUT GATE BIAS
* Each output's mean is fed back to its inverter's gates, which sit about 0.5 V apart around that level. Both devices
* then conduct at the trip point at every corner (at ss and -40 C the thresholds meet near vdda/2), and the loop holds
* the duty cycle near 50%. The wide split costs standing current at ff, and a narrower one left the output short of
* the rails at ss.
xrf_p clk_out sense_p vss rhigh w=0.5u l=3u b=0 $ 10 kohm, duty loop settles within about 1 ns
xrsn_p sense_p ngate_p vss rhigh w=0.5u l=2u b=0 $ 6.5 kohm, with xrup_p sets the gate split
xrsp_p sense_p pgate_p vss rhigh w=0.5u l=2u b=0 $ 6.5 kohm, with xrdn_p sets the gate split
xrup_p vdda ngate_p vss rhigh w=0.5u l=3u b=0 $ 10 kohm, lifts the NMOS gate about 0.25 V above sense_p
xrdn_p pgate_p vss vss rhigh w=0.5u l=3u b=0 $ 10 kohm, drops the PMOS gate about 0.25 V below sense_p
xcn_p drain_p ngate_p cap_cmim w=8u l=8u $ 95 fF, eight times the NMOS gate
xcp_p drain_p pgate_p cap_cmim w=10u l=10u $ 150 fF, six times the PMOS gate
xrf_n clk_out_b sense_n vss rhigh w=0.5u l=3u b=0 $ 10 kohm, duty loop settles within about 1 ns
xrsn_n sense_n ngate_n vss rhigh w=0.5u l=2u b=0 $ 6.5 kohm, with xrup_n sets the gate split
xrsp_n sense_n pgate_n vss rhigh w=0.5u l=2u b=0 $ 6.5 kohm, with xrdn_n sets the gate split
xrup_n vdda ngate_n vss rhigh w=0.5u l=3u b=0 $ 10 kohm, lifts the NMOS gate about 0.25 V above sense_n
xrdn_n pgate_n vss vss rhigh w=0.5u l=3u b=0 $ 10 kohm, drops the PMOS gate about 0.25 V below sense_n
xcn_n drain_n ngate_n cap_cmim w=8u l=8u $ 95 fF, eight times the NMOS gate
xcp_n drain_n pgate_n cap_cmim w=10u l=10u $ 150 fF, six times the PMOS gate

* OUTPUT STAGE
* A single inverter follows the pre-amplifier. Every inverter added between them brought about -0.03 ps/mV of
* supply pushing. No cross-coupling between the outputs, because a pair there held the state at ss and -40 C.
xmn3_p clk_out ngate_p vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.2p as=1.5p pd=9.2u ps=11.5u $ 50 fF in 35 to 50 ps; 10 um loaded the pair for no gain in swing
xmp3_p clk_out pgate_p vdda vdda sg13_lv_pmos w=16u l=0.13u ng=8 ad=2.4p as=2.7p pd=18.4u ps=20.7u $ twice the NMOS for equal edges
xmn3_n clk_out_b ngate_n vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.2p as=1.5p pd=9.2u ps=11.5u $ 50 fF in 35 to 50 ps; 10 um loaded the pair for no gain in swing
xmp3_n clk_out_b pgate_n vdda vdda sg13_lv_pmos w=16u l=0.13u ng=8 ad=2.4p as=2.7p pd=18.4u ps=20.7u $ twice the NMOS for equal edges
cwo_p clk_out vss 2f $ wire estimate
cwo_n clk_out_b vss 2f $ wire estimate

.ends out_buffer

.subckt out_buffer vdda vss inp inn en clk_out clk_out_b

* ENABLE
xmen_p en_b en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmen_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u

* BIAS
* The tail copies a reference set by rppd like the loads, so the swing tracks the resistor corner.
xmhead ref_top en_b vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u $ cuts the reference while en is low
xra ref_top bias vss rppd w=0.5u l=2.4u b=0 $ 1.4 kohm, with xrb about 0.17 mA at tt
xrb bias nb vss rppd w=0.5u l=2u b=0 $ 1.2 kohm, puts the pair's gate bias 0.2 V above the mirror gate for tail headroom
xmb nb nb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ mirror reference, 1:9 to the tail
xmoff nb en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ holds the tail off while en is low
xcbias bias vss cap_cmim w=10u l=10u $ 150 fF, keeps the input swing off the gate bias
xcnb nb vss cap_cmim w=10u l=10u $ 150 fF, keeps the input swing off the tail gate

* INPUT COUPLING
xcc_p inp gate_p cap_cmim w=8u l=8u $ 95 fF, passes about 75% of the tank swing into the pair
xcc_n inn gate_n cap_cmim w=8u l=8u $ 95 fF, passes about 75% of the tank swing into the pair
xrg_p bias gate_p vss rhigh w=0.5u l=6u b=0 $ 20 kohm, 2 ns, light load on the tank
xrg_n bias gate_n vss rhigh w=0.5u l=6u b=0 $ 20 kohm, 2 ns, light load on the tank

* PRE-AMPLIFIER
xmt tail nb vss vss sg13_lv_nmos w=18u l=0.13u ng=9 ad=2.4p as=3p pd=18.4u ps=23u $ 0.9 mA at tt with its drain near 0.17 V; 16 um missed an edge after a step at ss, -40 C
xma_p drain_p gate_p tail vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.2p as=1.2p pd=9.2u ps=9.2u $ steers the tail on 0.45 V differential, about 10 fF at the tank
xma_n drain_n gate_n tail vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.2p as=1.2p pd=9.2u ps=9.2u $ steers the tail on 0.45 V differential, about 10 fF at the tank
xrl_p vdda drain_p vss rppd w=1u l=4.4u b=0 $ 1.2 kohm, gain 1.3 at 6.4 GHz and ss into the first stage's 40 and 60 fF
xrl_n vdda drain_n vss rppd w=1u l=4.4u b=0 $ 1.2 kohm, gain 1.3 at 6.4 GHz and ss into the first stage's 40 and 60 fF
cwd_p drain_p vss 2f $ wire estimate
cwd_n drain_n vss 2f $ wire estimate
xcdd drain_p drain_n cap_cmim w=1.6u l=1.6u $ 4 fF, keeps the capacitance at the tank within 6% of the old buffer's; without it the lighter drains added 10% at ff

* FIRST STAGE BIAS
* Each split-gate stage is biased from its own output, a loop with one inversion. The NMOS gate sits above and the PMOS
* gate below a sense node that follows the output's mean, so both devices conduct at the trip point at every corner.
* The sense capacitance is split between the rails and the gate resistors are about 10 kohm, so the bias follows a
* supply step within about 1 ns. Lower gate resistors (3.4 kohm) cost 17% of each stage's gain at ss.
xrf_p first_p sense_p vss rhigh w=0.5u l=6.6u b=0 $ 20 kohm, with 100 fF about 1 ns
xcsh_p vdda sense_p cap_cmim w=5.8u l=5.8u $ 50 fF, half the sense capacitance to vdda, so sense_p moves half a supply step at once
xcsl_p sense_p vss cap_cmim w=5.8u l=5.8u $ 50 fF, the other half
xrsn_p sense_p ngate_p vss rhigh w=0.5u l=6.5u b=0 $ 19.5 kohm, with xrup_p lifts ngate_p about 0.28 V above sense_p
xrsp_p sense_p pgate_p vss rhigh w=0.5u l=6.5u b=0 $ 19.5 kohm, with xrdn_p drops pgate_p about 0.28 V below sense_p
xrup_p vdda ngate_p vss rhigh w=0.5u l=7u b=0 $ 21 kohm, gates 0.55 to 0.61 V apart
xrdn_p pgate_p vss vss rhigh w=0.5u l=7u b=0 $ 21 kohm, gates 0.55 to 0.61 V apart
xcn_p drain_p ngate_p cap_cmim w=5.2u l=5.2u $ 40 fF, the gates get about 86% of the drain's swing
xcp_p drain_p pgate_p cap_cmim w=6.3u l=6.3u $ 60 fF, larger for the PMOS gate's larger capacitance
xrf_n first_n sense_n vss rhigh w=0.5u l=6.6u b=0 $ 20 kohm, with 100 fF about 1 ns
xcsh_n vdda sense_n cap_cmim w=5.8u l=5.8u $ 50 fF, half the sense capacitance to vdda, so sense_n moves half a supply step at once
xcsl_n sense_n vss cap_cmim w=5.8u l=5.8u $ 50 fF, the other half
xrsn_n sense_n ngate_n vss rhigh w=0.5u l=6.5u b=0 $ 19.5 kohm, with xrup_n lifts ngate_n about 0.28 V above sense_n
xrsp_n sense_n pgate_n vss rhigh w=0.5u l=6.5u b=0 $ 19.5 kohm, with xrdn_n drops pgate_n about 0.28 V below sense_n
xrup_n vdda ngate_n vss rhigh w=0.5u l=7u b=0 $ 21 kohm, gates 0.55 to 0.61 V apart
xrdn_n pgate_n vss vss rhigh w=0.5u l=7u b=0 $ 21 kohm, gates 0.55 to 0.61 V apart
xcn_n drain_n ngate_n cap_cmim w=5.2u l=5.2u $ 40 fF, the gates get about 86% of the drain's swing
xcp_n drain_n pgate_n cap_cmim w=6.3u l=6.3u $ 60 fF, larger for the PMOS gate's larger capacitance

* FIRST STAGE
xmn1_p first_p ngate_p vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.45p as=0.9p pd=3.6u ps=7.2u $ gain 2 at 6.4 GHz and ss into the second stage
xmp1_p first_p pgate_p vdda vdda sg13_lv_pmos w=6u l=0.13u ng=3 ad=1.2p as=1.2p pd=9.2u ps=9.2u $ twice the NMOS
xmn1_n first_n ngate_n vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.45p as=0.9p pd=3.6u ps=7.2u $ gain 2 at 6.4 GHz and ss into the second stage
xmp1_n first_n pgate_n vdda vdda sg13_lv_pmos w=6u l=0.13u ng=3 ad=1.2p as=1.2p pd=9.2u ps=9.2u $ twice the NMOS
cwf_p first_p vss 2f $ wire estimate
cwf_n first_n vss 2f $ wire estimate

* SECOND STAGE BIAS
* Like the first stage's. A plain inverter here had a gain of 0.9 at ss and 0.5 at ss and -40 C.
xrf2_p second_p sense2_p vss rhigh w=0.5u l=6.6u b=0 $ 20 kohm, with 100 fF about 1 ns
xcsh2_p vdda sense2_p cap_cmim w=5.8u l=5.8u $ 50 fF, half the sense capacitance to vdda
xcsl2_p sense2_p vss cap_cmim w=5.8u l=5.8u $ 50 fF, the other half
xrsn2_p sense2_p ngate2_p vss rhigh w=0.5u l=6.5u b=0 $ 19.5 kohm, with xrup2_p lifts ngate2_p about 0.25 V above sense2_p
xrsp2_p sense2_p pgate2_p vss rhigh w=0.5u l=6.5u b=0 $ 19.5 kohm, with xrdn2_p drops pgate2_p about 0.25 V below sense2_p
xrup2_p vdda ngate2_p vss rhigh w=0.5u l=8.7u b=0 $ 26 kohm, gates 0.49 to 0.54 V apart, the larger input needs less split
xrdn2_p pgate2_p vss vss rhigh w=0.5u l=8.7u b=0 $ 26 kohm, gates 0.49 to 0.54 V apart
xcn2_p first_p ngate2_p cap_cmim w=5.8u l=5.8u $ 50 fF, the gates get about 86% of the first stage's swing
xcp2_p first_p pgate2_p cap_cmim w=7.3u l=7.3u $ 80 fF, larger for the PMOS gate's larger capacitance
xrf2_n second_n sense2_n vss rhigh w=0.5u l=6.6u b=0 $ 20 kohm, with 100 fF about 1 ns
xcsh2_n vdda sense2_n cap_cmim w=5.8u l=5.8u $ 50 fF, half the sense capacitance to vdda
xcsl2_n sense2_n vss cap_cmim w=5.8u l=5.8u $ 50 fF, the other half
xrsn2_n sense2_n ngate2_n vss rhigh w=0.5u l=6.5u b=0 $ 19.5 kohm, with xrup2_n lifts ngate2_n about 0.25 V above sense2_n
xrsp2_n sense2_n pgate2_n vss rhigh w=0.5u l=6.5u b=0 $ 19.5 kohm, with xrdn2_n drops pgate2_n about 0.25 V below sense2_n
xrup2_n vdda ngate2_n vss rhigh w=0.5u l=8.7u b=0 $ 26 kohm, gates 0.49 to 0.54 V apart, the larger input needs less split
xrdn2_n pgate2_n vss vss rhigh w=0.5u l=8.7u b=0 $ 26 kohm, gates 0.49 to 0.54 V apart
xcn2_n first_n ngate2_n cap_cmim w=5.8u l=5.8u $ 50 fF, the gates get about 86% of the first stage's swing
xcp2_n first_n pgate2_n cap_cmim w=7.3u l=7.3u $ 80 fF, larger for the PMOS gate's larger capacitance

* SECOND STAGE
xmn2_p second_p ngate2_p vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u $ fan-out 2.5 into the output stage, gain 1.8 at 6.4 GHz and ss
xmp2_p second_p pgate2_p vdda vdda sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.2p as=1.8p pd=9.2u ps=13.8u $ twice the NMOS
xmn2_n second_n ngate2_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u $ fan-out 2.5 into the output stage, gain 1.8 at 6.4 GHz and ss
xmp2_n second_n pgate2_n vdda vdda sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.2p as=1.8p pd=9.2u ps=13.8u $ twice the NMOS
cws_p second_p vss 2f $ wire estimate
cws_n second_n vss 2f $ wire estimate

* OUTPUT STAGE
* The output inverter is AC-coupled and biased from its own output, so the mean of clk_out, and with it the duty
* cycle, settles at the inverter's own trip point. Driven directly from second_p, the duty cycle was 55 to 56% at ss
* and at ss with fast passives, because the second stage's partial swing is not symmetric about that trip point.
* No cross-coupling between the outputs. A pair there held the state when the first stage lost its gain.
xco_p second_p out_gate_p cap_cmim w=12.9u l=12.9u $ 250 fF, passes about 90% of second_p
xrfo_p clk_out out_gate_p vss rhigh w=0.5u l=6.6u b=0 $ 20 kohm, about 6 ns with xco_p, feeds back under 1% of clk_out at 6.4 GHz
xmn3_p clk_out out_gate_p vss vss sg13_lv_nmos w=10u l=0.13u ng=5 ad=1.8p as=2.4p pd=13.8u ps=18.4u $ 50 fF plus its own drains in a quarter period at ss and -40 C
xmp3_p clk_out out_gate_p vdda vdda sg13_lv_pmos w=20u l=0.13u ng=10 ad=3p as=3.6p pd=23u ps=27.6u $ twice the NMOS for equal edges
xco_n second_n out_gate_n cap_cmim w=12.9u l=12.9u $ 250 fF, passes about 90% of second_n
xrfo_n clk_out_b out_gate_n vss rhigh w=0.5u l=6.6u b=0 $ 20 kohm, about 6 ns with xco_n, feeds back under 1% of clk_out_b at 6.4 GHz
xmn3_n clk_out_b out_gate_n vss vss sg13_lv_nmos w=10u l=0.13u ng=5 ad=1.8p as=2.4p pd=13.8u ps=18.4u $ 50 fF plus its own drains in a quarter period at ss and -40 C
xmp3_n clk_out_b out_gate_n vdda vdda sg13_lv_pmos w=20u l=0.13u ng=10 ad=3p as=3.6p pd=23u ps=27.6u $ twice the NMOS for equal edges
cwg_p out_gate_p vss 2f $ wire estimate
cwg_n out_gate_n vss 2f $ wire estimate
cwo_p clk_out vss 2f $ wire estimate
cwo_n clk_out_b vss 2f $ wire estimate

* PARKING
* While en is low every stage's gates are pulled to a rail, so no inverter draws standing current, clk_out rests low
* and clk_out_b high. The output gates must be held as well, or their own bias would settle them at the trip point.
xmpark_np ngate_p en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmpark_pp pgate_p en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmpark_nn ngate_n en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmpark_pn pgate_n en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmpark2_np ngate2_p en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmpark2_pp pgate2_p en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmpark2_nn ngate2_n en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmpark2_pn pgate2_n en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmpark3_p out_gate_p en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ holds the gate above 0.75 vdda against xrfo_p
xmpark3_n out_gate_n en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u

.ends out_buffer

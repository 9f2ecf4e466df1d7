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
xmt tail nb vss vss sg13_lv_nmos w=18u l=0.13u ng=9 ad=2.4p as=3p pd=18.4u ps=23u $ 1.5 mA at tt; 16 um missed an edge after a step at ss, -40 C
xma_p drain_p gate_p tail vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.2p as=1.2p pd=9.2u ps=9.2u $ steers the tail on 0.45 V differential, about 10 fF at the tank
xma_n drain_n gate_n tail vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.2p as=1.2p pd=9.2u ps=9.2u $ steers the tail on 0.45 V differential, about 10 fF at the tank
xrl_p vdda drain_p vss rppd w=1u l=4.4u b=0 $ 1.2 kohm, 0.6 to 0.7 V per side, 25 ps into the first stage's gates
xrl_n vdda drain_n vss rppd w=1u l=4.4u b=0 $ 1.2 kohm, 0.6 to 0.7 V per side, 25 ps into the first stage's gates
cwd_p drain_p vss 2f $ wire estimate
cwd_n drain_n vss 2f $ wire estimate

* FIRST STAGE BIAS
* Each output's mean is fed back to the first stage's gates, which sit about 0.6 V apart about that level. The first stage
* then draws current at its trip point at every corner (at ss and -40 C both thresholds meet near vdda/2, where a
* plain self-biased inverter has no gain at 6.4 GHz), and the loop holds the output duty near 50%. Note that with
* the oscillator stopped the loop rings, and the outputs run near 2 GHz.
xrf_p clk_out sense_p vss rhigh w=0.5u l=3u b=0 $ 10 kohm, duty loop settles within about 1 ns
xrsn_p sense_p ngate_p vss rhigh w=0.5u l=2u b=0 $ 6.5 kohm, with xrup_p sets the gate split
xrsp_p sense_p pgate_p vss rhigh w=0.5u l=2u b=0 $ 6.5 kohm, with xrdn_p sets the gate split
xrup_p vdda ngate_p vss rhigh w=0.5u l=2.2u b=0 $ 7 kohm, lifts the NMOS gate about 0.3 V above sense_p; 17 kohm (0.15 V) missed edges at ss with fast passives and 1.11 V
xrdn_p pgate_p vss vss rhigh w=0.5u l=2.2u b=0 $ 7 kohm, drops the PMOS gate about 0.3 V below sense_p
xcn_p drain_p ngate_p cap_cmim w=8u l=8u $ 95 fF, ten times the NMOS gate
xcp_p drain_p pgate_p cap_cmim w=8u l=8u $ 95 fF, five times the PMOS gate
xrf_n clk_out_b sense_n vss rhigh w=0.5u l=3u b=0 $ 10 kohm, duty loop settles within about 1 ns
xrsn_n sense_n ngate_n vss rhigh w=0.5u l=2u b=0 $ 6.5 kohm, with xrup_n sets the gate split
xrsp_n sense_n pgate_n vss rhigh w=0.5u l=2u b=0 $ 6.5 kohm, with xrdn_n sets the gate split
xrup_n vdda ngate_n vss rhigh w=0.5u l=2.2u b=0 $ 7 kohm, lifts the NMOS gate about 0.3 V above sense_n; 17 kohm (0.15 V) missed edges at ss with fast passives and 1.11 V
xrdn_n pgate_n vss vss rhigh w=0.5u l=2.2u b=0 $ 7 kohm, drops the PMOS gate about 0.3 V below sense_n
xcn_n drain_n ngate_n cap_cmim w=8u l=8u $ 95 fF, ten times the NMOS gate
xcp_n drain_n pgate_n cap_cmim w=8u l=8u $ 95 fF, five times the PMOS gate

* PARKING
* While en is low the first gates are pulled to one rail, so clk_out rests low and clk_out_b high.
xmpark_np ngate_p en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmpark_pp pgate_p en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmpark_nn ngate_n en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmpark_pn pgate_n en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u

* FIRST STAGE
xmn1_p first_p ngate_p vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u $ fan-out 2, keeps the pre-amplifier's load near 25 fF
xmp1_p first_p pgate_p vdda vdda sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.2p as=1.8p pd=9.2u ps=13.8u $ twice the NMOS
xmn1_n first_n ngate_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u $ fan-out 2, keeps the pre-amplifier's load near 25 fF
xmp1_n first_n pgate_n vdda vdda sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.2p as=1.8p pd=9.2u ps=13.8u $ twice the NMOS

* SECOND STAGE
xmn2_p second_p first_p vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.2p as=1.2p pd=9.2u ps=9.2u $ fan-out 1.7 into the output stage; 8 um missed edges at ss, -40 C and 1.11 V
xmp2_p second_p first_p vdda vdda sg13_lv_pmos w=12u l=0.13u ng=6 ad=1.8p as=2.4p pd=13.8u ps=18.4u $ twice the NMOS
xmn2_n second_n first_n vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.2p as=1.2p pd=9.2u ps=9.2u $ fan-out 1.7 into the output stage; 8 um missed edges at ss, -40 C and 1.11 V
xmp2_n second_n first_n vdda vdda sg13_lv_pmos w=12u l=0.13u ng=6 ad=1.8p as=2.4p pd=13.8u ps=18.4u $ twice the NMOS

* OUTPUT STAGE
* No cross-coupling between the outputs. A pair there held the state when the first stage lost its gain.
xmn3_p clk_out second_p vss vss sg13_lv_nmos w=10u l=0.13u ng=5 ad=1.8p as=2.4p pd=13.8u ps=18.4u $ 50 fF plus its own drains in a quarter period at ss and -40 C
xmp3_p clk_out second_p vdda vdda sg13_lv_pmos w=20u l=0.13u ng=10 ad=3p as=3.6p pd=23u ps=27.6u $ twice the NMOS for equal edges
xmn3_n clk_out_b second_n vss vss sg13_lv_nmos w=10u l=0.13u ng=5 ad=1.8p as=2.4p pd=13.8u ps=18.4u $ 50 fF plus its own drains in a quarter period at ss and -40 C
xmp3_n clk_out_b second_n vdda vdda sg13_lv_pmos w=20u l=0.13u ng=10 ad=3p as=3.6p pd=23u ps=27.6u $ twice the NMOS for equal edges
cwo_p clk_out vss 2f $ wire estimate
cwo_n clk_out_b vss 2f $ wire estimate

.ends out_buffer

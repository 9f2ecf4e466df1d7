.subckt out_buffer vdda vss inp inn clk_out clk_out_b

* INPUT COUPLING AND SELF-BIAS
xcc_p inp gate_p cap_cmim w=9u l=9u $ 120 fF, six times the first gate, passes 85% of the swing
xcc_n inn gate_n cap_cmim w=9u l=9u $ 120 fF, six times the first gate, passes 85% of the swing
xrf_p gate_p first_p vss rhigh w=0.5u l=10u b=0 $ 30 kohm, light load on the tank
xrf_n gate_n first_n vss rhigh w=0.5u l=10u b=0 $ 30 kohm, light load on the tank

* FIRST STAGE
xmn1_p first_p gate_p vss vss sg13_lv_nmos w=5u l=0.13u ng=3 ad=1p as=1p pd=4.53u ps=4.53u $ largest first stage within 20 fF input at ff
xmp1_p first_p gate_p vdda vdda sg13_lv_pmos w=10u l=0.13u ng=5 ad=1.8p as=1.8p pd=7.8u ps=7.8u $ twice the NMOS, trip point near vdda/2
xmn1_n first_n gate_n vss vss sg13_lv_nmos w=5u l=0.13u ng=3 ad=1p as=1p pd=4.53u ps=4.53u $ largest first stage within 20 fF input at ff
xmp1_n first_n gate_n vdda vdda sg13_lv_pmos w=10u l=0.13u ng=5 ad=1.8p as=1.8p pd=7.8u ps=7.8u $ twice the NMOS, trip point near vdda/2

* SECOND STAGE
xmn2_p second_p first_p vss vss sg13_lv_nmos w=9u l=0.13u ng=5 ad=1.62p as=1.62p pd=7.2u ps=7.2u $ fan-out 1.8, keeps some gain at ss
xmp2_p second_p first_p vdda vdda sg13_lv_pmos w=18u l=0.13u ng=9 ad=3p as=3p pd=13u ps=13u $ same ratio as the first stage, so the trip points match
xmn2_n second_n first_n vss vss sg13_lv_nmos w=9u l=0.13u ng=5 ad=1.62p as=1.62p pd=7.2u ps=7.2u $ fan-out 1.8, keeps some gain at ss
xmp2_n second_n first_n vdda vdda sg13_lv_pmos w=18u l=0.13u ng=9 ad=3p as=3p pd=13u ps=13u $ same ratio as the first stage, so the trip points match

* OUTPUT STAGE
xmn3_p clk_out_b second_p vss vss sg13_lv_nmos w=14u l=0.13u ng=7 ad=2.4p as=2.4p pd=10.4u ps=10.4u $ 20 ps edges into 50 fF at tt
xmp3_p clk_out_b second_p vdda vdda sg13_lv_pmos w=28u l=0.13u ng=14 ad=4.2p as=4.8p pd=18.2u ps=20.8u $ twice the NMOS for equal edges
xmn3_n clk_out second_n vss vss sg13_lv_nmos w=14u l=0.13u ng=7 ad=2.4p as=2.4p pd=10.4u ps=10.4u $ 20 ps edges into 50 fF at tt
xmp3_n clk_out second_n vdda vdda sg13_lv_pmos w=28u l=0.13u ng=14 ad=4.2p as=4.8p pd=18.2u ps=20.8u $ twice the NMOS for equal edges

* OUTPUT CROSS-COUPLING
xmn4_p clk_out_b clk_out vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u $ one seventh of the driver, aligns the outputs without latching
xmp4_p clk_out_b clk_out vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u $ one seventh of the driver, aligns the outputs without latching
xmn4_n clk_out clk_out_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u $ one seventh of the driver, aligns the outputs without latching
xmp4_n clk_out clk_out_b vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u $ one seventh of the driver, aligns the outputs without latching

.ends out_buffer

.subckt pfd vddd vss ref fb up upb dn dnb late reset_b

* STATE FLOPS
xff_up qu qnu ref vddd reset_d2 vddd vss sg13g2_dfrbp_1
xff_dn qd qnd fb vddd reset_d2 vddd vss sg13g2_dfrbp_1

* RESET PATH
* Two buffers after the gate hold the reset back by about 150 ps, so both
* outputs reach full swing before they clear and the pump has no dead zone.
xand reset_n qu qd vddd vss sg13g2_nand2_1
xdelay1 reset_d1 reset_n vddd vss sg13g2_buf_1
xdelay2 reset_d2 reset_d1 vddd vss sg13g2_buf_2 $ x2 for the output buffer's load, keeps the up and dn widths

* The controller's feedback watchdog clears on every reset pulse. It gets its own
* buffer, so the wire to the controller does not slow the state flops' reset.
xreset_out reset_b reset_d2 vddd vss sg13g2_buf_1

* OUTPUT DRIVERS
* Q lags Q_N by one inverter inside the flop. The weak cross-coupled pair
* pulls each complement onto the crossing of its partner.
xup up qnu vddd vss sg13g2_inv_2
xupb upb qu vddd vss sg13g2_inv_2
xup_latch1 up upb vddd vss sg13g2_inv_1
xup_latch2 upb up vddd vss sg13g2_inv_1

xdn dn qnd vddd vss sg13g2_inv_2
xdnb dnb qd vddd vss sg13g2_inv_2
xdn_latch1 dn dnb vddd vss sg13g2_inv_1
xdn_latch2 dnb dn vddd vss sg13g2_inv_1

* LATE DETECTOR
* Either state alone for longer than the delay line (about 1 ns) clocks late high. The
* exclusive OR leaves out the reset overlap, which lasts about 0.5 ns in every cycle. Three
* reference edges then clear late, counted by a shift register that is held clear while late
* is low and while the long state lasts, so every long event restarts the count.
xany any qu qd vddd vss sg13g2_xor2_1
xlate_delay1 any_d1 any vddd vss sg13g2_dlygate4sd3_1
xlate_delay2 any_d2 any_d1 vddd vss sg13g2_dlygate4sd3_1
xlate_delay3 any_d3 any_d2 vddd vss sg13g2_dlygate4sd3_1
xlong long any any_d3 vddd vss sg13g2_and2_1
xlong_b long_b long vddd vss sg13g2_inv_1
xcount_clear count_clear_b late long_b vddd vss sg13g2_and2_1
xff_late late late_n long vddd clear_b vddd vss sg13g2_dfrbp_1
xff_count1 count1 count1_n ref_count vddd count_clear_b vddd vss sg13g2_dfrbp_1
xff_count2 count2 count2_n ref_count count1 count_clear_b vddd vss sg13g2_dfrbp_1
xff_count3 count3 clear_b ref_count count2 count_clear_b vddd vss sg13g2_dfrbp_1

* The counter's clock is buffered, and fb carries an equal buffer, so that ref and fb
* load the state flops alike. Three flop clocks on ref alone delayed the reference state.
xref_count ref_count ref vddd vss sg13g2_buf_1
xfb_balance fb_balance fb vddd vss sg13g2_buf_1

.ends pfd

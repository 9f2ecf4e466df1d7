.subckt pfd vddd vss ref fb up upb dn dnb

* STATE FLOPS
xff_up qu qnu ref vddd reset_b vddd vss sg13g2_dfrbp_1
xff_dn qd qnd fb vddd reset_b vddd vss sg13g2_dfrbp_1

* RESET PATH
* Two buffers after the gate hold the reset back by about 150 ps, so both
* outputs reach full swing before they clear and the pump has no dead zone.
xand reset_n qu qd vddd vss sg13g2_nand2_1
xdelay1 reset_d1 reset_n vddd vss sg13g2_buf_1
xdelay2 reset_b reset_d1 vddd vss sg13g2_buf_1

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

.ends pfd

.subckt pll_core vdda vddd vss ref iref_vco iref_cp band0 band1 band2 band3 hard filt vco_en s_sel div_rst cp_en
+ preset clk_out clk_out_b outp outn vtune fb late vtune_low vtune_high pfd_reset_b ckw

* OSCILLATOR
xvco vdda vss iref_vco filt vco_en vtune band0 band1 band2 band3 hard outp outn vco

* FEEDBACK
xdiv vdda vddd vss outp outn s_sel div_rst fb ckw divider
xpfd vddd vss ref fb up upb dn dnb late pfd_reset_b pfd
xcp vdda vss iref_cp up upb dn dnb cp_en preset hard vtune cp
xlf vtune vss vdda preset loop_filter

* TUNING WINDOW
xwindow vdda vddd vss vtune vtune_low vtune_high vtune_window

* OUTPUT
xbuf vdda vss outp outn vco_en clk_out clk_out_b out_buffer

* WIRE ESTIMATES
cwoutp outp vss 8f      $ wire estimate, tank to prescaler and buffer, 100 um on Metal5
cwoutn outn vss 8f      $ wire estimate, tank to prescaler and buffer, 100 um on Metal5
cwtune vtune vss 15f    $ wire estimate, pump and filter to varactors, 200 um
cwfb fb vss 4f          $ wire estimate, counter to PFD, 50 um
cwup up vss 2f          $ wire estimate
cwdn dn vss 2f          $ wire estimate
cwupb upb vss 2f        $ wire estimate
cwdnb dnb vss 2f        $ wire estimate
cwlate late vss 4f      $ wire estimate, PFD to controller, 50 um
cwreset pfd_reset_b vss 4f $ wire estimate, PFD to controller, 50 um
cwlow vtune_low vss 4f  $ wire estimate, comparator to controller, 50 um
cwhigh vtune_high vss 4f $ wire estimate, comparator to controller, 50 um
cwckw ckw vss 5f       $ wire estimate, counter to the calibration count, 60 um
.ends pll_core

.subckt pll vdda vddd vss ref iref_vco iref_cp band0 band1 band2 band3 hard filt vco_en s_sel div_rst cp_en preset
+ clk_out clk_out_b outp outn vtune fb late vtune_low vtune_high pfd_reset_b cal_gate wd
+ cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 cnt10

xcore vdda vddd vss ref iref_vco iref_cp band0 band1 band2 band3 hard filt vco_en s_sel div_rst cp_en preset
+ clk_out clk_out_b outp outn vtune fb late vtune_low vtune_high pfd_reset_b ckw pll_core

* CALIBRATION COUNT
xcal vddd vss ckw div_rst cal_gate wd cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 cnt10 cal_count

* WIRE ESTIMATES
cwwd wd vss 4f          $ wire estimate, calibration count to controller, 50 um
cwcnt0 cnt0 vss 4f      $ wire estimate, calibration count to controller, 50 um
cwcnt1 cnt1 vss 4f
cwcnt2 cnt2 vss 4f
cwcnt3 cnt3 vss 4f
cwcnt4 cnt4 vss 4f
cwcnt5 cnt5 vss 4f
cwcnt6 cnt6 vss 4f
cwcnt7 cnt7 vss 4f
cwcnt8 cnt8 vss 4f
cwcnt9 cnt9 vss 4f
cwcnt10 cnt10 vss 4f
.ends pll

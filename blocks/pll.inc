.subckt pll vdda vddd vss ref iref_vco iref_cp band0 band1 band2 band3 hard filt vco_en s_sel div_rst cp_en preset
+ clk_out clk_out_b outp outn vtune fb late vtune_low vtune_high pfd_reset_b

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
xbuf vdda vss outp outn clk_out clk_out_b out_buffer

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
cwckw ckw vss 5f       $ wire estimate, counter to where the calibration count will sit, 60 um
.ends pll

.subckt vco vdda vss iref filt en vtune band0 band1 band2 band3 hard outp outn
xbias vdda vss iref filt vbp vco_bias
xcore vdda vss vbp ct outp outn en vco_core
xtune vdda vss outp outn vtune band0 band1 band2 band3 hard filt vco_tune
xcoil outp outn ct coil
.ends vco

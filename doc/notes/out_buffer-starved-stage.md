# out_buffer: current-starved middle stage made pushing worse

## Cause
Seen in the schematic runs of the duty bench at every corner and of the static pushing run at tt, on a variant whose middle stage drew its current through shared NMOS and PMOS current sources. Their gates were biased from rhigh and diode-connected devices, later also filtered with rhigh and cap_cmim, so the current would not follow the ripple and the stage's delay would grow with vdda. With unfiltered bias branches the duty cycle was 65 to 86%, which points to unequal pull-up and pull-down currents from the two separate branches. With the filters in place the static run gave -94 fs/mV on clk_out and -56 fs/mV on clk_out_b, so the two outputs drifted apart and the worse one was beyond the plain chain's -83 fs/mV. The constant-current ramps left the output inverter a slow partial swing (0.31 to 0.86 V), and its crossing moved with its own supply-dependent trip point.

## Fix
The variant was dropped and the middle stage is a plain inverter.

# out_buffer doubles the frequency step at the filt edge at ff

This came from the start-up run of the vco bench at ff (`signoff sim signoff/pll.toml vco --corner ff`, hardened
mode, band 8, schematic), which reads `startup_drift_mhz`, the spread of the frequency over 10 ns windows after
`filt` rises.

## Cause

With the buffer's CML pre-amplifier the run reads 13.5 MHz. The same deck with the earlier inverter buffer in its
place reads 6.4 MHz, so the new buffer adds about 7 MHz. The cause is not measured. The likeliest one is that the
pair's gate capacitance, seen by the tank through 95 fF, changes with the tank's swing while the bias settles after
the `filt` edge. At tt, ss and ss with -40 C the same figure reads 0.14, 0.12 and 0.04 MHz.

## Fix

Not fixed. A smaller input coupling capacitor or a pair biased further into strong inversion would reduce the
swing-dependent part, at some cost in swing at ss and -40 C.

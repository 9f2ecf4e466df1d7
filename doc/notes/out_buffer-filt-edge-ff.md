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

With the single output inverter behind the pre-amplifier (note out_buffer-pushing-variants) the same run reads
0.116 MHz at ff, and 0.079 and 0.128 MHz at tt and ss. The pair, its coupling and its bias are unchanged, so the
earlier 13.5 MHz more likely came from the two inverters that were removed, whose split-gate duty loop rang near
2 GHz while the tank's swing settled. This was not confirmed by a separate run.

The single-inverter buffer was taken out again. The whole sign-off run of commit 92e0d6a, with the two-inverter
buffer back and the source's gate driven from vbp itself (note vco-tail-gate-enable), reads 0.94 MHz at ff, 1.32 MHz
at tt and 0.013 MHz at ss, inside the 3 MHz aim, so the item has left the pending list. The two inverters alone
therefore did not cause the 13.5 MHz. The enable's pass switch, which stood between vbp and the source's gate while
filt rose, is the likelier cause, but no run compared the two with nothing else changed.

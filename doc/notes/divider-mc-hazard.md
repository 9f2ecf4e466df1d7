# Static hazard in a shifted modulus window

Seen in schematic runs of the divider bench at ss, 6.2 and 7.2 GHz, s_sel = 1, while trying a modulus window on the divide-by-3 states 10 and 01: 34 and 37 cycles instead of 32.

## Cause

In that window `mc` was held high by `q1` in the first state and by `q2` in the second. `q1` falls on the fast pull-down of its TSPC stage, and `q2` rises on the slower pull-up, so both inputs were low for about 100 ps. `mc` dipped to 0.6 V, the mode switch and its bypass in the prescaler were both half on, and the first master latch held its output for several input cycles.

## Fix

The window was returned to the states 00 and 10, in which `q2b` stays high across the boundary, so only one input of the gate moves at each edge.

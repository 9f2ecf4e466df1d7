# Self-biased CML-to-CMOS converter lost a count

Seen in a schematic run of the divider bench at tt, 6.4 GHz, s_sel = 1: every period counted 34 input cycles instead of 32.

## Cause

The first converter was an inverter AC-coupled to `inp` and self-biased through a 2 ns rhigh feedback. The two divide-by-3 cycles of each period change the duty cycle of the prescaler output, the bias point followed them, and the next clock pulse only fell to 0.56 V. The counter missed that edge, so the period held 16 prescaler cycles.

## Fix

The converter is now DC-coupled and differential: an NMOS pair on `inp` and `inn` with a PMOS mirror load and an rppd tail, followed by two inverters. Its threshold no longer depends on the duty cycle, and the count is exact for both values of s_sel.

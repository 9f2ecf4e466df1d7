# Switched bank loss stalled the oscillator in the low bands

This came from schematic transient and AC runs of the oscillator at ss (125 °C, 1.14 V) with a 200 um cross-coupled pair.

## Cause

With an 8 um switch for the smallest bit (64 um for the largest), the on-resistance of the bank switches added 1.1 to 1.5 mS of differential loss at code 15, on top of about 4.6 mS from the coil. The small-signal gm of the pair was then only 1.5 times the tank loss, and the differential amplitude fell to 0.46 V.

## Fix

The switches were scaled to 32 um for the smallest bit and 256 um for the largest. This halves the bank loss at code 15, while the off-state capacitance still leaves a band step near 57 MHz. Wider switches (48 um for the smallest bit) gained under 3% of margin and were not kept. The start-up margin that is left is described in the note on the start-up margin.

# out_buffer: cross-coupled pairs that latched

## Cause
Seen in two schematic runs of the duty bench at tt and ss, 6.4 GHz, 0.35 V amplitude. A 1/2 um cross-coupled pair on the first-stage outputs of a two-stage chain stopped the outputs for several cycles at a time, with edges of hundreds of picoseconds and a duty cycle anywhere from 10 to 99%. A 2/4 um pair on the outputs of the CML variant held clk_out above 0.9 V and clk_out_b below 0.3 V. In both cases the pair's loop gain exceeded the drive of the stage feeding it when the input was small.

## Fix
Cross-coupling is used only on the outputs, with 2/4 um inverters against 14/28 um drivers. It still pulls the two outputs together (skew at most 3 ps) and no longer holds a state.

The output pair still held the state at ss and -40 C, where the first stage lost its gain (note out_buffer-ss-cold).
It was removed with the CML pre-amplifier, and the two outputs now come from separate chains.

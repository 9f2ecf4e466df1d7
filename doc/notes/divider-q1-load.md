# Extra load on q1 broke the divide-by-3 stage

Seen in schematic runs of the divider bench at ss, 7.2 GHz, s_sel = 1: 23 cycles when the divide-by-5 stage was clocked from `q1i` directly, and 24 to 30 when it was clocked from a 3/1.5 um inverter on `q1`.

## Cause

`q1` closes the divide-by-3 loop through `q1i` into the second flip-flop, and the TSPC output settles only near the end of the 124 ps clock-high phase at ss. Nine clock gates on `q1i`, or a large inverter on `q1`, delayed the input of the second flip-flop past its clock-low window, so the stage divided by 2.

## Fix

`q1i` now drives only the second flip-flop and a 1/0.5 um inverter, and a 3/1.5 um inverter after that drives the nine clock gates of the divide-by-5 stage.

# Search tolerance against a drifting oscillator

Seen with `COCOTB_TEST_FILTER=search_drift_ramp python3 benches/logic.py` on a copy of the project that held the
previous `pll_ctrl.sv`. The oscillator drifted 3 counts (19 MHz) a window under a held code, and the first decision
took (8, 1003) and (8, 1006) as agreeing, because they lay within 3 counts.

## Cause

The tolerance of 3 counts (18.75 MHz) was chosen to leave room for drift under the preset. It is wider than the
10.5 MHz of slack that the temperature margin leaves, so a drift that biases the band could pass.

## Fix

The gate is timed by the controller's clock and the count is taken from the oscillator, so a steady oscillator
reads floor(x) or floor(x) + 1 for x counts a window, whatever the gate's phase. `search_quantisation` counts code 8
at 1024.5 and 1024.9 counts a window, at 16 phases of the oscillator against the gate. Every count was 1024 or 1025
and two windows in a row never differed by more than one count, so the tolerance is now one count.

The later of the two agreeing windows decides, as it did before. `search_later_window_decides` moves code 8 from
1023.25 to 1024.25 counts between the first decision's windows. At some phases the windows read 1023 and then 1024,
and at every phase the decision kept bit 3 and measured code 12 next.

With one count the decaying start-up drift must have settled before the first window. The controller raises `filt`
in hardened mode at the end of the bias time, so the search runs with the bias filter and the well network in
circuit, and the first window opens one settling time (70 ns) after that and after the preset. The cycle-level plant
has no bias filter, so these cases can't show what the filter's own settling does to the counts.

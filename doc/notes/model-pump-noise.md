# Pump noise over its share of the jitter budget

This came from the model bench (`signoff sim signoff/pll.toml model --corner CORNER`, schematic blocks into the
model). The pump's contribution to random jitter is 0.71 ps at tt, 0.76 ps at ss and 0.60 ps at ff in hardened mode,
against 0.6 ps budgeted for the pump and PFD together. The total still meets the specification's 1.5 ps, and at tt
it is 0.73 ps against the 0.8 ps budget.

## Cause

The pump's noise flows only while a switch conducts, so it scales with the on-time at lock. The PFD run at lock
(reference and feedback edges together, PFD loaded by the pump) shows each switch conducting for about 0.5 ns a
cycle at tt, and 0.74 ns at ss, so the two together conduct for 1.05 ns at tt and 1.48 ns at ss, a fifth to a
third of the reference period. The width is set by the flip-flops' clock-to-output and reset delays, the reset
path's NAND gate and two buffers (about 150 ps), and the switch drivers, which close the output switches early and
open them late on purpose. The bench does not split the on-time among these.

The sink's output noise at tt is 22 pA/sqrt(Hz) at 10 MHz, rising with flicker to 44 pA/sqrt(Hz) at 1 MHz. The
source half is taken as equal, because its bias can't be held in a DC analysis.

## Fix

Not made yet. The on-time could be cut by a shorter reset path in the PFD or faster switch drivers, as far as the
pump's matching and the dead zone allow. A larger pump current with a larger C1 and a smaller R would lower the
pump's share at the same loop bandwidth, at the cost of area.

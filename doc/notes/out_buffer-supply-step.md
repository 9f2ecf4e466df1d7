# out_buffer dropped output edges after a supply step at ss

This came from the pushing run of the vco bench at ss (`signoff sim signoff/pll.toml vco --corner ss`, schematic),
in which vdda steps from 1.14 V up by 30 mV, then down to 30 mV below nominal, then up again, each within 100 ps,
with the oscillator at 6.4 GHz in hardened mode.

## Cause

After the 60 mV fall, `clk_out` gave no edge for five tank cycles, starting about 1.5 ns after the step, and its
delay from the tank crossing then crept from 84 ps to 105 ps over the next 2.5 ns. The buffer's input is AC-coupled
and self-biased through 30 kohm (about 4 ns). The likeliest cause is that a fast supply step moves the first stage's
trip point away from the bias held on its coupled input for several nanoseconds, and that at ss the small swing at
those gates leaves too little margin for the shift. This was not confirmed by a separate run. At tt the same run gave no missed edge and -0.13 ps/mV of delay change.

## Fix

Not fixed yet. The bench counts missed edges as `buffer_missed_edges` and leaves them out of
`buffer_pushing_ps_per_mv`, which at ss reads -0.41 ps/mV against the 0.05 ps/mV budget. A 60 mV step in 100 ps is
far harsher than the 10 mV, 20 MHz ripple of the specification, which the pushing bench of the model has to judge.

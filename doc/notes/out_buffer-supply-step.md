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

The cause was confirmed with a buffer-alone deck at ss and at ss with -40 C. A fast supply step shifts the first
inverter off its trip point, and its attenuated input (0.25 to 0.34 V peak) left no margin for the shift. The buffer
now has a CML pre-amplifier and a first inverter whose gates are biased apart about the output's mean, so that stage
keeps its gain through the step (note out_buffer-first-stage-bias).

The pushing run now waits 4 ns before its first step, so the buffer's AC-coupled nodes settle from the operating
point, and it counts every tank cycle from the first step to the end of the run, including the 1.5 ns after each step
that the delay figure leaves out. The project row `buffer_supply_step` holds the count at 0. Schematic results of
`signoff sim signoff/pll.toml vco --corner CORNER`, and of the crossing run for ss at -40 C:

| Corner | buffer_missed_edges | buffer_pushing_ps_per_mv |
|---|---|---|
| tt | 0 | -0.123 |
| ss | 0 | -0.119 |
| ff | 0 | -0.097 |
| ss, -40 C | 0 | -0.180 |

With the single output inverter behind the pre-amplifier (note out_buffer-pushing-variants) the same runs read as follows,
with `signoff sim signoff/pll.toml vco --corner ss --at temp=-40` for the last row.

| Corner | buffer_missed_edges | buffer_pushing_ps_per_mv |
|---|---|---|
| tt | 0 | -0.033 |
| ss | 0 | -0.036 |
| ff | 0 | -0.026 |
| ss, -40 C | 0 | -0.053 |

# out_buffer: duty loop rang and locked to a third of the input

This came from the buffer-alone harness in `build/scratch_buffer` (not committed), schematic, at ss (mos_ss, 1.14 V,
125 C, slow passives). Each input is a 6.4 GHz sine about 0.45 V through 65 ohm, each output carries 50 fF, and edges
are counted after 30 ns. The run was `python3 bench.py ../../blocks/out_buffer.sp base amp:ss:6.4e9:0.3,0.4` on the
buffer of commit 43c1c0a.

| Input, peak differential | Rising clk_out edges per 192 input cycles |
| --- | --- |
| 0.3 V | 64 |
| 0.4 V | 192 |

## Cause

Each first stage's sense node was fed from clk_out through 10 kohm with no capacitor. The loop from the first gates to
clk_out passes three inversions with a pole near 1 ns, so it is a ring oscillator. With the oscillator stopped it runs
near 2 GHz (note out_buffer-first-stage-bias). With a weak input it injection-locks to a third of the input, and
clk_out gives one edge every three cycles. The oscillator's least settled swing at ss is about 0.306 V peak
differential, so the buffer had no margin.

## Fix

The loop through clk_out was removed. Every stage after the pre-amplifier is now AC-coupled and biased from its own
output, a loop with one inversion, and the output stage is biased the same way (notes out_buffer-chain-gain and
out_buffer-output-duty). With en high, the inputs held at 0.45 V, vdda ramped up in 1 ns and a 5 mV step on inp at 5
ns, clk_out is static from 30 ns to 100 ns at all seven corners (run `fin2`, job `hold`). The old buffer gave 157
rising edges in those 70 ns at tt and 124 at ss on the same deck (run `today`). The new buffer gives one edge per
cycle from 0.06 V peak differential at every corner (note out_buffer-chain-gain).

# out_buffer: duty cycle at ss with the output stage driven directly

This came from the buffer-alone harness in `build/scratch_buffer` (not committed), schematic, at 6.4 GHz with 0.6 V
peak differential through 65 ohm a side and 50 fF on each output. The buffer had two split-gate stages, and the
10/20 um output inverter was driven directly from second_p (runs `f4` and `f6`, for example
`python3 bench.py var/f6.sp f6 amp:ss:6.4e9:0.6,1.0 amp:sfp:6.4e9:0.6`).

| Variant | tt | ss | ff | ss, fast passives |
| --- | --- | --- | --- | --- |
| second stage gates 0.55 V apart (`f4`) | 53.2% | 55.0% | not run | 55.9% |
| second stage gates 0.5 V apart (`f6`) | 53.1% | 54.7% | 52.3% | 55.5% |
| NMOS gate lifted less than the PMOS gate drops (`f7`) | 49.5% | 44.3% | 49.7% | 40.9% |
| output stage AC-coupled and self-biased (`g1`) | 50.8% | 50.5% | 51.1% | 50.5% |

## Cause

The second stage's bias holds the mean of second_p at its own equilibrium, which lies 5 to 31 mV from the output
inverter's trip point at DC, depending on the corner. At ss second_p swings only from 0.13 to 0.99 V, and its edges
are not symmetric, so its mean under a large input lies about 30 mV below the output stage's trip point and clk_out is
high too long. A split shifted towards the PMOS moved the equilibrium by 50 mV, which overshot at ss. At 0.14 V input
second_p then sat 85 mV above the output trip point and clk_out gave no edge.

## Fix

The output inverter is AC-coupled from second_p through 250 fF and biased from clk_out through 20 kohm. The mean of
clk_out, which swings nearly rail to rail, then settles at the inverter's trip point, so the duty cycle is 50.3 to
51.2% at tt, ss and ff for 0.6 and 1.0 V (run `fin2`), and near 50% down to the smallest input. While en is low its
gate is pulled to a rail like the earlier stages', or the bias would settle clk_out at the trip point.

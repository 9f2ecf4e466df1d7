# out_buffer: too little gain at ss after the ring was removed

This came from the buffer-alone harness in `build/scratch_buffer` (not committed), schematic, on the first draft
without the ring (`out_buffer_draft.sp`) at ss, 6.4 GHz, 0.2 V peak differential through 65 ohm a side
(`python3 bench.py out_buffer_draft.sp draft amp:ss:6.4e9:0.14,0.2,0.3`). clk_out stayed between 0 and 0.38 V and
gave no edge. At 0.3 V it switched with a duty cycle of 20%.

## Cause

A small-signal run at the operating point (`acgain.py`, 6.2 GHz, gain of each node over the one before it) showed
where the gain went:

| Stage | ss | ss, -40 C | tt |
| --- | --- | --- | --- |
| pre-amplifier, drain over gate | 1.26 | 1.43 | 1.52 |
| first stage, split gates | 2.50 | 3.14 | 3.09 |
| second stage, plain inverter | 0.98 | 0.59 | 1.47 |
| output stage, plain inverter | 0.46 | 0.39 | 0.10 |

The plain inverters sit at a trip point where both devices are barely on, so they lose swing at ss. The second stage
also sat away from its trip point, because its input is biased at the first stage's equilibrium, not its own. Biased
at its own trip point through a feedback resistor (`var/vb.sp`), the plain second stage still gave only 0.88 at ss and
0.53 at ss and -40 C. The pre-amplifier was heavily loaded by the first stage's 95 fF coupling capacitors.

Variants that failed:

- A second CML stage (8 um pair, 12 um tail from nb, 1.2 kohm loads), AC-coupled from the first. Its tail sits in
  triode like the first's, and it gave a gain of 0.87 at ss for 0.66 mA at tt. With a 12 um pair, 18 um tail and
  1 kohm loads it gave 1.01 for 1 mA (runs `c1`, `c2`). It was dropped, since the power budget had no room for it.
- Gate dividers of 6.5 and 7 kohm, as in the old buffer. They load each driving node resistively through the coupling
  capacitors and cut the pre-amplifier's gain from 1.48 to 1.26 and the first stage's from 1.90 to 1.58 at ss (runs
  `s2` and `f1`). The dividers are now about 20 kohm a side.
- An 8/16 um output stage behind a 3/6 um second stage (run `f2`). It saved 0.2 mA at tt, but at ss clk_out swung only
  from 0.17 to 1.10 V at 0.6 V input.

## Fix

The second stage is a split-gate stage like the first, with its own bias, and the first stage was cut to 3/6 um to
lighten the pre-amplifier's load. The same small-signal run on the final buffer gives:

| Stage | ss | ss, -40 C | tt |
| --- | --- | --- | --- |
| pre-amplifier, drain over gate | 1.29 | 1.53 | 1.62 |
| first stage, 3/6 um, split gates | 1.90 | 2.22 | 2.45 |
| second stage, 4/8 um, split gates | 1.77 | 2.11 | 2.27 |
| output stage, 10/20 um, self-biased | 1.12 | 0.62 | 1.67 |

The coupling capacitors pass 84 to 89% between stages. In the amplitude sweep (run `fin2`, 0.06 to 1.2 V peak
differential, 65 ohm a side, at 5.5 and 6.4 GHz at every corner and 6.9 GHz at tt and ff) every input cycle gives
exactly one rising edge of clk_out from 0.06 V, the smallest amplitude run. At 6.4 GHz clk_out swings at least from
20% to 80% of vdda from 0.40 V at ss and at ss with fast passives, 0.25 V at ss and -40 C, 0.16 V at ff with 1.14 V
and 125 C, and 0.12 V or less at tt, ff and ff with slow passives. At 0.6 V it swings from 0.11 to 1.03 V at ss, where
the old buffer reached 0.02 to 1.09 V. A 5/10 um second stage with a smaller split gained only 0.02 V of that swing
for 0.11 mA more at tt and worse pushing (run `h1`).

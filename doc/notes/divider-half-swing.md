# Divider at half the oscillator's least swing

Seen in the divider bench's count decks at ss (125 C, 1.14 V, schematic), run by hand through the bench's own `count()`
with `SMALL` at 0.15 V single-ended (0.30 V peak differential) and the prescaler's earlier 1 kohm loads. At 6.6 GHz
`fb` gave no edges for N = 31 or N = 32 (5 and 4 errors, every period of the run). The same decks counted exactly at
tt and ff. The first bench run at 0.15 V was then `signoff sim signoff/pll.toml divider --corner ss` with the fix below.

## Cause

The prescaler still divided by 2 cleanly (303 ps periods at 6.6 GHz). The coupling capacitors pass about 60% of the
input, so the clock gates moved only 0.10 V either side of their 0.83 V bias. The clock transistors then steered a
small part of their current, and the prescaler's outputs swung 0.29 V a side (0.69 to 0.98 V) instead of the 0.48 V
seen from 0.35 V of input. The counter's converter answered with slow edges on `ca`, `ck` rose to only 0.86 V in
narrow pulses, and the divide-by-3 stage stopped with `q1` held high.

## Attempts

All at ss, 6.6 GHz and 0.15 V, schematic:

- Coupling capacitors of 110 fF instead of 55 fF: the clock gates moved 0.11 V either side, the outputs still swung
  0.31 V and `fb` gave no edges for N = 32. The input capacitance on the tank rose from 20.3 to 24.4 fF a side.
- Converter tail of 0.7 mA (rppd 0.42 um) and a 6 um input pair: `ca` settled lower (0.46 V mean against 0.51 V),
  `ck` reached only 0.35 V and the divide-by-3 stage stopped again.
- Prescaler reference raised by a third (bias resistor 4.5 um instead of 6 um): N = 32 counted, N = 31 counted 30 in
  every period, which is the lost swallow of the note on the swallow lost at ss and 7.2 GHz.
- Loads of 1.26 kohm (rppd 2.2 um instead of 1.68 um) at the same bias: every case counted. This was kept.

## Fix

The prescaler's eight load resistors are 1.26 kohm at tt (1.38 kohm at ss). From 0.15 V of input at ss the outputs
now swing 0.41 V a side (0.56 to 0.98 V), so `ck` swings rail to rail. The output common mode fell by about 60 mV.
Bias, coupling and clock transistors are unchanged, so the input capacitance on the tank stays near 20 fF a side
(19.9 against 20.2 fF at tt, from an AC run of the prescaler alone at its operating point, 6.4 GHz), and the bands
do not move. The prescaler takes 3.55 mW at tt against its 8 mW budget.

## Crossings

With 1.26 kohm loads, `python3 benches/crossings.py --benches divider --crossings slow_cold fast_hot_low
slow_fast_passives fast_slow_passives` gave these results (schematic). At first the operating point of N = 32 was not
found at fast_slow_passives.

| Crossing | count_errors | Misses |
|---|---|---|
| slow_cold | 0 | 7.2 GHz counts 30 / 31 for N = 31 / 32 (not required at ss) |
| fast_hot_low | 0 | none |
| slow_fast_passives | 6 | top_31 counts 30 in every period, 7.2 GHz counts 30 / 31 (not required) |
| fast_slow_passives | 0 | none, once the operating point of N = 32 started from that of N = 31 |

The fast passives lower the loads to about 1.15 kohm at ss, where the decks with 1.15 kohm loads (rppd 2.0 um) also
lost the swallow of N = 31 at 6.6 GHz. A stronger modulus converter (0.5 mA tail, 4 um pair) made it worse (N = 32
counted 31 as well). Loads of 1.41 kohm (rppd 2.5 um) counted N = 31 at 6.6 GHz at slow_fast_passives, but at ff
the bench's top_32 deck stopped with a time step too small, so they were not kept. The operating point of N = 32 now
starts from that of N = 31, which finds it at fast_slow_passives.

## Least amplitude

A bisection over 0.05, 0.075, 0.10, 0.125 and 0.15 V single-ended, three runs at most a corner, ran the six small cases
(`python3 benches/divider.py --small A --case top_31 ...` with the corner's header, 1.26 kohm loads):

| Corner | Least amplitude that counts every small case | Next amplitude down |
|---|---|---|
| tt | 0.05 V or less, the bottom of the grid | not searched |
| ss | 0.125 V | 0.10 V, top_31 counts 30 in 2 periods |

The other corners and the crossings were not searched.

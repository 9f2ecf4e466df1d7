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

## Preamplifier attempts at 0.075 V

The oscillator's least settled swing is now 0.312 V peak differential (vco bench at ss, with the drawn bank's plate and
wiring resistance), so the divider must count at 0.075 V a side. We ran the six small cases with
`python3 benches/divider.py --small A --case top_31 ...` under each corner's header, written as `benches/crossings.py`
writes it, and the whole bench with `signoff sim signoff/pll.toml divider --corner tt` (and ss, ff). All figures are
schematic.

From 0.075 V a side the coupling capacitors leave about 0.048 V at each clock gate, and the clock transistors, biased
0.3 V above threshold, change their current by only about a third. At ss the modulus window then reaches the second
master latch too late and N = 31 counts 30, the same failure as at 0.10 V above. Every attempt keeps the latches,
loads and bias as they were and puts gain in front of the clock gates, because the tank's load must stay near 20 fF a
side. In the table, clock gain is the AC gain from the tank to the clock gates at 6.4 GHz (differential), and the
input capacitance is taken from the same run of the prescaler alone at its operating point.

| Block | Clock gain tt / ss / ff | Input capacitance tt / ss / ff | Supply current at tt, DC |
|---|---|---|---|
| Unchanged | 0.64 / 0.67 / 0.60 | 19.9 / 20.0 / 19.7 fF | 2.78 mA |
| Attempt 1 | 1.54 / 1.32 / 1.60 | 21.1 / 19.1 / 22.6 fF | 4.94 mA |
| Attempt 2 | 2.90 / 2.05 / 3.43 | 21.1 / 19.0 / 22.9 fF | 5.43 mA |
| Attempt 3 | 2.85 / 2.01 / 3.35 | 21.1 / 19.0 / 22.9 fF | 5.36 mA |

The input capacitance rises at ff because the first stage's Miller capacitance follows its gain.

### Attempt 1: one common-source stage

The tank drove a pseudo-differential pair (12 um each) through 85 fF, with 0.64 kohm rppd loads and its own 1.5 um
reference diode, and the pair drove the clock gates through 220 fF. At ss the stage gains only about 1.9 at 6.4 GHz,
because gm/Id is near 7 there and the four clock gates of a phase (about 31 fF) load it.

- ss, 0.075 V: top_31 and top_32 counted, with 0.095 V either side on the clock gates.
- ss, 0.05 V: top_31 counted 30 in every period.
- slow_fast_passives, 0.075 V: top_31 counted 30 in every period, with 0.085 V on the clock gates and the outputs
  swinging only 0.64 to 0.98 V.

It failed at slow_fast_passives, where the unchanged block had already lost the swallow at 0.15 V.

### Attempt 2: two common-source stages

A second pseudo-differential stage was added. Both stages are AC-coupled and biased through rhigh from one 2 um
reference diode.

| Part | Size | Reason |
|---|---|---|
| Input coupling | cap_cmim 10 x 10 um, 150 fF | tank's load near 20 fF a side |
| First stage | 10 um, ng = 4, 0.9 kohm rppd load | 0.7 mA a side at tt, 0.6 V drop |
| Interstage coupling | cap_cmim 8 x 8 um, 100 fF, 20 kohm bias | |
| Second stage | 8 um, ng = 4, 1 kohm rppd load | 0.56 mA a side at tt, drives the four clock gates of a phase |
| Clock coupling | cap_cmim 12 x 12 um, 220 fF, 6 kohm bias from `nb` | passes about 85% |

With the clock gates still biased through 20 kohm, 6g4_small_31 read one period of 32 at tt (at 0.0625, 0.075 and
0.10 V). The divider itself counted exactly, and every prescaler cycle and `mc` edge kept its place. The `fb` edge lay
within 1 ps of an oscillator edge there, and the clock bias, which settles over about 20 ns after the oscillator
starts, moved the divider's delay by 1 ps, which carried the edge across. With 6 kohm the bias has a time constant of
about 1.5 ns, and every period then read 31. The edge still lies only 1 to 1.5 ps before an oscillator edge at tt and
6.4 GHz, so the bench's read there stays sensitive to drift of that size.

With 6 kohm clock bias:

- Every small case counted at 0.075 V at tt, ss, ff, slow_cold, fast_hot_low and slow_fast_passives, and at 0.05 V at
  tt, ss, slow_cold and fast_hot_low. At slow_fast_passives top_31 counted 30 at 0.0625 V.
- The whole bench at tt, ss and ff: count_errors 0, cal_count_error 0, chain reads 33, 32 and 32 against 32.49,
  32.51 and 32.48. At ss 7.2 GHz counts 30 and 31 as before. prescaler_power_mw is 7.10 at tt, 5.37 at ss and 8.97
  at ff. At ff the operating point of N = 32 was found, which the unchanged block's count decks did not find with the
  output buffer of commit 43c1c0a.
- At fast_slow_passives the operating point of N = 31 was not found in 15 minutes.

The unchanged block does not find that point either with the output buffer of commit 43c1c0a, whose first stage's bias loop passed three inversions (see the note on the divider's
operating point at ff with slow passives). The same deck without the buffer finds it in 6 s with the unchanged block,
but with attempt 2 the transient operating point was still running after 5 minutes. With the preamplifier in place and
the clock gates coupled from the tank as before, the point was found in 5 s. With the stages' sources grounded, the
supply ramp of the transient operating point reaches all eight clock gates amplified as common mode, and the
prescaler, which runs free at this crossing when its input stands still, is disturbed from its balanced rest. We
think this is why the point is lost, and attempt 3 supports it.

### Attempt 3: second stage with a tail

The second stage's sources were joined on a 28 um tail from the preamplifier's reference (about 1.05 mA at tt, with
0.09 V on its drain), its gates were biased from `nb`, 0.1 V above the first stage's, and its loads went to 1.1 kohm
to keep the gain of attempt 2. The tail cuts the common-mode gain. Without the buffer the operating point at
fast_slow_passives was then found in 7 s, as with the unchanged block. With that buffer it was not found, as with
every other version.

- ss, ff, slow_cold and fast_hot_low, 0.075 V: every small case counted.
- slow_fast_passives, 0.075 V: top_31 counted 30 in 4 of 5 periods. The clock gain there is 1.75, against 1.77 for
  attempt 2, which counted at 0.075 V and lost the swallow at 0.0625 V, so this crossing has less than 0.0125 V of
  margin with either design.
- tt, 0.075 V: 6g4_small_31 read 31, 32, 30, 31 and 32. Here `fb` lies 0.15 ps from an oscillator edge, so the read
  jitters across it. The whole bench was not run.

## Where it stands

No attempt counts every small case at 0.075 V at every corner. The small cases can't be run at fast_slow_passives,
where no version of the block, the unchanged one included, finds its operating point while the output buffer rings, and
attempt 3 also misses at slow_fast_passives. The prescaler is therefore left as it was.

With the buffer of commit 43c1c0a the unchanged block's whole bench at ff did not finish either. Since the output buffer got its enable,
the count decks of N = 32 find no operating point at ff (timestep too small, or still in the transient point after 25
minutes), while its 6g4_32 deck with the buffer of the commit before counted exactly. With the buffer whose stages are biased
from their own outputs, and each count deck started by `uic` from its modulus's operating point, the whole bench at
ff finishes and counts every case but the half-swing ones at 6.2 GHz.

Attempt 2 is the best figure. It counts every small case at 0.075 V a side at every corner where its operating point
was found, and keeps every figure of the whole bench at tt, ss and ff, with 7.10 mW of prescaler power at tt. Its input
capacitance is within 10% of the unchanged block's at tt (+6%) and ss (-5%), but 16% higher at ff. Before it is taken
up, the buffer in the divider bench must rest when its input stands still, the second stage needs the tail of attempt 3
(or another way to reject the common mode) so that the point can be found at fast_slow_passives, and slow_fast_passives
needs more clock gain than 1.8. The bench's reads at tt and 6.4 GHz depend on where `fb` falls against the oscillator's
edges, so a design change of a few picoseconds of delay can move them by a count either way.

| Corner | Least amplitude that counts every small case, unchanged block | Attempt 2 |
|---|---|---|
| tt | 0.05 V or less | 0.05 V or less |
| ss | 0.125 V | 0.05 V or less |
| ff | not searched, and N = 32's count decks found no operating point | 0.075 V or less, lower not run |
| slow_cold | not searched | 0.05 V or less |
| fast_hot_low | not searched | 0.05 V or less |
| slow_fast_passives | above 0.15 V (crossings table above, not run again) | 0.075 V |
| fast_slow_passives | no operating point | no operating point |

The unchanged prescaler with the buffer whose stages are biased from their own outputs ran the bench's half-swing
cases (0.075 V a side, both N at 6.2, 6.4 and 6.6 GHz) at tt, ss and ff, and in `make crossings` on commit 8bcd96c:
tt and fast_slow_passives count every case, ss misses 6.6 GHz (N = 31 reads 30, N = 32 reads 38), ff 6.2 GHz (29 to
31), slow_cold one period at 6.2 GHz, fast_hot_low 6.2 GHz and 6.4 GHz, and slow_fast_passives every case (doc/crossings).
With that buffer the unchanged prescaler's operating point is found at fast_slow_passives again, so attempt 2 can be
run there next. It is not in place, and `divider_half_swing` stays listed.

# CPU time of the vco, divider and model benches

We ran each bench alone at tt (`signoff sim signoff/pll.toml BENCH --corner tt`, schematic), with at most two of its
ngspice runs going at once, while other sign-off runs kept the shared core pool full (load about 8 on 8 cores). The
decks run from `.control` blocks without `rusage`, so their logs carry no CPU time. The CPU seconds below are the
user and system time of each ngspice process, and the steps are the data rows it wrote. The vco bench's own
`vco_cpu_s` (383 s) agrees with the sum, and the model's `model_cpu_s` (285 s) also holds the controller's
sequence run.

## Measured cost at tt

| bench | before (CPU s) | after (CPU s) | largest runs |
| --- | --- | --- | --- |
| vco | 383 | 383 (unchanged) | band sweep 229, start-up 78 |
| divider | 470 | 482 | long count 160, eight counts 309 |
| model | 281 | 272 | tuning sweeps 117, isf 49, sensitivity 51 |

A step of the oscillator with its loads cost 1.7 to 1.9 ms of CPU time in the sweep points and 2.3 ms in the start-up
run. The note on the band sweep's cost recorded 3.5 to 5 ms a step, with about 25 runs on 8 cores and 200 steps a
cycle, for its 15 to 21 CPU-minutes a corner. At 100 steps a cycle and with the pool holding the machine to eight
runs, the bench now takes 6.4 CPU-minutes at tt. Even so, the same deck varied by up to 15% between our runs (7g2_32
took 41.1 and 46.7 CPU-s), which is more than either cut below saves, so the cuts are judged by the work they remove.

### vco

| run | simulated | max step | steps | CPU s |
| --- | --- | --- | --- | --- |
| points_hardened | 48 x 2 ns | 1.41 to 1.67 ps | 63679 | 110.4 |
| points_fallback | 48 x 2 ns | 1.41 to 1.68 ps | 63352 | 119.0 |
| startup | 340 ns | 10 ps | 34090 | 77.9 |
| pushing | 14 ns | 1.56 ps | 8992 | 15.6 |
| warm_fallback, warm_hardened | 30 ns each | 10 ps | 3042, 3038 | 9.7, 6.9 |
| step_none, step_static, step_fast | 24 ns each | 6.25 ps | 3860 to 3866 | 9.0, 8.3, 7.4 |
| mode_change | 5 ns | 2 ps | 2521 | 4.2 |
| ripple | 2.5 ns | 1.56 ps | 1617 | 3.2 |
| vbp_up, vbp_down | 2 ns each | 1.56 ps | 1297 each | 2.2, 3.1 |
| vbp_filter | 3 us | 0.2 ns | 15028 | 2.1 |
| leak, pole and bypass (DC and AC, five decks) | | | | 3.6 |

### divider

| run | simulated | max step | steps | CPU s |
| --- | --- | --- | --- | --- |
| window_6g4 | 343.5 ns | 31.2 ps | 24744 | 159.5 |
| 7g2_31, 7g2_32 | 36 ns each | 2.78 ps | 12975 each | 44.5, 41.1 |
| top_31, top_32 | 36 ns each | 3.03 ps | 11902 each | 37.0, 38.6 |
| 6g4_31, 6g4_32 | 36 ns each | 3.12 ps | 11536 each | 36.2, 40.2 |
| 6g2_31, 6g2_32 | 36 ns each | 3.23 ps | 11175 each | 36.1, 36.6 |

### model

| run | simulated | max step | steps | CPU s |
| --- | --- | --- | --- | --- |
| isf | 41.1 ns | 1.56 ps | 26515 | 48.7 |
| sweep_6, sweep_9 (hardened) | 55 ns each | 3.12 ps | 17624 each | 32.7, 30.1 |
| sweep_5, sweep_9 (fallback) | 55 ns each | 3.12 ps | 17624 each | 26.2, 28.2 |
| sense (hardened, fallback) | 46.5 ns, 36.5 ns | 3.12 ps | 14946, 11734 | 29.2, 22.0 |
| pfd | 17.5 ns | 5 ps | 3543 | 15.7 |
| probe_0 to probe_15, both modes | 8 ns each | 3.12 ps | 2578 each | 4.1 to 5.0, 34.8 in all |
| preset (both modes), bias | 3 us, 1.5 us | 2 ns | 1539, 861 | 3.7, 2.8, 1.1 |
| filter, bias_noise, pump (AC, noise and DC) | | | | 5.8 |

## Cuts

- Divider: each of the eight count decks found its operating point through failed gmin stepping and then source
  stepping, which took 3.8 CPU-s in 6g2_31. Both sine sources sit at their common mode at t = 0, so the cases of
  one modulus share that point. It is now found once per modulus (`op_31` and `op_32`, 3.9 and 3.3 CPU-s) and
  handed to the cases as a nodeset, after which a case's operating point takes 0.01 s. That removes about 23 CPU-s
  a corner. The nodeset led to the same point within 1.5 uV on every node, device-internal nodes included. Run
  side by side twice with `rusage`, 6g2_31 took 33.2 and 34.1 CPU-s before and 31.9 and 29.5 after, and ngspice
  gave its operating point 3.1 s before and 0.01 s after.
- Model: the PFD run went on for a third reference cycle that nothing read. It now runs two cycles and reads the
  second, as before, so it stops at 12.5 ns instead of 17.5 ns and takes 2531 steps instead of 3543.

We allowed 1e-4 relative on every printed figure, and each changed bench was run once before and once after its
change at tt, ss and ff.

- At tt the divider printed the baseline's figures exactly, apart from `prescaler_power_mw` (3.8949 against
  3.89489 mW) and its wall times. At ss and ff it printed every figure but its wall times exactly as before,
  including the known misses at ss (`cal_count_error` 341 and six errors in each 7.2 GHz case). The whole bench took
  457 and 462 CPU-s at ss and 643 and 672 CPU-s at ff, before and after, on the same numbers of steps, which shows
  the load's spread rather than the cut.
- Besides its CPU and wall times, the model printed its 85 figures exactly as the baseline did (six significant
  digits) at all three corners. Its PFD run took 15.7 and 13.8 CPU-s at tt, 17.7 and 14.4 at ss and 17.0 and 12.7
  at ff. Cutting the baseline's saved PFD waveform at 12.5 ns gives the same result, with both switch widths and
  the delay unchanged and the up edge's largest slope 4 ppm lower.

## What was not cut, and why

- The vco band sweep (60% of the bench) needs its 2 ns points. We ran six fallback points (bands 0, 8 and 15 at
  0.25 V and 0.95 V) for 5 ns and one hardened point (band 0 at 0.25 V) for 6 ns from the bench's warm state. The
  bench's window (1.3 to 2 ns) read 0.45 to 1.9 MHz above the frequency from 3 to 5 ns in fallback, and 1.3 MHz
  above the one from 4 to 6 ns in hardened mode. A window of 1.0 to 1.7 ns would add 0.3 to 0.7 MHz to that.
- The drift comes from the fine varactors' gates (`lp`, `ln`, about 3 ns behind 5.4 kohm) and the main varactor
  gates, which take a charge step as the swing builds up and then relax. The bench already presets their means from
  the warm run. `vvar` and the well start at vtune from the operating point and their cycle means dip by about
  13 mV as the swing builds, so a preset of those two (tried) changed nothing. The sweep's frequencies are therefore
  biased high by up to about 2.3 MHz, against band margins of 82.7 MHz or more at tt.
- The sweep runs 100 steps a cycle, half of the roughly 200 that the specification asks for. Going back to 200 would
  add about 230 CPU-s at tt, at the sweep's present cost a step.
- The vco start-up run must span the 0.3 us before `filt` rises and its four windows after, and it is already at
  10 ps (about 15 steps a cycle). The warm runs' frequency still moves 0.7 MHz between the 10 ns windows ending at
  24 ns and at 30 ns, so they were not shortened either.
- Every divider count is bound by its maximum step (50 steps a cycle), and a shorter run would count fewer feedback
  periods. The long count takes about 22 steps a clock cycle against the 10 asked, most likely because ngspice
  shortens its steps after each breakpoint of the pulse source. Its operating point takes 0.6 s, so it keeps its
  own.
- The model's sweeps, sensitivity and impulse runs follow their measurement schedules. An operating point of the
  oscillator with its loads takes under 0.1 s (four vco sweep points), so none is worth sharing there.

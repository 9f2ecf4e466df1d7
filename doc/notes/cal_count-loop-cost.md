# Calibration count doubles the whole loop's cost a step

Seen with a 4 ns transient of the loop bench's own deck (`pll_deck` in `benches/loop.py`, hardened mode, band 7,
N = 32, vtune 0.6 V, `cal_gate` low, `div_rst` released at 1 ns, tt, schematic), run with and without `cal_count` in
`pll` and with ngspice's `rusage` after the run:

| Deck | Time points | Iterations | Transient CPU time | CPU time a step |
| --- | --- | --- | --- | --- |
| `pll` before `cal_count` was placed | 1357 | 4027 | 13.7 s | 10.1 ms |
| `pll` with `cal_count` | 1357 | 4163 | 26.8 s | 19.7 ms |

## Cause

The count stands still after `div_rst` falls, so ngspice takes the same steps and about as many iterations. It still
evaluates each of the block's 340 transistors at every iteration, which more than doubles the time of each. The
forty transistor cycles at tt are two whole-loop runs of about 40 CPU-minutes each, so at this rate they would take
about 80 CPU-minutes each, and a whole sign-off run would grow by about 40 minutes of wall time.

## Fix

The count is still in lock, with every clock standing and every latch cleared, so it does not act during the closed
loop's run. The upper level is split: `pll_core` holds every block that acts in lock, and `pll` adds `cal_count` and
its wires. The loop bench runs `pll_core` and loads `ckw` with 3 fF for the count's input inverter, so its steps cost
what they did before the count was placed. The divider and model benches measure the count itself.

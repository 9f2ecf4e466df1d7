# out_buffer: lighter pre-amplifier drains raised the load on the tank

This came from the input capacitance job of the buffer-alone harness in `build/scratch_buffer` (not committed),
schematic. An AC run at the operating point drives inp and inn in antiphase and reads the capacitance and the parallel
resistance of each side from the current of its source. The run was `python3 bench.py DECK TAG cin:CORNER` on the
buffer of commit 43c1c0a (run `today`), on the new buffer without the drain capacitor (run `fin1`) and on the final
buffer (run `fin2`).

| Corner | Old buffer | Without xcdd | Final | Final against old | Parallel resistance, old / final |
| --- | --- | --- | --- | --- | --- |
| tt | 13.49 fF | 14.75 fF | 13.94 fF | +3.3% | 5.95 / 5.84 kohm |
| ss | 12.35 fF | 13.24 fF | 12.43 fF | +0.6% | 7.47 / 6.59 kohm |
| ff | 14.54 fF | 16.07 fF | 15.35 fF | +5.6% | 4.34 / 5.43 kohm |
| ss, -40 C | 13.32 fF | 14.25 fF | 13.27 fF | -0.4% | 7.82 / 6.19 kohm |
| ff, 1.14 V, 125 C | 13.20 fF | 14.25 fF | 13.69 fF | +3.7% | 5.08 / 5.91 kohm |
| ss, fast passives | 12.04 fF | 12.92 fF | 12.39 fF | +2.9% | 6.96 / 6.36 kohm |
| ff, slow passives | 14.96 fF | 16.44 fF | 15.45 fF | +3.3% | 4.75 / 5.34 kohm |

All figures are at 6.2 GHz. At 5.5 and 6.9 GHz the final buffer reads about 0.35 fF more and less.

## Cause

The input pair, its coupling capacitors and its bias are unchanged. The new first stage loads the pair's drains with
40 and 60 fF instead of two 95 fF capacitors into a 4/8 um inverter, so the drain voltage lags the gate less. The
pair's gate-drain capacitance then carries more in-phase Miller current, and the capacitance at the tank rose by up to
10.5% (ff), over the 10% allowed. Lowering the loads to 1.03 kohm changed it by only 0.2 fF, because near the drain
pole the real part of the gain hardly depends on the load resistance.

## Fix

A 4 fF cap_cmim across the drains (xcdd) restores the drain's phase lag. It adds 8 fF a side for the differential
signal and none for a common-mode step, and it costs 12% of the pre-amplifier's gain at ss. The capacitance at the
tank is now within 6% of the old buffer's at every corner, and the loss it puts on the tank is lower at the fast
corners and higher at the slow ones.

# A source current that follows the coil's metal did not rise at ss

This came from scratch DC operating points of a changed `vco_bias` with `vco_core` and the coil (no oscillation,
filt high, schematic) at tt, ss, ff and the slow_cold and fast_hot_low crossings. It was the third attempt on the
start-up ratio and swing rows, after the complementary pair (note vco-complementary-pair).

## What was built

The top-fed NMOS pair needs about 1.5 times more current at ss than at ff, because its swing is current-limited and
the coil's loss follows the top metal's 3800 ppm/K. The kit's rsil has a close coefficient (3100 ppm/K) and rppd
almost none, and both move by about 10% over the passive corners, so their ratio is nearly free of the passive
corner. We tried a degenerated mirror:

- the 50 uA reference diode stood on 3 kohm of rsil,
- the mirror leg of 25 unit cells stood on rppd of a 25th of that at 27 C, so its current follows rsil over rppd,
- that leg fed the 96 um bias diode, and the 768 um source stayed at eight times the diode.

On paper this gives 8.0 mA at -40 C, 10 mA at 27 C and 12.8 mA at 125 C.

## Figures

| Corner | Source current | vbp | Reference diode's source | Mirror leg's source |
|---|---|---|---|---|
| tt | 8.97 mA | 0.429 V | 0.144 V | 0.142 V |
| ss | 8.61 mA | 0.321 V | 0.215 V | 0.153 V |
| ff | 8.26 mA | 0.573 V | 0.099 V | 0.116 V |
| slow_cold | 7.78 mA | 0.359 V | 0.130 V | 0.136 V |
| fast_hot_low | 9.40 mA | 0.417 V | 0.162 V | 0.140 V |

## Cause

At 1.25 mA the 96 um bias diode needs about 0.82 V at ss, which leaves its node near 0.32 V. The mirror leg then
has about 0.17 V across it and sits in triode, so its current stops following the rsil drop (0.215 V against
0.153 V on its own rppd). The 768 um source at 9 to 13 mA is also close to triode at 1.14 V. The current rose by only
4% from ff to ss.

## Fix

None yet, and the blocks were not changed. The scheme needs the bias diode and the source at a much lower current
density (the 4608 um source of note vco-tail-supply-pushing at 10 to 13 mA), which brings back the 40 pF filter and
the widened bypass of the first attempt and the ripple that came with them. An amplitude loop on the source would
follow the tank's loss directly and is the next option.

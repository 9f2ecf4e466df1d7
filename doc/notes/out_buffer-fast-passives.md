# Output buffer misses edges at ss with fast passives

Seen in `make crossings` (the vco bench at `slow_fast_passives`: mos_ss, res_bcs and cap_bcs, 1.14 V, 125 C,
schematic): `buffer_missed_edges` was 16, where tt, ss, ff and the other three crossings gave 0. Every miss fell on
the 1.11 V plateau of the pushing run (8 to 12 ns, after the 60 mV step down), where `clk_out` rose fully only on
every other cycle.

## Cause

The second inverter's output swung only 0.33 to 0.96 V and 0.15 to 0.79 V on alternate cycles, so the output stage
gave a runt every other period. The first stage's NMOS and PMOS gates sat 0.33 V apart about its output's mean,
which leaves both devices near threshold on a slow and hot die at 1.11 V. The stages' sizes were not the limit:
a stronger second and output stage (8 um and 14 um NMOS) missed 24 edges, a lighter output stage 15, a wider first
stage 15. Loads of 1.4 kohm on the pre-amplifier missed 18.

## Fix

The split resistors that lift the NMOS gate and drop the PMOS gate are 7 kohm instead of 17 kohm, so the gates sit
about 0.56 to 0.62 V apart (0.33 V before). Scratch runs of the vco bench's pushing deck with only the buffer
changed (schematic) gave:

| Split resistors | tt | ss | ff | slow_cold | fast_hot_low | slow_fast_passives | fast_slow_passives |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 17 kohm (before), missed edges | 0 | 0 | 0 | 0 | 0 | 16 | 0 |
| 25 kohm, missed edges | not run | 5 | not run | 0 | not run | 50 | not run |
| 13 kohm, missed edges | not run | 0 | not run | 0 | not run | 12 | not run |
| 9.6 kohm, missed edges | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 7 kohm (kept), missed edges | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 7 kohm, buffer pushing (ps/mV) | -0.107 | -0.112 | -0.082 | -0.167 | -0.086 | -0.099 | -0.086 |
| 7 kohm, vdda current (mA) | 12.04 | 10.10 | 13.92 | 10.16 | 12.35 | 10.50 | 13.21 |

The first stage draws about 0.3 mA more at tt (11.71 mA of vdda before, with the oscillator and prescaler), and the
buffer's delay pushing moved slightly towards its budget (-0.123 to -0.107 ps/mV at tt), which stays over it
(`review_R7_budgets`).

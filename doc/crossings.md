# Crossings

The specification's ranges allow corners that the sign-off run does not visit. We run the block benches outside CI
at four crossings of process, passives, supply and temperature, and at tt with vdda and vddd at opposite ends of
their range. Every figure here is from the schematic.

| Case | Transistors | Passives | vdda | vddd | Temperature |
|---|---|---|---|---|---|---|
| `slow_cold` | mos_ss | res_wcs, cap_wcs | 1.14 V | 1.14 V | -40 C |
| `fast_hot_low` | mos_ff | res_bcs, cap_bcs | 1.14 V | 1.14 V | 125 C |
| `slow_fast_passives` | mos_ss | res_bcs, cap_bcs | 1.14 V | 1.14 V | 125 C |
| `fast_slow_passives` | mos_ff | res_wcs, cap_wcs | 1.26 V | 1.26 V | -40 C |
| `analog_low_digital_high` | mos_tt | res_typ, cap_typ | 1.14 V | 1.26 V | 27 C |
| `analog_high_digital_low` | mos_tt | res_typ, cap_typ | 1.26 V | 1.14 V | 27 C |

`benches/crossings.py` writes each case's corner header and runs a bench's command from `signoff/pll.toml` in
`build/crossings/CASE/BENCH`. `make crossings` runs the divider, vco, pump and `pfd_reset` benches at the four
crossings, the pump and `pfd_reset` benches at both split supplies, and the model bench at `slow_cold`.

In the split cases the script sets `DAYGUARD_VDDD`, and the decks place vddd and the benches' own clock buffers at
that level, with vdda and the header's `vdd` at the other. The pump bench then drives `ref`, `fb` and the control
inputs at vddd, as the counter and the controller do, so the PFD (vddd) drives the pump's switch drivers (vdda) and
the window comparators (vdda) drive their output inverters (vddd). Without the variable vddd equals vdda.

## Pump

The runs were `make crossings` on commit 8bcd96c (the hot coil, the pull-up enable, the output buffer with its stages
biased from their own outputs and its enable, and the prescaler's 1.26 kohm loads, which the pump bench carries as
the oscillator's loads). Every pump run passed, and every figure of the table is that of the run of commit 2ec91b7
with the earlier CML buffer to the digits shown, except the lock vtune, which moved by 2 to 4 mV. The static error and spur are the worst of both modes and of vtune at
0.25 V, mid-supply and vdd - 0.25 V, and the spur uses the gain measured in the band given. The static errors,
matching loop, preset, late and comparator figures are the same as in the run before the CML buffer, the prescaler's
loads and the hot coil, to the digits shown; the band, gain, lock vtune and spur moved with the oscillator.

| Figure | Limit | slow_cold | fast_hot_low | slow_fast_passives | fast_slow_passives | vdda 1.14, vddd 1.26 | vdda 1.26, vddd 1.14 |
|---|---|---|---|---|---|---|---|
| Static phase error (ps) | -20 to 20 | -15.6 | 19.7 | -9.9 | 13.9 | 5.8 | -12.8 |
| Hardened at 0.25 V / mid / top (ps) | | -7.6 / -15.6 / -13.8 | 9.5 / 2.2 / 19.7 | -6.2 / -9.9 / -8.0 | 6.0 / -2.5 / 13.9 | 5.8 / -0.9 / 4.8 | -6.6 / -12.8 / 2.2 |
| Fallback at 0.25 V / mid / top (ps) | | -7.8 / -15.5 / -13.5 | 8.7 / 2.4 / 19.3 | -6.2 / -9.7 / -7.5 | 6.2 / -2.2 / 13.7 | 5.8 / -0.9 / 5.0 | -6.6 / -12.5 / 2.3 |
| Reference spur (dBc) | -42 at most | -62.5 | -60.3 | -60.2 | -63.0 | -62.7 | -60.5 |
| Band, K_vco (MHz/V) | | 4, -420 | 10, -423 | 11, -430 | 3, -445 | 7, -479 | 7, -438 |
| Lock vtune for 6.4 GHz in that band (V) | | 0.440 | 0.358 | 0.463 | 0.344 | 0.423 | 0.435 |
| Matching loop margin (deg) | 50 at least (project) | 58.5 | 73.1 | 65.2 | 70.6 | 65.8 | 68.9 |
| Matching loop crossover (MHz) | | 22.6 | 25.1 | 17.2 | 51.9 | 26.8 | 33.9 |
| Sink current at mid-supply (uA) | | 373 | 407 | 379 | 417 | 392 | 408 |
| Worst up/down mismatch (%) | | -0.83 | 0.90 | -1.46 | 0.68 | 0.26 | 0.59 |
| Preset, hardened / fallback (V) | | 0.630 / 0.643 | 0.506 / 0.492 | 0.549 / 0.544 | 0.624 / 0.623 | 0.579 / 0.581 | 0.621 / 0.619 |
| Preset settling (us) | | 0.66 | 0.24 | 0.36 | 0.21 | 0.27 | 0.31 |
| Late events wrong | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Late pulse width (ns) | | 13.7 to 15.6 | 13.7 to 15.7 | 13.3 to 15.3 | 14.1 to 16.1 | 13.9 to 15.9 | 13.7 to 15.7 |
| Low comparator level / hysteresis (V, mV) | | 0.188 / 26.1 | 0.189 / 23.0 | 0.189 / 23.4 | 0.209 / 27.6 | 0.189 / 24.4 | 0.209 / 26.6 |
| High comparator below vdda / hysteresis (V, mV) | | 0.189 / 26.8 | 0.188 / 23.4 | 0.188 / 23.4 | 0.208 / 29.2 | 0.189 / 25.0 | 0.209 / 27.6 |
| Comparators' vdda current (uA) | | 4.0 | 11.3 | 9.7 | 5.1 | 6.1 | 6.9 |

Notes on the table:

- At `fast_hot_low` the error at the top of the range (0.89 V) is 19.7 ps, 0.3 ps inside the limit. The same point
  is where mismatch moves the error most (`static_phase_error_mismatch`), and no mismatch sample was run at any
  crossing.
- At `slow_cold` the mid-range points had not settled in 12 and 8 cycles and were run again in 24 and 16 (note
  pump-crossings-settling). No other case needed the longer schedule.
- The static error at tt is -7.4 ps. With the supplies apart it reads 5.8 ps (vdda low, vddd high) and -12.8 ps
  (vdda high, vddd low), both inside the limit. Which of the two supplies moves it was not separated.
- In the split cases the comparators' vddd current at rest (vtune at 0.12 V) was 1.3 nA with vddd high and 0.13 nA
  with vddd low, against 0.2 nA at tt, from `python3 benches/pump.py --only window` in the same cases. The inverters
  that take the comparators' vdda levels onto vddd draw no crowbar current worth noting.

The first run at these crossings missed three things, which are mended in the bench and described in their notes:

- at `slow_cold` the late and window decks stopped (pump-crossings-operating-point);
- at `slow_cold` the mid-range static points failed the settling check (pump-crossings-settling);
- at the passives crossings the bench took the transistors' band and read the lock vtune at 1.25 V and -0.75 V
  (crossings-pump-band).

Before these runs the script also set `SIGNOFF_SEED`, which the pump bench reads as a mismatch sample, so it would
have run the top hardened point alone. The script no longer sets it.

## PFD reset into the watchdog

The `pfd_reset` bench ran in the same `make crossings` on commit 8bcd96c and gave the figures of the runs of commit 2ec91b7 and before to the digits shown. The kit has no library for the crossings, so the pulse is held to
the library of the transistors' corner (slow 1.08 V 125 C for mos_ss, fast 1.32 V -40 C for mos_ff, typical for tt).
The decks carry the 1e12 ohm shunt on every node, without which they found no operating point at `slow_cold`. The
passives crossings repeat the ss and ff figures of the controller's note, because the reset path holds no passive
device and these crossings share the supply and temperature of ss and ff.

| Figure at the count flops' RESET_B | slow_cold | fast_hot_low | slow_fast_passives | fast_slow_passives | vdda 1.14, vddd 1.26 | vdda 1.26, vddd 1.14 |
|---|---|---|---|---|---|---|
| Narrowest reset pulse (ps) | 593.1 | 400.1 | 611.5 | 315.6 | 394.3 | 485.3 |
| Kit's minimum width (ps) | 212.3 | 114.4 | 221.2 | 96.3 | 139.9 | 149.1 |
| Resets that left a count bit set | 0 | 0 | 0 | 0 | 0 | 0 |
| Least recovery in tracking / kit's (ns) | 2.78 / 0.195 | 3.19 / 0.077 | 2.76 / 0.195 | 3.36 / 0.077 | 3.20 / 0.117 | 3.01 / 0.117 |
| Least removal in tracking / kit's (ns) | 1.18 / -0.166 | 0.78 / -0.068 | 1.20 / -0.167 | 0.62 / -0.067 | 0.78 / -0.101 | 0.96 / -0.100 |

## Model at slow_cold

The runs were `python3 benches/crossings.py --benches model --crossings slow_cold`, on commit 53fa929 (4 mA source,
two-inverter CML buffer) and on commit 2ba7c7d (the same with the hot coil and the pull-up enable, and a buffer with
one inverter after its pre-amplifier, which was taken out again, note out_buffer-pushing-variants), then by `make
crossings` on commit 2ec91b7 (the two-inverter buffer back, 17 kohm split resistors), again with the buffer's
7 kohm split resistors (note out_buffer-fast-passives), and by `make crossings` on commit 8bcd96c, with the buffer's
stages biased from their own outputs.

| Figure | Limit | 53fa929 | 2ba7c7d | 2ec91b7 | 7 kohm split | 8bcd96c |
|---|---|---|---|---|---|
| Phase margin, worst mode, N and band (deg) | 55 at least | 59.8 (N = 32, hardened) | 62.0 | 62.0 (N = 32, hardened) | 62.0 | 62.0 (N = 32, hardened) |
| K_vco at that point (MHz/V) | | -508 | -442 | -443 | -443 | -442 |
| Loop crossover (MHz) | | 5.15 | 4.55 | 4.55 | 4.56 | 4.55 |
| Random jitter, hardened / fallback (estimate, ps) | | 0.83 / 0.81 | 0.81 / 0.79 | 0.81 / 0.79 | 0.81 / 0.79 | 0.81 / 0.79 |
| Ripple jitter, hardened / fallback (ps) | 3 at most | 3.65 / 3.67, missed | 1.30 / 1.35 | 3.62 / 3.66, missed | 3.27 / 3.31, missed | 2.64 / 2.74 |
| Buffer delay pushing (ps/mV) | 0.05 (budget) | -0.186 | -0.070 | -0.186 | -0.168 | -0.137 |
| Lock from reset / relock (us) | 8 / 2 at most | 5.51 / 0.35 | 5.51 / 0.35 | 5.51 / 0.35 | 5.51 / 0.35 | 5.51 / 0.35 |
| Share of ckw edges counted by cal_count | | 1.0005 | 1.0005 | 1.0005 | 1.0005 | 1.0005 |

The ripple row was missed at this crossing with the two-inverter buffer, because its delay moved 0.17 to 0.19 ps/mV
when cold and slow, so the buffer alone gave 3.4 to 3.7 ps for 10 mV at 20 MHz. With every stage biased from its own
output the model's fit gives 0.137 ps/mV there, and the ripple jitter is 2.64 ps, inside the row. A 20 MHz ripple run of the oscillator, bank and buffer together, with the pump and filter on vtune, misses the row at both targets, mostly from the buffer's own delay pushing. The same rerun at `slow_fast_passives`, which the model had not visited, gave a phase
margin of 63.1 degrees, 2.20 / 2.26 ps of ripple jitter and 4.98 us of lock. The phase margin of 59.8 degrees is taken at -508 MHz/V, the local slope in band 3 at
0.68 V. The vco bench's K_vco in the oscillator table is the chord over the half of the range that holds the target,
in the band that holds it farthest from its ends, so at 6.4 GHz it reads -266 MHz/V over the lower half of band 4.
The tuning curves of both benches agree within 7 MHz, and two static transistor runs 20 mV apart give -521 MHz/V at
that point, about 0.4 degrees less margin (note model-kvco-slow-cold).

## Divider

The runs were `make crossings` on commit 8bcd96c (the output buffer with its stages biased from their own outputs and
its enable, each count deck started by `uic` from its modulus's operating point, the half-swing cases at 0.075 V a
side). The prescaler, counter and `cal_count` are those of commit 2ec91b7.

| Case | slow_cold | fast_hot_low | slow_fast_passives | fast_slow_passives |
|---|---|---|---|---|
| count_errors (both N, 6.2, 6.4 and 6.6 GHz at 0.15 V a side, 6.2 and 6.4 GHz at 0.5 V) | 0 | 0 | 5, missed (N = 31 at 6.6 GHz counts 30) | 0 |
| half_swing_errors (both N, 6.2, 6.4 and 6.6 GHz at 0.075 V a side) | 1, missed (N = 31 at 6.2 GHz) | 12, missed (6.2 GHz both N, 6.4 GHz N = 31) | 25, missed (every case) | 0 |
| 7.2 GHz, N = 31 / 32 (required at tt and ff only) | 30 / 31 | 31 / 32 | 30 / 31 | 31 / 32 |
| `fb` rise (ps) | 30.3 | 25.8 | 35.3 | 19.0 |
| Prescaler / counter power (mW) | 2.61 / 1.24 | 3.38 / 1.56 | 2.86 / 1.34 | 4.05 / 1.78 |
| `cal_count` alone, 6.4 / 7.0 GHz, against 1024.5 / 1120.5 | 1025 / 1120 | 1025 / 1121 | 1024 / 1120 | 1025 / 1121 |
| Period of `wd`, `cal_count` alone on a clean clock (ns) | 19.99 | 19.99 | 19.99 | 19.99 |
| Whole chain's read against 32.5 | 32 | 32 | 0, missed | 32 |
| `ckw` high in the chain | 57% | 52% | 67% | 50% |
| `wd`'s first half period in the chain (`ckw` cycles) | 32.3 | 32.1 | no rise | 32.1 |

- The operating point at `fast_slow_passives` is found again, because the buffer no longer rings with its input
  still. The count decks there found no operating point of their own with the modulus's point given only as a
  nodeset ("timestep too small" at the initial point), so every count deck now starts from that point by `uic`.
  Every case then counted.
- The miss of N = 31 at 6.6 GHz from 0.15 V a side at `slow_fast_passives` is as in the run before, listed as
  `divider_small_slow_fast_passives`.
- The half-swing cases miss at three crossings, most at 6.2 GHz. At tt, ss and ff (divider bench runs on the same
  design) they miss 6.6 GHz at ss and 6.2 GHz at ff, and tt counts every case. Listed as
  `pll:spec:divider_half_swing`.
- At `slow_fast_passives` the whole chain counted nothing, as before: `ckw` is high 67% of its period there (notes
  cal_count-chain-duty and cal_count-wd-phase), listed with `calibration_chain_ss_margin`.

## Oscillator

The runs were `make crossings` on commit 8bcd96c (4 mA source, hot coil, pull-up enable, the output buffer with its
stages biased from their own outputs and its enable, and the bank's resistance allowance in the tank of the band
sweep and of the start-up ratio).

| Figure | slow_cold | fast_hot_low | slow_fast_passives | fast_slow_passives |
|---|---|---|---|---|
| inside_6g2 / inside_6g4 (MHz) | 67.2 / 81.6 | 74.4 / 73.4 | 75.0 / 91.4 | 81.0 / 89.0 |
| Least band overlap (%) | 195 | 240 | 253 | 247 |
| K_vco at 6.2 / 6.4 GHz, hardened, chord over half the range (MHz/V) | -387 / -426 | -389 / -425 | -353 / -382 | -324 / -344 |
| K_vco at 6.2 / 6.4 GHz, fallback, chord over half the range (MHz/V) | -325 / -349 | -322 / -353 | -292 / -320 | -309 / -271 |
| Start-up ratio with the allowance, least, band 15 (2.5 at least, project) | 2.65 | 1.44 | 1.46 | 2.80 |
| Least settled swing with the allowance / largest of the sweep, peak differential (V) | 0.73 / 0.94 | 0.40 / 0.60 | 0.42 / 0.64 | 0.73 / 0.90 |
| Fallback resistance at the source's gate, which is vbp (ohm) | 815 | 590 | 713 | 586 |
| Oscillator pushing (MHz/V) | 5 | -5 | 12 | -47 |
| Well leakage, hardened / fallback (nA) | 0.23 / 0.23 | 22.25 / 4.63 | 18.28 / 0.85 | 3.25 / 3.35 |
| Start-up drift (MHz) | 1.54 | 0.12 | 0.08 | 5.76 |
| Buffer edges missed after 60 mV steps | 0 | 0 | 0 | 0 |
| Buffer delay pushing (ps/mV) | -0.083 | -0.063 | -0.033 | -0.078 |
| Buffer's least input for one edge a cycle, 5.5 / 6.4 GHz, peak differential (V) | 0.059 / 0.058 | 0.059 / 0.058 | 0.059 / 0.059 | 0.058 / 0.058 |
| clk_out peak to peak at that input, 5.5 / 6.4 GHz (V) | 0.24 / 0.15 | 0.45 / 0.32 | 0.19 / 0.13 | 1.12 / 0.87 |
| Least settled swing over the buffer's least input (2 at least, project) | 12.4 | 6.9 | 7.1 | 12.5 |
| clk_out and clk_out_b crossings with vco_en low, 10 to 30 ns | 0 | 0 | 0 | 0 |
| clk_out / clk_out_b at rest (V) | 0.003 / 1.136 | 0.013 / 1.132 | 0.028 / 1.127 | 0.002 / 1.257 |

The band rows hold at every crossing. The start-up ratio and the least swing miss their project rows at the two
hot slow-transistor cases as they do at ss (pending `pll:spec:vco_startup_ratio` and `pll:spec:vco_swing`, with
three attempts), and ss itself keeps the least swing (0.312 V), which sets the divider's half-swing amplitude. The
buffer's rows hold at every crossing. Its least input is the bottom of the bench's grid (0.06 V at the source), and
there its output swings only part of the supply at the slow cases. The oscillator pushing at `fast_slow_passives`
stays over its 40 MHz/V budget (`review_R7_budgets`). The start-up drift at `fast_slow_passives` reads 5.76 MHz
(4.10 MHz in the run of commit 2ec91b7), the jump as `filt` rises that note vco-filt-edge-ff describes at ff.

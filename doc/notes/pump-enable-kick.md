# The pump moved vtune when it was enabled while vtune still relaxed

The pump bench's static runs and the whole-loop run at ss showed vtune rising 3 to 4 mV in the two cycles after
`cp_en` rose, and the loop bench's ten transistor cycles did not start in lock.

## Measurement

We built a scratch deck from the pump bench's static deck (PFD, pump, filter, tuning port and window comparators, the
tank driven at 6.4 GHz, schematic), with fb held at the pump's zero-charge phase and a 0 V source in series with the
pump's output. Each case ran three times over 18 reference cycles: enabled at 2 periods as in the bench, enabled at 8
periods, and left disabled. The disabled run gives the start-up transient without the pump. The late run gives the
pump's steady ripple and static charge from its enable on, because vtune has nearly settled by then. The kick is the
enabled-at-2 run minus the disabled run, minus the same difference of the late run, cycle by cycle from the enable,
sampled half a period before each reference edge.

Most of the bench's 3.8 mV is not the pump. With the pump disabled, vtune drops 6.0 mV in the first 5 ns of the run
(tt, hardened, 0.6 V) and is still 4.0 mV low at the enable. It then rises 2.2 mV in the next two cycles with the pump
off, and 3.0 mV with it on. At ss it is 4.6 mV low at the enable and rises 2.4 mV in two cycles with the pump off. We
did not trace the source of this dip, which the deck's start leaves on vtune whatever the pump does.

The pump's own part was 0.35 to 0.75 mV at mid-supply, in the table under Fix.

## Cause

The matching OTA holds the dummy node at vtune, so while vtune relaxes the source must carry more current than the
sink, by the dummy capacitor times vtune's slope (6 pF at 0.35 mV/ns is about 2 uA at tt). That difference also flows
into vtune for the 0.5 ns of each cycle in which both output switches conduct, about 1 fC a cycle, in the direction
vtune already moves. Enabled after 12 cycles, when vtune had settled, the same pump gave 0.2 fC in all. In a shorter
version of the run (12 cycles, extra charge against the run's own last cycles, tt, 0.6 V), the earlier pump's 2 pF
dummy and 5 pF compensation left about 0.3 fC where the 6 pF pump left 3.4 fC.

At the ends of the range at ss a smaller part remains, which starts with 0.3 to 0.6 fC in the first cycle and falls by
about half each cycle, as vtune's own relaxation does. It did not shrink with the dummy capacitor and is larger with
the new pump (table below). We did not find its cause.

## Fix

The dummy capacitor is now 2 pF. The compensation capacitor was raised to 30 pF and its resistor cut to 0.5 kohm, so
that the matching loop keeps its crossover and its 11 MHz zero, and the source gate's own pole behind the resistor
moves three times higher.

The kick before and after, peak over the ten cycles after the enable, with the extra charge over those cycles:

| Corner, mode, vtune | Kick before (mV) | Kick after (mV) | Extra charge before (fC) | Extra charge after (fC) |
|---|---|---|---|---|
| tt, hardened, 0.25 V | 0.04 | 0.05 | -0.2 | -0.1 |
| tt, hardened, 0.6 V | 0.75 | 0.14 | 2.9 | 0.5 |
| tt, hardened, 0.95 V | not run | 0.10 | not run | 0.3 |
| tt, fallback, 0.6 V | not run | 0.10 | not run | 0.4 |
| ss, hardened, 0.25 V | 0.06 | 0.19 | -0.1 | 0.6 |
| ss, hardened, 0.57 V | 0.72 | 0.09 | 2.8 | 0.0 |
| ss, hardened, 0.89 V | 0.25 | 0.32 | 1.0 | 1.4 |
| ff, hardened, 0.63 V | 0.35 | 0.07 | 1.2 | 0.2 |
| ff, hardened, 1.01 V | 0.01 | 0.01 | 0.0 | 0.0 |

The kick is below 0.3 mV in every case run except at ss and 0.89 V (0.32 mV), where it was 0.25 mV before.

Figures of `signoff sim signoff/pll.toml pump --corner C` before and after, schematic (`--samples 0` at ss and ff):

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| static_phase_error_ps | -6.69 | -7.37 | -9.43 | -9.46 | 15.24 | 13.78 |
| matching_margin_deg | 57.2 | 67.4 | 57.1 | 71.6 | 57.0 | 68.2 |
| matching_crossover_mhz | 30.1 | 30.4 | 16.3 | 15.9 | 51.4 | 52.6 |
| ref_spur_dbc | -62.8 | -63.2 | -61.0 | -60.9 | -62.2 | -62.6 |
| pump_gain_hardened_low_ua | 325 | 285 | 262 | 215 | 351 | 322 |
| pump_gain_hardened_mid_ua | 415 | 420 | 447 | 433 | 380 | 402 |
| pump_gain_hardened_high_ua | 336 | 307 | 301 | 242 | 355 | 326 |
| pump_mismatch_pct | 0.32 | 0.30 | -1.53 | -1.46 | 0.91 | 0.66 |
| preset_time_us | 0.282 | 0.282 | 0.449 | 0.449 | 0.174 | 0.174 |
| preset_hardened_offset_mv | 1.27 | 1.27 | 3.16 | 3.16 | 0.93 | 0.93 |

The sink and source currents moved by less than 0.5%. The twenty mismatch samples at tt gave a top-of-range error of
12.5 ps mean and 23.9 ps sigma before, and 8.5 ps and 18.6 ps after (hardened). One sample before and two after were
not measured (gain below 200 uA, or charge still moving at the end of a segment). Sample by sample the two pumps
differ far more than the nominal shift (sample 12 moved from 86 to 8 ps), so the draws appear not to be the same
devices, and only the spread compares.

## Cost

The pump gain that the bench reads at the ends of the range fell by 8 to 20%, and at ss and 0.25 V it is 215 uA
against the 200 uA bound. The bench reads the gain within eight cycles of its 10 ps phase step. Part of the charge of
that step is first steered onto the dummy node and comes back to vtune through the matching loop, and with 30 pF that
return is slower. Below the dummy node's own pole (its output resistance against its capacitor) the loop's gain goes
with the OTA's transconductance over the compensation capacitor, so the three values can't all be scaled without
slowing it. We also tried 20 pF with 0.75 kohm and the same 2 pF. The pump bench's static run at ss and 0.25 V and its
matching run at ff gave 230 uA and 61 degrees (crossover 75 MHz), but its late-events deck at ss stopped on a time
step too small at 127 ns, so it was not kept.

The OTA now slews the source gate at 1.3 mV/ns instead of 4 mV/ns.

The loop bench was not run with the new pump, so its ten cycles started in lock are still to be checked.

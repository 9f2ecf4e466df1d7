# Preset voltage over temperature

The band search holds vtune at the pump's preset voltage, so the preset must move with the tuning curve when the
temperature changes. Otherwise a band chosen at one end of the range would lock far from the preset at the other.

## Preset reference

The reference is placed inside `cp` and replaces the fixed vdda/2 divider. It contains:

- a gate divider made of eight copies of each of the oscillator's two gate-bias resistors, so that its ratio (0.30
  of vdda) matches the varactor's gate bias at every corner;
- a replica PMOS of eight varactor fingers (16 um by 0.5 um), fed with about 1.7 uA from a copy of the OTA's bias,
  whose source sits where a varactor half with its well on vtune turns on and falls with its threshold;
- one rhigh tap for each mode, taking 60% (hardened) or 73% (fallback) of the replica's fall, with the rest of its
  level from vdda;
- a transmission gate for each tap, selected by the new input `hard`.

The reference draws 5.5 uA at tt and 27 C (3.2 uA in the gate divider, 1.7 uA in the replica, 0.6 uA in the taps),
against 5 uA for the divider that it replaces. It runs all the time, so it needs no settling when `preset` rises.

| Port | Direction | Level | Function |
|---|---|---|---|
| hard | in | vdda | selects the hardened tap when high and the fallback tap when low |

## Tracking

We hold the preset to within 30 mV of the vtune that gives, at each temperature, the same frequency as the preset
gives at 27 C. The run is `make temperature-drift` (`python3 benches/temperature_drift.py build/pll.spice
tracking`), on the schematic, with each corner's transistors, passives and supply, in the pump bench's band for each corner
(the band that holds 6.4 GHz near 0.42 V of vtune). The preset comes from an operating point of `cp`, the loop filter and the tuning port.

| Corner | Mode | Band | Temperature (C) | Preset (V) | vtune at the 27 C frequency (V) | Error (mV) |
|---|---|---|---|---|---|---|
| tt | hardened | 7 | -40 | 0.627 | 0.561 | +66 |
| tt | hardened | 7 | 27 | 0.600 | 0.600 | +0 |
| tt | hardened | 7 | 125 | 0.552 | 0.532 | +20 |
| tt | fallback | 7 | -40 | 0.633 | 0.561 | +72 |
| tt | fallback | 7 | 27 | 0.600 | 0.600 | +0 |
| tt | fallback | 7 | 125 | 0.541 | 0.515 | +26 |
| ss | hardened | 4 | -40 | 0.630 | 0.575 | +55 |
| ss | hardened | 4 | 27 | 0.603 | 0.603 | +0 |
| ss | hardened | 4 | 125 | 0.554 | 0.530 | +25 |
| ss | fallback | 4 | -40 | 0.643 | 0.589 | +53 |
| ss | fallback | 4 | 27 | 0.610 | 0.610 | +0 |
| ss | fallback | 4 | 125 | 0.550 | 0.514 | +36 |
| ff | hardened | 10 | -40 | 0.623 | 0.536 | +87 |
| ff | hardened | 10 | 27 | 0.596 | 0.596 | +0 |
| ff | hardened | 10 | 125 | 0.549 | 0.557 | -8 |
| ff | fallback | 10 | -40 | 0.622 | 0.517 | +104 |
| ff | fallback | 10 | 27 | 0.589 | 0.589 | +0 |
| ff | fallback | 10 | 125 | 0.532 | 0.527 | +4 |

These figures come from runs on commit cbfbbf1, the first with the coil's top-metal 3800 ppm/K. The cold tank's higher
Q and swing pull the cold tuning curve toward the hot one, so the curve now drifts by -75 to +21 mV from -40 to
125 C (before, -65 to -103 mV), while the preset still drifts by -74 to -93 mV. The preset is therefore 53 to 104 mV
above the curve at -40 C, against the 30 mV aim, and within -8 to +36 mV at 125 C. This miss is listed as `preset_tracking_cold_coil`. Every lock
below still lies inside the matched range.

## Band found at one end, lock at the other

`make temperature-crossing` runs the band search as `pll_ctrl` makes it (four decisions and the nearer of the last
two counts, on the prescaler's count in 64 reference cycles) with vtune at the preset of one temperature extreme. It
then finds the vtune that gives the target in that band at the other extreme. Every run is on the schematic, and
the tt run covers both supply ends. The ss and ff rows come from the same script with `--corners ss --vdd 1.14`
and `--corners ff --vdd 1.26`.

| Corner | vdd (V) | Mode | Target (GHz) | Band found at (C) | Band | Preset there (V) | Locked at (C) | Preset there (V) | Lock vtune (V) | Matched range (V) | Inside |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.14 | hardened | 6.2 | -40 | 9 | 0.606 | 125 | 0.530 | 0.528 | 0.25 to 0.89 | yes |
| tt | 1.14 | hardened | 6.2 | 125 | 9 | 0.530 | -40 | 0.606 | 0.587 | 0.25 to 0.89 | yes |
| tt | 1.14 | hardened | 6.4 | -40 | 5 | 0.606 | 125 | 0.530 | 0.606 | 0.25 to 0.89 | yes |
| tt | 1.14 | hardened | 6.4 | 125 | 5 | 0.530 | -40 | 0.606 | 0.624 | 0.25 to 0.89 | yes |
| tt | 1.14 | fallback | 6.2 | -40 | 8 | 0.614 | 125 | 0.521 | 0.604 | 0.25 to 0.89 | yes |
| tt | 1.14 | fallback | 6.2 | 125 | 8 | 0.521 | -40 | 0.614 | 0.671 | 0.25 to 0.89 | yes |
| tt | 1.14 | fallback | 6.4 | -40 | 5 | 0.614 | 125 | 0.521 | 0.532 | 0.25 to 0.89 | yes |
| tt | 1.14 | fallback | 6.4 | 125 | 5 | 0.521 | -40 | 0.614 | 0.564 | 0.25 to 0.89 | yes |
| tt | 1.26 | hardened | 6.2 | -40 | 9 | 0.648 | 125 | 0.573 | 0.561 | 0.25 to 1.01 | yes |
| tt | 1.26 | hardened | 6.2 | 125 | 9 | 0.573 | -40 | 0.648 | 0.601 | 0.25 to 1.01 | yes |
| tt | 1.26 | hardened | 6.4 | -40 | 5 | 0.648 | 125 | 0.573 | 0.650 | 0.25 to 1.01 | yes |
| tt | 1.26 | hardened | 6.4 | 125 | 5 | 0.573 | -40 | 0.648 | 0.642 | 0.25 to 1.01 | yes |
| tt | 1.26 | fallback | 6.2 | -40 | 8 | 0.652 | 125 | 0.561 | 0.640 | 0.25 to 1.01 | yes |
| tt | 1.26 | fallback | 6.2 | 125 | 8 | 0.561 | -40 | 0.652 | 0.680 | 0.25 to 1.01 | yes |
| tt | 1.26 | fallback | 6.4 | -40 | 4 | 0.652 | 125 | 0.561 | 0.747 | 0.25 to 1.01 | yes |
| tt | 1.26 | fallback | 6.4 | 125 | 5 | 0.561 | -40 | 0.652 | 0.571 | 0.25 to 1.01 | yes |
| ss | 1.14 | hardened | 6.2 | -40 | 6 | 0.630 | 125 | 0.554 | 0.554 | 0.25 to 0.89 | yes |
| ss | 1.14 | hardened | 6.2 | 125 | 6 | 0.554 | -40 | 0.630 | 0.628 | 0.25 to 0.89 | yes |
| ss | 1.14 | hardened | 6.4 | -40 | 3 | 0.630 | 125 | 0.554 | 0.553 | 0.25 to 0.89 | yes |
| ss | 1.14 | hardened | 6.4 | 125 | 3 | 0.554 | -40 | 0.630 | 0.587 | 0.25 to 0.89 | yes |
| ss | 1.14 | fallback | 6.2 | -40 | 5 | 0.643 | 125 | 0.550 | 0.650 | 0.25 to 0.89 | yes |
| ss | 1.14 | fallback | 6.2 | 125 | 5 | 0.550 | -40 | 0.643 | 0.736 | 0.25 to 0.89 | yes |
| ss | 1.14 | fallback | 6.4 | -40 | 2 | 0.643 | 125 | 0.550 | 0.646 | 0.25 to 0.89 | yes |
| ss | 1.14 | fallback | 6.4 | 125 | 2 | 0.550 | -40 | 0.643 | 0.690 | 0.25 to 0.89 | yes |
| ff | 1.26 | hardened | 6.2 | -40 | 12 | 0.623 | 125 | 0.549 | 0.630 | 0.25 to 1.01 | yes |
| ff | 1.26 | hardened | 6.2 | 125 | 12 | 0.549 | -40 | 0.623 | 0.613 | 0.25 to 1.01 | yes |
| ff | 1.26 | hardened | 6.4 | -40 | 8 | 0.623 | 125 | 0.549 | 0.646 | 0.25 to 1.01 | yes |
| ff | 1.26 | hardened | 6.4 | 125 | 9 | 0.549 | -40 | 0.623 | 0.482 | 0.25 to 1.01 | yes |
| ff | 1.26 | fallback | 6.2 | -40 | 11 | 0.622 | 125 | 0.532 | 0.695 | 0.25 to 1.01 | yes |
| ff | 1.26 | fallback | 6.2 | 125 | 12 | 0.532 | -40 | 0.622 | 0.540 | 0.25 to 1.01 | yes |
| ff | 1.26 | fallback | 6.4 | -40 | 7 | 0.622 | 125 | 0.532 | 0.712 | 0.25 to 1.01 | yes |
| ff | 1.26 | fallback | 6.4 | 125 | 8 | 0.532 | -40 | 0.622 | 0.526 | 0.25 to 1.01 | yes |

The runs were on commit cbfbbf1. Every lock lies inside the matched range. The least room is 0.22 V at tt (fallback, 1.14 V, 6.2 GHz locked at
125 C), 0.15 V at ss (fallback, 6.2 GHz locked at 125 C) and 0.23 V at ff. The ss and ff corners were run at their
own supply alone, and 1.2 V was not run.
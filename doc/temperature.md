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

| Corner | Mode | Band | Preset at -40 / 27 / 125 C (V) | vtune for the 27 C frequency at -40 / 125 C (V) | Error at -40 / 125 C (mV) |
|---|---|---|---|---|---|
| tt, 1.20 V | hardened | 7 | 0.627 / 0.600 / 0.552 | 0.615 / 0.537 | +13 / +15 |
| tt, 1.20 V | fallback | 7 | 0.633 / 0.600 / 0.541 | 0.616 / 0.520 | +16 / +21 |
| ss, 1.14 V | hardened | 4 | 0.630 / 0.603 / 0.554 | 0.613 / 0.548 | +17 / +7 |
| ss, 1.14 V | fallback | 4 | 0.643 / 0.610 / 0.550 | 0.623 / 0.539 | +20 / +11 |
| ff, 1.26 V | hardened | 10 | 0.623 / 0.596 / 0.549 | 0.612 / 0.533 | +11 / +16 |
| ff, 1.26 V | fallback | 10 | 0.622 / 0.589 / 0.532 | 0.607 / 0.504 | +15 / +28 |

The tuning curve's own drift from -40 to 125 C is -65 to -79 mV in hardened mode and -84 to -103 mV in fallback mode.
Every error is positive because the curve bends more than the replica (see the note on the preset's curvature).

## Band found at one end, lock at the other

`make temperature-crossing` runs the band search as `pll_ctrl` makes it (four decisions and the nearer of the last
two counts, on the prescaler's count in 64 reference cycles) with vtune at the preset of one temperature extreme. It
then finds the vtune that gives the target in that band at the other extreme. Every run is on the schematic, and
the tt run covers both supply ends. The ss and ff rows come from the same script with `--corners ss --vdd 1.14`
and `--corners ff --vdd 1.26`.

| Corner | vdd (V) | Mode | Target (GHz) | Searched at (C) | Band | Preset there (V) | Locked at (C) | Preset there (V) | Lock vtune (V) | Matched range (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.14 | hardened | 6.2 | -40 | 9 | 0.606 | 125 | 0.530 | 0.539 | 0.25 to 0.89 |
| tt | 1.14 | hardened | 6.2 | 125 | 9 | 0.530 | -40 | 0.606 | 0.616 | 0.25 to 0.89 |
| tt | 1.14 | hardened | 6.4 | -40 | 5 | 0.606 | 125 | 0.530 | 0.594 | 0.25 to 0.89 |
| tt | 1.14 | hardened | 6.4 | 125 | 5 | 0.530 | -40 | 0.606 | 0.664 | 0.25 to 0.89 |
| tt | 1.14 | fallback | 6.2 | -40 | 8 | 0.614 | 125 | 0.521 | 0.617 | 0.25 to 0.89 |
| tt | 1.14 | fallback | 6.2 | 125 | 8 | 0.521 | -40 | 0.614 | 0.708 | 0.25 to 0.89 |
| tt | 1.14 | fallback | 6.4 | -40 | 5 | 0.614 | 125 | 0.521 | 0.518 | 0.25 to 0.89 |
| tt | 1.14 | fallback | 6.4 | 125 | 5 | 0.521 | -40 | 0.614 | 0.611 | 0.25 to 0.89 |
| tt | 1.26 | hardened | 6.2 | -40 | 9 | 0.648 | 125 | 0.573 | 0.561 | 0.25 to 1.01 |
| tt | 1.26 | hardened | 6.2 | 125 | 9 | 0.573 | -40 | 0.648 | 0.638 | 0.25 to 1.01 |
| tt | 1.26 | hardened | 6.4 | -40 | 5 | 0.648 | 125 | 0.573 | 0.623 | 0.25 to 1.01 |
| tt | 1.26 | hardened | 6.4 | 125 | 5 | 0.573 | -40 | 0.648 | 0.692 | 0.25 to 1.01 |
| tt | 1.26 | fallback | 6.2 | -40 | 8 | 0.652 | 125 | 0.561 | 0.638 | 0.25 to 1.01 |
| tt | 1.26 | fallback | 6.2 | 125 | 8 | 0.561 | -40 | 0.652 | 0.730 | 0.25 to 1.01 |
| tt | 1.26 | fallback | 6.4 | -40 | 5 | 0.652 | 125 | 0.561 | 0.531 | 0.25 to 1.01 |
| tt | 1.26 | fallback | 6.4 | 125 | 5 | 0.561 | -40 | 0.652 | 0.627 | 0.25 to 1.01 |
| ss | 1.14 | hardened | 6.2 | -40 | 6 | 0.630 | 125 | 0.554 | 0.582 | 0.25 to 0.89 |
| ss | 1.14 | hardened | 6.2 | 125 | 6 | 0.554 | -40 | 0.630 | 0.647 | 0.25 to 0.89 |
| ss | 1.14 | hardened | 6.4 | -40 | 3 | 0.630 | 125 | 0.554 | 0.561 | 0.25 to 0.89 |
| ss | 1.14 | hardened | 6.4 | 125 | 3 | 0.554 | -40 | 0.630 | 0.625 | 0.25 to 0.89 |
| ss | 1.14 | fallback | 6.2 | -40 | 6 | 0.643 | 125 | 0.550 | 0.500 | 0.25 to 0.89 |
| ss | 1.14 | fallback | 6.2 | 125 | 6 | 0.550 | -40 | 0.643 | 0.589 | 0.25 to 0.89 |
| ss | 1.14 | fallback | 6.4 | -40 | 2 | 0.643 | 125 | 0.550 | 0.658 | 0.25 to 0.89 |
| ss | 1.14 | fallback | 6.4 | 125 | 3 | 0.550 | -40 | 0.643 | 0.562 | 0.25 to 0.89 |
| ff | 1.26 | hardened | 6.2 | -40 | 12 | 0.623 | 125 | 0.549 | 0.595 | 0.25 to 1.01 |
| ff | 1.26 | hardened | 6.2 | 125 | 12 | 0.549 | -40 | 0.623 | 0.671 | 0.25 to 1.01 |
| ff | 1.26 | hardened | 6.4 | -40 | 8 | 0.623 | 125 | 0.549 | 0.594 | 0.25 to 1.01 |
| ff | 1.26 | hardened | 6.4 | 125 | 8 | 0.549 | -40 | 0.623 | 0.666 | 0.25 to 1.01 |
| ff | 1.26 | fallback | 6.2 | -40 | 12 | 0.622 | 125 | 0.532 | 0.497 | 0.25 to 1.01 |
| ff | 1.26 | fallback | 6.2 | 125 | 12 | 0.532 | -40 | 0.622 | 0.603 | 0.25 to 1.01 |
| ff | 1.26 | fallback | 6.4 | -40 | 8 | 0.622 | 125 | 0.532 | 0.495 | 0.25 to 1.01 |
| ff | 1.26 | fallback | 6.4 | 125 | 8 | 0.532 | -40 | 0.622 | 0.598 | 0.25 to 1.01 |

Every lock lies inside the matched range. The least room is 0.18 V, below the top of the range at tt and 1.14 V in
fallback mode, for 6.2 GHz searched at 125 C and locked at -40 C. The search picked the same band at both ends in
every case but one (ss, fallback, 6.4 GHz, bands 2 and 3). The ss and ff corners were run at their own supply
alone, and 1.2 V was not run.

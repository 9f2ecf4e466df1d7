# Differential swing stays below 1 V on the 4 mA source with the hot coil

The swing is read from the vco bench's band sweep (`signoff sim signoff/pll.toml vco --corner CORNER`, and
`python3 benches/crossings.py --benches vco` at the crossings, schematic). For every band at 0.25 V, vdd/2 and
vdd - 0.25 V of vtune in both modes, the bench takes half the peak-to-peak of outp - outn over the settled cycles
of each point and prints the least (`swing_min_v`) and the largest (`swing_max_v`).

## Cause

With the 4 mA source the swing was limited by headroom. The centre tap settled near 0.44 V, and the swing was 0.70
to 0.86 V at tt, 0.59 to 0.80 V at ss and 0.76 to 0.90 V at ff (peak differential). The 12 mA source that the
start-up margin needs lifts the centre tap to about 0.65 V and the swing with it.

## Fix

No change was made for the swing itself. The 1 V budget is met at every corner and crossing, lowest in band 15.

| Corner | Least swing | Largest swing |
|---|---|---|
| tt | 1.34 V | 1.80 V |
| ss | 1.06 V | 1.35 V |
| ff | 1.70 V | 2.36 V |
| slow_cold | 1.49 V | 2.02 V |
| fast_hot_low | 1.11 V | 1.45 V |
| slow_fast_passives | 1.16 V | 1.47 V |
| fast_slow_passives | 1.47 V | 2.12 V |

## Open points

- At ff and in the cold crossings the swing passes 2 V peak differential. Each drain then goes below vss on one half
  cycle and the pair's gate-drain voltage reaches the whole swing, which is well beyond the 1.2 V class of the thin
  gate oxide. The stress has not been checked against the kit's reliability rules. Holding the swing near 1.2 V
  would take an amplitude limit, or a source current that rises with temperature so that the cold corners run on
  less.
- The larger swing flattened the fallback varactor curves. Fallback K_vco at the targets is 224 and 227 MHz/V at tt,
  228 and 201 MHz/V at ff and 182 MHz/V at 6.2 GHz in the slow_cold crossing, below the 250 MHz/V aim. Hardened
  K_vco stays within 250 to 420 MHz/V everywhere.
- At ff the vco bench gives `step_gain_pct` -5.9% and `startup_drift_mhz` 13.2 MHz, against 97 to 103% and 0.5 to
  4.9 MHz at tt and ss. The cause was not looked into.

## Taken out

The 12 mA source, its bias filter and its enable were taken out again after the whole sign-off run of commit
480d58b, where the ripple row failed at tt and the model's bias run failed at ff (note vco-twelve-milliamp-source).
The blocks are the 4 mA design again, and the figures above describe the design that was taken out.

## Where it stands

The coil's temperature coefficient is in again on the 4 mA source with the pull-up enable. Two further attempts on
this row failed (notes vco-complementary-pair and vco-temperature-source). The vco bench and the four crossings
give these figures for the kept design (schematic, least over both modes, 16 bands and three vtune points).

| Corner | Least swing | Largest swing |
|---|---|---|
| tt | 0.64 V | 0.84 V |
| ss | 0.36 V | 0.63 V |
| ff | 0.83 V | 0.98 V |
| slow_cold | 0.77 V | 1.00 V |
| fast_hot_low | 0.43 V | 0.63 V |
| slow_fast_passives | 0.45 V | 0.68 V |
| fast_slow_passives | 0.77 V | 0.95 V |

The hot coil took the least swing at ss from 0.54 V to 0.36 V. The 1 V budget is met nowhere.

K_vco at the targets stays within 250 to 420 MHz/V at tt, ss and ff in both modes. Two crossings lie just outside.
Hardened K_vco at 6.4 GHz reads 420.4 MHz/V at fast_hot_low, and fallback K_vco at 6.2 GHz reads 248.3 MHz/V at
fast_slow_passives.

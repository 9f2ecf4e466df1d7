# Start-up gm fell to 1.3 times the loss once the coil ran hot

This came from the vco bench's admittance runs at ss (`signoff sim signoff/pll.toml vco --corner ss`, schematic,
`startup_ratio_min`), after the coil's series resistors were given the TopMetal2 temperature coefficient of
3800 ppm/K (SG13G2 Process Specification, section 2.13 Resistances, Line Width Deltas, Temperature Coefficients).

## Measurement

The bench places the oscillator at its balanced operating point beside a copy of its tank and loads (`vco_tune`,
coil, prescaler and output buffer) without the core, whose centre tap follows the oscillator's. A differential AC
current of 1 A drives each copy from 4.5 to 8.5 GHz in 10 MHz steps. The start-up ratio is read where the
oscillator's susceptance rises through zero:

- the tank's loss is the real part of the copy's differential admittance,
- the core's negative conductance is the oscillator's real part less the copy's,
- the ratio is the second over the first.

The pair's own output conductance therefore counts against the core. The bench runs every band at 0.25 V, vdd/2
and vdd - 0.25 V of vtune in both modes and prints the least ratio with its band and vtune.

## Cause

The coil's series resistance rises by 37% at 125 C, and with it most of the tank's loss, since the coil is about
nine tenths of the loss in the low bands. With the 4 mA source the least ratio at ss was 1.32 (band 15,
vtune 0.89 V), 1.5 to 1.6 in the bands that hold the targets, and 2.20 at tt. The gm of the pair has to come from
current, because a wider pair adds capacitance and moves the band plan down.

| Source current, pair width | Least ratio at ss | Band 0 resonance at ss, small signal |
|---|---|---|
| 4 mA, 160 um | 1.32 | 6.69 GHz |
| 6 mA, 240 um | 1.85 | 6.35 GHz |
| 8 mA, 240 um | 2.25 | 6.33 GHz |
| 8 mA, 320 um | 2.33 | 6.05 GHz |
| 10 mA, 160 um | 2.39 | 6.64 GHz |
| 12 mA, 160 um | 2.66 | 6.64 GHz |

## Fix

The current source now gives 12 mA, 24 times the bias diode, and the pair stays at 160 um. The source's width was
then doubled against supply pushing (note vco-tail-supply-pushing). The figures below are from the vco bench at each
corner and from `python3 benches/crossings.py --benches vco` at the crossings (schematic, least over both modes,
16 bands and three vtune points).

| Corner | Least ratio | Band, vtune | Before, 4 mA and hot coil |
|---|---|---|---|
| tt | 4.66 | 15, 0.95 V | 2.20 |
| ss | 2.72 | 15, 0.89 V | 1.32 |
| ff | 7.21 | 15, 1.01 V | not run |
| slow_cold | 5.90 | 15 | not run |
| fast_hot_low | 3.23 | 15 | not run |
| slow_fast_passives | 3.13 | 15 | not run |
| fast_slow_passives | 6.30 | 15 | not run |

The source raised the oscillator's own supply current at tt from 4.75 mA to 14.2 mA (bias, core and `vco_tune`,
band 8, a scratch run with the prescaler and buffer on their own supply, whose current rose from 6.35 to 6.90 mA).
That adds about 12 mW to the 15.9 mW of the last whole run, so the loop should draw about 28 mW in lock at tt
against the 36 mW limit. The loop bench was not run. The larger current also raised the swing, with side effects that are listed in the note on the
swing.

## Taken out

The 12 mA source, its bias filter and its enable were taken out again after the whole sign-off run of commit
480d58b, where the ripple row failed at tt and the model's bias run failed at ff (note vco-twelve-milliamp-source).
The blocks are the 4 mA design again, and the figures above describe the design that was taken out.

## Where it stands

The coil's temperature coefficient is in again on the 4 mA source with the pull-up enable. Two further attempts on
this row failed (notes vco-complementary-pair and vco-temperature-source). The vco bench and the four crossings
give these figures for the kept design (schematic, least over both modes, 16 bands and three vtune points).

| Corner | Least ratio | Band, vtune |
|---|---|---|
| tt | 2.21 | 15, 0.95 V |
| ss | 1.32 | 15, 0.89 V |
| ff | 3.46 | 15, 1.01 V |
| slow_cold | 2.88 | 15, 0.89 V |
| fast_hot_low | 1.50 | 15, 0.89 V |
| slow_fast_passives | 1.52 | 15, 0.89 V |
| fast_slow_passives | 3.02 | 15, 1.01 V |

The row is met only at the cold corners (ff, slow_cold and fast_slow_passives). The oscillator's own supply
current at tt is 4.70 mA (bias, core and `vco_tune`, band 8, vtune 0.6 V, hardened mode, a scratch transient with
the prescaler and buffer on their own supply).

# Preset misses the tuning curve's bend by up to 28 mV

This came from `make temperature-drift` (`python3 benches/temperature_drift.py build/pll.spice tracking`, schematic,
tt, ss and ff with their own passives and supply, -40, 27 and 125 C, both modes). The worst case is ff in fallback
mode at 125 C, where the preset sits 28 mV above the vtune that gives the 27 C frequency.

## Cause

The tuning curve does not drift linearly. At constant frequency vtune rises by 10 to 18 mV from 27 C to -40 C, but
falls by 55 to 85 mV from 27 C to 125 C, so the slope on the hot side is about three times the cold side's. The
replica's source bends the same way, but only by a factor of about 1.4 (-0.66 and -0.92 mV/K at tt). We found no
replica bias with a larger bend that keeps enough slope. A longer channel or a larger current density bends more
but falls by less than 0.2 mV/K, and a resistive tap can only scale a slope down.

The taps are therefore set so that the whole fall from -40 C to 125 C matches the tuning curve's at tt. Both ends
then sit above the curve by about the same amount, and the error is zero at 27 C by definition.

| Corner | Hardened, -40 / 125 C (mV) | Fallback, -40 / 125 C (mV) |
|---|---|---|
| tt | +13 / +15 | +16 / +21 |
| ss | +17 / +7 | +20 / +11 |
| ff | +11 / +16 | +15 / +28 |

## Fix

Not fixed. The errors stay within the 30 mV tolerance that we hold the preset to, which leaves 12 mV of the 42 mV
margin between the search error and the matched range at 250 MHz/V. Following the bend would need a curvature term
with gain, for example a second replica near its zero-temperature-coefficient bias subtracted through a small
amplifier.

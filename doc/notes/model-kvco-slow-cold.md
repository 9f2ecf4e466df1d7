# The vco and model benches read different K_vco at slow_cold

This came from the crossing slow_cold (mos_ss, wcs passives, 1.14 V, -40 C), hardened mode, schematic, with
`python3 benches/crossings.py --benches model --crossings slow_cold` and `python3 benches/crossings.py --benches vco
--crossings slow_cold` on the blocks of commit 53fa929. Both runs repeat the figures in doc/crossings.md.

| Figure (MHz/V) | vco bench | model bench |
|---|---|---|
| 6.2 GHz | -402 (band 7, 0.585 V) | -410 (band 7, 0.580 V) |
| 6.4 GHz | -266 (band 4, 0.552 V) | -506 (band 3, 0.690 V) |
| Gain at the worst phase margin | | -508 (band 3, 0.680 V), 59.8 deg |

## Cause

The two benches agree on the tuning curves. At the vco bench's three points (0.25 V, 0.57 V and 0.89 V) the model's
swept curve lies within 7 MHz of the vco bench's frequency in bands 3 and 7. They differ in what they read off the
curve:

- Band. The model takes the band whose frequency at mid-supply lies nearest the target (band 3, 6.46 GHz at 0.57 V).
  The vco bench takes the band that holds the target farthest from the ends of its span (band 4).
- Slope. The vco bench gives the chord over the half of the range that holds the target, 0.32 V wide. The model
  gives the local slope of a curve swept up and down in 25 ns on a 10 mV grid, and the phase margin takes every
  point within 0.09 V of the lock vtune inside the pump's matched range.

The tuning curve of the split varactor is S-shaped. In band 3 the local slope is -79 MHz/V at 0.25 V and -509 MHz/V at
0.67 V, so the vco bench's chord over the lower half (-273 MHz/V) is about half the largest local gain. At 6.4 GHz the
vco bench reads that lower-half chord in band 4. At 6.2 GHz both benches sit near 0.58 V in band 7, where the
upper-half chord (-402 MHz/V) happens to lie close to the local slope (-410 MHz/V).

We checked the local slopes on transistors with two static runs each, 20 mV apart, from the vco bench's warm state
at 200 steps a cycle (scratch runs of `deck.oscillator` at slow_cold):

| Point | Static runs | Model's swept curve | vco bench's chord |
|---|---|---|---|
| Band 3, 0.680 V (worst margin) | -521 | -508 | -444 (upper half) |
| Band 4, 0.552 V (vco bench's 6.4 GHz point) | -425 | | -266 (lower half) |

The same pair at tt (band 6, 0.598 and 0.618 V, no warm state, read over 50 to 60 ns) gives -486 MHz/V against the
model's -477 MHz/V at its worst point (0.608 V).

## Result

Both figures are right for what they measure, and the phase margin needs the model's. The loop's gain is the local
slope at the vtune where it locks, and that point moves with temperature, so the margin must hold at the steepest
point within the drift. The vco bench's chord is the mean gain over half the range, which is what the band plan and
the temperature margin use (K_vco at least 250 MHz/V at the targets, for the vtune travel of a band found at the
other temperature extreme).

The model's swept slope reads 2.5% (slow_cold) and 1.8% (tt) under the static runs at the worst point. Without the
sweep's correction for the dragged varactor gates it would read 6 to 9% under, so the correction is right in sign and
leaves a small part, whose cause we did not trace. With the pump and filter that the model bench measures at
mid-supply, -508 MHz/V gives 60.4 deg and -521 MHz/V gives 60.0 deg, so the static slope would take about 0.4 deg off
the 59.8 deg at slow_cold. The largest local gain in the swept bands is -509 MHz/V (band 3) and -471 MHz/V (band 7) in
hardened mode and -444 MHz/V in fallback mode, all at 0.61 to 0.67 V, so the margin is already read near the steepest
point that any band in use can give.

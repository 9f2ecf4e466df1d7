# K_vco was steep in the upper half of the tuning range

This came from the band sweep of the vco bench (`signoff sim signoff/pll.toml vco --corner CORNER`, schematic) at
tt and ss, with one 40 um varactor a side and its gates at 0.3 V.

## Cause

A single MOS varactor changes most of its capacitance within about 0.35 V of vtune. With its gates at 0.3 V the step
lay between vtune = 0.6 V and the top of the range, so the gain was 80 to 190 MHz/V over the lower half of the
range and 270 to 460 MHz/V over the upper half. Where the band search put a target in the lower half, the loop saw
less than 250 MHz/V (fallback mode at ss, 6.2 GHz in band 8 at 0.56 V, 142 MHz/V). In the upper half the gain
reached 404 MHz/V where a target locks and 458 MHz/V in the range, close to what the phase margin allows.

## Fix

Each side now holds two halves of 32 um. One half has its gates biased to 0.35 V through rhigh from the shared gate
bias node, the other has its gates on vss. The two C-V steps lie about 0.35 V apart and overlap into one slope over
the whole range. A first split with the gates 0.15 V apart (0.3 V and 0.15 V, 20 um halves) still gave 175 to
200 MHz/V in the lower half at ss. The halves were widened from 28 um to 32 um and the upper gate bias raised from
0.3 V to 0.35 V, because the fallback curve lacks the hardened well's body effect and sagged to 230 MHz/V in its
upper half.

The gain below is the slope between the three vtune points of the sweep (0.25 V, vdd/2, vdd - 0.25 V), in MHz/V,
over every band.

| Corner, mode | Before, lower half | Before, upper half | After, lower half | After, upper half |
|---|---|---|---|---|
| tt hardened | 89 to 158 | 349 to 458 | 275 to 376 | 296 to 424 |
| tt fallback | 117 to 186 | 292 to 387 | 260 to 360 | 231 to 326 |
| ss hardened | 78 to 163 | 331 to 427 | 260 to 367 | 294 to 416 |
| ss fallback | 107 to 184 | 271 to 353 | 239 to 342 | 228 to 314 |
| ff hardened | not run | not run | 308 to 414 | 268 to 388 |
| ff fallback | not run | not run | 281 to 387 | 212 to 299 |

At the targets, in the band that holds each, the gain is now 287 to 337 MHz/V at tt, 296 to 384 MHz/V at ss and
225 to 348 MHz/V at ff, and the largest gain over the range in those bands is 363, 384 and 348 MHz/V. The wider
varactor adds capacitance, so the targets now lock in lower bands (bands 6 and 9 at tt instead of 7 and 11), and the
varactor node's pole moved from 230 MHz to 208 MHz at tt, for which the feed resistor was cut from 1 kohm to 820 ohm.

The fallback mode at ff still misses 250 MHz/V at both targets (225 MHz/V at 6.2 GHz and 247 MHz/V at 6.4 GHz,
both in the upper half of the range). The three attempts above gave a fallback minimum at a target of 198, 233 and
225 MHz/V. Cold, the varactor threshold rises, the step of the 0.35 V half moves towards the top of the range, and
without the hardened well's body effect the upper half has the least gain. A third varactor section with its gates
near 0.6 V, or a fallback well tie to a fixed bias instead of vtune, would lift it, and neither was tried.

At the slow, cold crossing (ss models at -40 °C and 1.14 V) the hardened gain at 6.4 GHz is 443 MHz/V, above the
420 MHz/V that the phase margin allows, and at the fast, hot crossing (ff models at 125 °C and 1.14 V) the gains at
the targets are 311 to 400 MHz/V.

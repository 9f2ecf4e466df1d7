# Divide-by-2 ring held at its balanced point

Seen in schematic runs of the prescaler bench at 5.0 GHz and 0.35 V amplitude: at tt the ring stayed balanced from a balanced start, and at ss it lost division even after starting in divide-by-3 mode.

## Cause

With 4 um hold pairs and 1 kohm loads the loop gain of the cross-coupled pair was close to 1 at the balanced point. A noiseless run from a symmetric operating point then has nothing to grow from, and at ss the regeneration was too slow to survive a small clock. The whole-loop transistor run is noiseless as well, so the same hang could have appeared there.

## Fix

The hold pairs were widened to 6 um and the reference current raised by a third (bias resistor shortened from 8 um to 6 um). The prescaler bench now divides by 2 and by 3 from 5.0 to 8.5 GHz at tt, ss and ff, for 0.35 and 0.65 V amplitude, starting from the balanced operating point.

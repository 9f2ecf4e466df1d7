# Preset above the tuning curve at -40 C once the coil ran cold

This came from `make temperature-drift` on commit cbfbbf1 (schematic), the first commit with the coil's top-metal
coefficient of 3800 ppm/K. The preset sits 66 mV (tt), 55 mV (ss) and 104 mV (ff, fallback) above the vtune that
gives the 27 C frequency at -40 C, against the 30 mV aim. Before the coefficient the worst was 28 mV.

## Cause

At -40 C the coil's series resistance falls by about a quarter, so the tank's Q and swing rise. The larger swing
moves the varactors' mean capacitance, and the cold tuning curve moves toward the hot one: the curve now drifts by
-75 to +21 mV from -40 to 125 C, where it drifted by -65 to -103 mV before. The preset's replica follows the
varactor's threshold and not the coil, so it still drifts by -74 to -93 mV.

## Fix

None yet. Every lock of a band searched at the other temperature extreme still lies inside the matched range
(`make temperature-crossing` and its ss and ff variants on the same commit: 0.22, 0.15 and 0.23 V of least room), so
no row is missed. A replica tap that takes less of the threshold's fall, or an oscillator whose swing does not follow
the coil's Q (an amplitude loop), would bring the preset back. The item is listed as `preset_tracking_cold_coil`.

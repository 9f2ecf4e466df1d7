# Matching OTA lost its gain at the top of the tuning range

This came from a schematic run of the near-lock pump bench with vtune held at 0.9 V, at tt and at ss (1.14 V, 125 °C). The dummy node settled at 0.857 V instead of 0.9 V at tt, and the pump put out a net 9.3 fC a cycle at tt and 58.5 fC at ss.

## Cause

The first OTA was a pair of simple mirror-loaded stages whose shared output drove the gate of the PMOS source directly. Near vtune = vdd - 0.3 V the PMOS source runs close to triode and needs its gate near 0.4 V, but the NMOS input pair then sits with its tail near 0.55 V, so its output device had under 0.1 V across it and the loop gain collapsed.

## Fix

Each input pair now works into diode loads at a fixed level, and its currents reach the output through mirrors that sum on one rail-to-rail output pair. The output can then go wherever the PMOS source needs it while both input pairs keep their headroom. At 0.9 V the dummy node then tracked vtune within 4 mV at tt and 7 mV at ss. Part of that margin was lost again at ss when the OTA current was raised, which has its own note.

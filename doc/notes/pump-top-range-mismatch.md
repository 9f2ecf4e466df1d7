# Up/down mismatch at the top of the tuning range at ss

This came from schematic runs of the pump current bench and the near-lock pump bench at ss (1.14 V, 125 °C) with vtune held at 0.9 V, after the matching OTA tails had been raised to 40 uA. The source delivered 12% less than the sink, the dummy node settled 52 mV below vtune, and the net charge was 30 fC a cycle (74 ps).

## Cause

At vtune = vdd - 0.3 V the PMOS source and its switch share 0.24 V, so the source works in triode and the dummy node has a gain well under one. Only the NMOS input pair of the OTA is active at that common mode, and with 20 uA in each side its drains had about 0.1 V left, so the whole loop kept only 14 dB of gain.

## Fix

The PMOS loads and output mirror of the OTA were widened from 2 um to 8 um to give the NMOS pair more drain headroom, and the source length was cut from 0.5 um to 0.4 um so that it needs less gate drive. The loop gain at that point rose to 20 dB, the mismatch to -4.4% and the net charge to -3.8 fC a cycle (-9.5 ps). The mismatch is still over the 2% target at ss and 0.9 V, and is listed as unmet. A wider source (64 um) with longer output mirrors overshot to +4% and 58 ps and was not kept.

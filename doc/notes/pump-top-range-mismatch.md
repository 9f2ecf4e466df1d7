# Up/down mismatch at the top of the tuning range at ss

This came from schematic runs of the pump current bench and the near-lock pump bench at ss (1.14 V, 125 °C) with vtune held at 0.9 V, after the matching OTA tails had been raised to 40 uA. The source delivered 12% less than the sink, the dummy node settled 52 mV below vtune, and the net charge was 30 fC a cycle (74 ps).

## Cause

At vtune = vdd - 0.3 V the PMOS source and its switch share 0.24 V, so the source works in triode and the dummy node has a gain well under one. Only the NMOS input pair of the OTA is active at that common mode, and with 20 uA in each side its drains had about 0.1 V left, so the whole loop kept only 14 dB of gain.

## Fix

The PMOS loads and output mirror of the OTA were widened from 2 um to 8 um to give the NMOS pair more drain headroom, and the source length was cut from 0.5 um to 0.4 um so that it needs less gate drive. The loop gain at that point rose to 20 dB, the mismatch to -4.4% and the net charge to -3.8 fC a cycle (-9.5 ps). The mismatch was still over the 2% target at ss and 0.9 V. A wider source (64 um) with longer output mirrors overshot to +4% and 58 ps and was not kept.

The matched range was later widened to 0.25 V to vdd - 0.25 V (0.89 V at ss). The pump bench's current run holds vtune
with a source and drives both switches on together for 2 ns, so the dummy node carries no current and the difference
of the two currents appears alone. It gave -3.9% at ss and 0.89 V with the 56 um source. We tried, at ss:

- an 80 um source with the 12 um switches: -2.3%;
- a 96 um source with 24 um switches and drivers of twice the width: -0.9%, but the static phase error at tt and
  vtune = 0.95 V rose to +28 ps, and strengthening the rise of the switch gate moved the whole curve instead of
  flattening it (top +4.7 ps, middle -20.7 ps);
- a 128 um source with the 12 um switches: -0.9%, with +18.7 ps at the top at tt;
- a 96 um source with the 12 um switches: -1.7%, with +16.5 ps at the top at tt and +5.0 ps at ss.

The pump keeps the last one. Its mismatch and static error at each corner are in the pump bench's results.

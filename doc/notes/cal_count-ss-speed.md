# Calibration count loses a third of its clock at ss

Seen with the divider bench's long count (`window` in `benches/divider.py`, `cal_count` alone on a 3.2016 GHz clock
through 50 ohm and a kit buffer, gate of 320 ns, schematic) at ss, 1.14 V and 125 C: the count read 683 against
1024.5 expected, and `wd` had a period of 96 clock cycles instead of 64. The same run reads 1024 at tt, and 1121
against 1120.5 for 7.0 GHz at ff.

## Cause

Both first stages, the count's on the gated clock and the watchdog divider's on `phase_b`, miss one toggle in
three, so the fault lies in the toggle flop's own loop and not in the gate or the synchroniser. The loop passes two
transmission gates and three inverters each cycle, and at ss it does not settle within the 156 ps half period.

## Fix

Not fixed yet. A toggle stage with fewer inverters in its loop, or a TSPC first stage with a static keeper, would
shorten it.

# First count stage too slow at 3.2 GHz

Seen with a 12 ns run of the divider bench's long-count deck from `benches/divider.py` (`cal_count` alone, 3.2 GHz
clock through 50 ohm and a kit buffer, gate opened at 3 ns, tt, schematic): the gated clock gave 25 rising edges and
`cnt0` rose only 8 times, and the first watchdog stage rose 10 times for 29 clock edges.

## Cause

The first stages used 0.5 um transmission gates and inverters, and `cnt0` carried the controller's 6 fF load inside
the toggle loop. `cnt0_b` reached the master only as the clock rose again, so the master kept its old value and the
stage missed every second or third toggle.

## Fix

The two fastest stages of the count and of the watchdog divider are twice as wide, the clock phases and the gated
clock are driven harder, and the count's two fastest bits reach the controller through their own output inverters.
The same 12 ns run then gave 12 rising edges of `cnt0` for 25 gated clock edges and 14 of the first watchdog stage
for 29 clock edges.

The wider stages are still too slow at ss (note cal_count-ss-speed).

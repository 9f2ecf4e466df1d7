# out_buffer: slow start from the DC point at ss

## Cause
Seen in the schematic run of the duty bench at ss (125 °C, 1.14 V), 6.4 GHz, 0.35 V amplitude. The first reading gave a duty cycle between 39.5% and 51.9% from cycle to cycle. The outputs only begin to toggle about 2 ns after the start from the DC operating point and reach a steady period by 4.3 ns, while the bench started its window at 3 ns.

## Fix
The duty bench now settles for 8 ns and then reads 30 cycles. The spread within one run is at most 0.2% at every corner. A loop-level run that starts the buffer from its DC point must allow about 5 ns before reading clk_out at ss.

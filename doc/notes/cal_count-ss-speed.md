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

Both first stages are now TSPC toggles sized as the counter's divide-by-3 stages, whose loop is three clocked stages.
The state node drives its own stage, a weak keeper and one inverter, and `cnt0` and the next stage's clocks are
buffered after that inverter. The count's toggle runs on a NAND of `phase`, `sync3` and `rst`, and the watchdog's on
its own inverter from `phase`. Both clocks stand low whenever `ckw` stands high, so only the state node is left
undriven while a clock stands still. The keeper holds it through the read, and the clear pulls it low while `rst` is
low.

`signoff sim signoff/pll.toml divider --corner ss` then read 1024 against 1024.5 for 6.4 GHz and 1120 against
1120.5 for 7.0 GHz, with a `wd` period of 64.00 cycles (19.99 ns). On the way, the slower stages stuck at ss and
-40 C (note cal_count-cold-keepers) and the counter's `ckw` gate could not drive the wider input (note
cal_count-ckw-drive). The whole chain still loses counts at ss (note cal_count-chain-duty).

# Second window on one code keeps bits of the first

Seen in the scratch runs that reported the fault: the whole chain (prescaler, counter and `cal_count` from the
oscillator's source, schematic) with `div_rst` high throughout and two gates 30 ns apart, as the search opens them on
one code, started by `uic`, with 100 ohm a side and 4 fF wires. At ss, 6.306 GHz and 0.357 V peak differential, two 320 ns gates read 1017 and then 2035 for 1009 `ckw` edges each, and two
40 ns gates read 134 and then 390 for 127 and 126 edges. Right after the second gate's clear the count stood at 1026
and 264. tt, ss at -40 C and ff read within one count. The divider bench's case `repeat_6g4` (6.4 GHz, 0.30 V peak
differential, two 40 ns gates, schematic) read 385 for 129 edges in its second window at ss and 129 for 128 at tt, run alone by
`benches/divider.py --case repeat_6g4` with each corner's model header, before the fix.

## Cause

During the search the count is cleared only by its own pulse as the gate rises, one `ckw` cycle long. In each static
toggle the master clear pulled against the master's transmission gate, which stays open while the stage below is
still set and feeds back the stage's own `q_b`. Once the slave clear had pulled `q` low, `q_b` fought the master
clear, and when the stage below was cleared the slave opened onto a master that had lost, so the stage set again.
A run of set bits therefore cleared one stage after another. At ss that took longer than the pulse, and the falling
output of the last stage toggled the next stage after the pulse had ended. The divider bench's count cases all start
from a count that `div_rst` low has cleared, so none showed it.

Widening every clear device from 0.3 to 1 um left bit 7 set after a window of 126 at ss.

## Fix

Each toggle's master now takes `q_b` through a NOR with the clear. While the clear is high the open transmission
gate carries the cleared value, so neither gate fights the clear and every stage clears at once, whatever the stage
below does. The clear is buffered by two inverters, because it now also drives ten feed gates. The repeated cells of
the block (the synchroniser flop, the count toggle and the watchdog toggle) became subcircuits of `cal_count.sp`.

With the fix the same runs, in scratch copies of the bench's repeat deck with 100 ohm a side and 4 fF wires, read
1009 and 1009 for 1009 and 1008 edges (ss, two 320 ns gates), 126 and 126 for 127 (ss at -40 C, 6.312 GHz, 0.806 V),
128 and 128 for 128 (tt, 6.4 GHz, 0.66 V) and 131 and 131 for 132 (ff, 6.566 GHz, 0.848 V), the last three over two
40 ns gates. The bench's `repeat_6g4` (schematic) reads its second window at 129 for 128 edges at tt, 129 for 129 at ss and 129
for 128 at ff (row `calibration_repeat`), in `signoff sim` on commit de22886 and again in `bash .ci/run` on commit
017791c.

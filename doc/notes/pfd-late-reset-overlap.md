# The late detector fired on a 0.5 ns phase error

This came from the late run of the pump bench at tt (`python3 benches/pump.py --only late` with the tt corner's
header, schematic), which feeds the PFD single cycles of 2 ns and 0.5 ns phase error among cycles in phase.

## Cause

The first detector took the OR of the two state flops and compared it with a copy delayed by two kit delay gates
(0.69 ns). Every cycle holds both states high for about 0.47 ns before the reset clears them, so a 0.5 ns phase error
keeps one state high for about 0.97 ns, longer than the delay line. Both 0.5 ns events raised `late`.

## Fix

The detector now takes the exclusive OR of the two states, which is high only while one state is high alone, that
is for the phase error itself, and compares it with three delay gates (about 1 ns at tt). The late run then gives no
wrong outcome at tt, ss and ff, with `late` lasting 13.2 to 16.1 ns after each 2 ns event.

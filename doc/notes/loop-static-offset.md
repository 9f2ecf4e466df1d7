# The transistor loop settles 38 ps off where its parts read near zero

This came from `signoff sim signoff/pll.toml loop --corner tt` (schematic, hardened mode, N = 32, band 6, vtune
0.52 V). The step-free twin starts at zero phase error and settles at -38.2 ps, with a time constant of about eight
reference cycles, and its last eight cycles move by 0.01 ps a cycle. The step run reads the same offset.

## Cause

Not found yet. The same PFD, pump and filter around a behavioural oscillator of the measured gain settle at -2.1 ps,
and the pump bench, which drives the tuning port with the tank's ripple, reads -5.9 ps at mid-supply at tt. So the offset is set on the oscillator and divider side of the whole loop. At 400 uA an offset of 38 ps stands
for about 3 uA of steady current into vtune, or for a difference of about 38 ps between the edges as the PFD's
flip-flops see them and as the bench reads them at vdd/2. The candidates are a DC current drawn by the tuning port
under oscillation (the varactor node and its junctions), ripple at the oscillator's second harmonic rectified by the
pump's switches, and the slower edges of `fb` from the counter's output stage against the reference's kit buffer.

## Fix

Not fixed yet. The next step is a whole-loop run that saves the current from vtune into the tuning port and the
edges of `ref` and `fb` inside the PFD, and a twin with the tuning port replaced by its measured AC fit, to split the
offset between these candidates.

# ngspice crashed while reading the behavioural loop deck

This came from the first development deck, with the PFD, pump and filter on transistors around a behavioural
oscillator and divider.

## Cause

The deck kept the oscillator's 50 uA reference source, but the oscillator was not in the deck, so the source drove a
node with nothing else on it. ngspice 45 ends with a segmentation fault while reading such a deck, and prints
nothing. A single-point `pwl(0 0)` source had the same effect in an earlier version of the deck.

## Fix

A reference current is placed only where its block is, and a control that never steps is a DC source. A crash is
reported by the run wrapper as a failed simulation with its exit code, never as a pass.

# Closed loop drifted 40 ps before the phase step

This came from the first whole-loop transistor run at the typical corner (loop bench, hardened mode, band 7, schematic),
and from a 120 ns open-loop run of the same deck with the pump off.

## Cause

The loop was started from the operating point of a still tank. Once the oscillator ran, the shared 0.3 V varactor
gate-bias node rose by 8 mV with its 75 ns time constant, and the frequency crept up 4.3 MHz over 110 ns. The
open-loop search measured frequency between 6 and 14 ns, before most of that drift, so the loop closed on an
oscillator that was still speeding up. The phase error then slid from 0 to -40 ps over the 12 cycles meant to hold
lock, and the "static" error of -29 ps was this transient, not the pump's offset.

## Fix

The bench now runs the oscillator alone with its loads for 400 ns at the chosen band and takes the settled values of
the slow nodes (varactor gate bias, well network, well, filtered tail bias). Every later run of the whole loop, the
vtune search and the closed loop, starts from them. This is the state that the start-up sequence leaves, because the
loop closes only after 0.3 us of start-up and the band search.

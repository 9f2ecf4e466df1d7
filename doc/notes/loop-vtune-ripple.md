# Closed loop settles about 25 ps off with the transistor oscillator

This came from the loop bench at the typical corner (run `signoff sim signoff/pll.toml loop --corner tt`, hardened
mode, band 7, schematic), compared with the development deck (`make dev-loop`), which has the same PFD, pump and
filter around a behavioural oscillator and divider.

## Cause

With the behavioural oscillator the error held within 2 ps of zero before the step. With the transistor oscillator it
slid by about 4 ps a cycle from the moment the pump was enabled, and it came back to about -23 to -28 ps after the
step instead of to its start. Average vtune fell by 6 mV in the first cycles after enable although feedback led, so
the pump sank net charge. vtune carries 39 mV peak to peak at twice the oscillator frequency (12.7 GHz). It comes
from the varactors, whose sources and drains sit directly on vtune, and only the filter's 1.1 pF ripple capacitor
holds the node at that frequency. The pump and its matching amplifier see the whole ripple, and the likeliest cause
of the offset is that they rectify it.

## Fix

The varactors now sit on their own node, fed from vtune through 0.82 kohm and held by a local 0.2 pF cap_cmim
(`vco_tune`). The vco bench measures 0.9 to 1.7 mV peak to peak left on vtune at tt, ss and ff (schematic). The loop
bench now reads its static error from a step-free twin's last cycles, which must have stopped moving, and the
project's row `loop_static_error` holds it within 20 ps at every corner.

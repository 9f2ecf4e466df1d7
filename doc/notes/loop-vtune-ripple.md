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

Not made yet. The varactor's common node needs its own decoupling at 12.7 GHz, for example a small series resistor
from the filter to a local capacitor at the varactors, sized so that the extra pole stays far above the 4 MHz loop
bandwidth. The pump bench must then show the static error with the ripple present. Until then the loop bench's
`static_error_ps` is the mean of a hold window that is still drifting, and the item stays on the pending list as
`loop_vtune_ripple`.

# Varactor well had no capacitance to the substrate

This came from the review of the first closed loop (schematic of `vco_tune`), and from the vco bench at tt
(`signoff sim signoff/pll.toml vco --corner tt`), where a first model of the junction stopped the bias settling run.

## Cause

The varactors sit in their own n-well, but the netlist had no junction between that well and the substrate. The
fallback mode's "well in C2" and the charge store of the hardened well therefore held only the source and drain
junctions and the 2 pF reservoir.

## Fix

The kit has no model of a plain n-well to substrate junction. Its diode library holds one for a deep n-well, the outer
junction of the isolation box (`isolbox`, diode `ddnwpsub`), and that was tried first, with the box's inner p-well
tied to the well. It ran in the oscillating runs, but in the 3 us bias settling run ngspice stopped with "timestep too
small" inside that diode after 35 to 430 ns, at 1 ns and at 0.2 ns steps alike, and the sign-off tool does not accept
the diode on its own. The junction is therefore a fixed 40 fF capacitor (`cwell`) with its basis in the netlist:

- one n-well of 20 um by 12 um holds both varactors and their tap, 240 um2 with 64 um of edge;
- the kit's deep n-well junction figures are 70 aF/um2 and 471 aF/um at zero bias, giving 47 fF, and 37 fF at 1 V
  reverse, where the hardened well sits.

A plain n-well junction is shallower and more heavily doped than a deep n-well, so its capacitance per area is
likely higher. The value is to be replaced by the extracted one when the bank is drawn. Junction leakage of the well
is not modelled.

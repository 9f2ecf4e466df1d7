# Pump bench's late and window decks stopped at ss and -40 C

This came from the pump bench at the slow, cold crossing (`python3 benches/crossings.py --benches pump pfd_reset
--crossings slow_cold fast_hot_low slow_fast_passives fast_slow_passives --workers 2`, mos_ss, res_wcs and cap_wcs,
1.14 V, -40 C, schematic). The static, current, preset, matching and oscillator decks ran, but two did not:

- the late-event deck (PFD, pump and filter) found no operating point, as gmin and source stepping both failed and
  the transient's own operating point ended with a timestep too small at `iref_cp`;
- the window deck found its operating point but stopped at 2.8 us with a timestep of 6e-21 s at `vtune`, where the
  triangle passes 0.2 V and the low comparator switches its tap.

## Cause

The cause was not traced to a node. Both decks hold kit flops or comparator stages, and at ss and -40 C the
leakage that ties the nodes behind cut-off devices is smallest, which is the likeliest reason. The `pfd_reset` decks
failed the same way on their operating point at this crossing. The static decks also carry the PFD and converged.

## Fix

The late and window decks now run with `rshunt=1e12`, as the reset decks already did, which places 1e12 ohm from
every node to ground. Both then ran to their end at ss and -40 C. At tt, ss and ff the late pulses and the window's
trip levels were run with and without the shunt (`benches/pump.py --only late window`). The late widths agreed within
0.1 ps and every trip level within 0.15 mV, which is one time step of the 5 ns step on the 45 mV/us triangle.

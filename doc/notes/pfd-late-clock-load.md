# The late counter's clocks moved the static phase error

This came from the static error run of the pump bench at tt (`signoff sim -j 1 --samples 0 signoff/pll.toml pump
--corner tt`, hardened mode, vtune = 0.25 V, schematic), the first run after the late detector was added.

## Cause

The three flops that stretch `late` were clocked from `ref` directly. Their clock pins loaded the reference input of
the PFD and slowed the edge into the reference state flop, while the feedback input kept its old load. At the PFD
pins the phase with equal source timing moved from +7.3 ps to -6.5 ps, and the zero-charge phase at 0.25 V moved from
about +1 ps to +9.6 ps.

## Fix

The counter is clocked through a kit buffer on `ref`, and `fb` drives an equal buffer whose output is left open, so
both inputs of the PFD carry the same load again.

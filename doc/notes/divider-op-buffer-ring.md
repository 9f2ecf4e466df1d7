# Divider's operating point lost at ff with slow passives

Seen in `make crossings` on commit 2ec91b7 (the divider bench at `fast_slow_passives`: mos_ff, res_wcs and cap_wcs,
1.26 V, -40 C, schematic): the operating point of N = 31 (`op_31`) was not found. Dynamic and true gmin stepping and
source stepping failed, and the transient operating point ran for 20 minutes without an end, so the run was stopped
and the bench failed. The earlier crossings run (note divider-half-swing) had found it.

## Cause

The output buffer is in the deck as the tank's load, and its first-stage bias loop, three inverting stages closed
through the 10 kohm sense resistors, rings near 2 GHz when its input stands still (note out_buffer-first-stage-bias).
The operating point therefore has no settled rest to reach. The same deck without the buffer (and its 50 fF loads)
found the point in 5 s.

## What was tried

All on the bench's own `op_31` or `op_32` deck at this crossing:

- a nodeset from the ff corner's operating point of N = 31;
- `rshunt=1e12` on every node;
- 50 mV of differential offset on the oscillator's source;
- the buffer with 7 kohm split resistors (note out_buffer-fast-passives);
- a 95 fF capacitor on each of the buffer's sense nodes, which also brought back 28 missed edges at
  `slow_fast_passives`.

None found the point.

## Where it stands

Not mended. A buffer that rests when the oscillator stops needs its loop changed or an enable, which the plan does not
have yet; it is listed as `out_buffer_rest_state`, and the crossing's divider figures are not given
(doc/crossings).

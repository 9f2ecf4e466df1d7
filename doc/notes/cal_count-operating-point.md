# Calibration count without an operating point while its clock is high

Seen with an `op` run of the divider bench's whole-chain deck from `benches/divider.py` at tt (prescaler, counter and
`cal_count`, `div_rst` high, `cal_gate` low, schematic): dynamic gmin, true gmin and source stepping all fail, and the
transient operating point stops with "timestep too small". The same deck without `cal_count` converges by source
stepping, and `cal_count` alone converges at once with its clock held low or high.

## Cause

At the operating point the counter's `ck` sits low, so `ckw` is high. The first version clocked the synchroniser and
the first watchdog stage from the second clock phase, which follows `ckw`, so every one of those flops held its master
latch closed and its state on a keeper loop. With the divider beside it, source stepping ran into those loops as the
supply came up and never found a branch. With `ckw` held low instead (a separate source in the same deck) the whole
deck converged.

## Fix

The flops on `ckw` now take the first phase (`phase_b`, the inverse of `ckw`) as their clock, so a still `ckw` at
either level leaves them in the state that converged. `ckw` stands high in lock, because the counter's gate holds it
there while `rst` is low. The gated clock takes `phase` as its other input, so `sync3` still changes only while the
gate's clock input is low. The first watchdog stage is cleared on its slave node (its clock is low in lock), and the
later stages on their master nodes.

After the change the whole-chain deck converged at tt. The operating points of the whole `pll` at tt and ff come from
`make netlist`.

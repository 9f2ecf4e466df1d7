# Calibration count without an operating point beside the divider

Seen with `op` runs of the divider bench's decks from `benches/divider.py` at tt (prescaler, counter and
`cal_count`, `div_rst` high, `cal_gate` low, schematic): dynamic gmin, true gmin and source stepping all fail, and
the transient operating point stops with "timestep too small". The same deck without `cal_count` converges by source
stepping, and `cal_count` alone converges at once with its clock held low or high.

## First cause and fix

At the operating point the counter's `ck` sits low, so `ckw` is high. The first version clocked the synchroniser and
the first watchdog stage from the second clock phase, which follows `ckw`, so those flops held their master latches
closed with the state on a keeper loop. With `ckw` held low instead (a separate source in the same deck) the deck
converged.

The flops on `ckw` now take the first phase (`phase_b`, the inverse of `ckw`) as their clock, so a `ckw` standing
high leaves them as in the deck that converged. `ckw` also stands high in lock, because the counter's gate holds it
there while `rst` is low. The gated clock takes `phase` as its other input, so `sync3` still changes only while the
gate's clock input is low. The first watchdog stage is cleared on its slave node, because its clock is low in lock,
and the later stages on their master nodes. After this change the divider's own count deck with `cal_count` added
converged by source stepping.

## Not fixed yet

Two decks still miss source stepping and fall back to ngspice's transient operating point, which then takes most of
their run time:

- the whole-chain deck of the divider bench (no `fb` flop, `cal_gate` from a PWL source), where a 6 ns run had not
  finished after 10 CPU-minutes at tt;
- the whole `pll` of `make netlist` at tt, stopped after 13 minutes without an operating point.

Which latch or loop stops the source stepping is not known yet. Node sets and deck options were not tried on these
two decks.

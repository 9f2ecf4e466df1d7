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

## With the TSPC first stages

The whole PLL and the whole chain were run again after the TSPC change, schematic:

| Deck | Corner | Operating point | CPU time of the operating point |
| --- | --- | --- | --- |
| whole chain, `op` only, before the `ckw` input taper | tt | source stepping | 10.8 s |
| `make netlist` deck, `op` only, before the taper | tt | transient operating point | 39 s |
| loop bench's own deck, hardened, band 7, 4 ns transient, before the taper | tt | transient operating point | 35 s |
| the same, after the taper and the synchroniser's clear | tt | transient operating point | 36 s |
| the same, 2 ns, after the taper and the synchroniser's clear | ss | source stepping | 22 s |
| the same, 2 ns, after the taper and the synchroniser's clear | ff | transient operating point | 37 s |

Before the input taper and the synchroniser's clear, the loop deck's transient operating point failed at ss and ff
("timestep too small"), also with `div_rst` held low from the start. Nodesets of the cleared count made it worse at
ss (source stepping failed and the transient operating point took 58 s), so none are used. The loop deck without
`cal_count` finds its operating point by source stepping in about 14 s at tt.

## Not fixed yet

Source stepping still fails at tt and ff, so each whole-loop run spends about 20 s more on its operating point. Every
row above was run before the counter's `ckw` gate was widened to 2 um (note cal_count-ckw-drive), and none was
repeated after it. After that change:

- the whole chain found its operating point by source stepping at tt and ss (`signoff sim signoff/pll.toml divider`),
  but at ff source stepping and the transient operating point both failed ("timestep too small");
- `make netlist` at tt missed source stepping again, and its transient operating point was stopped unfinished
  after 25 CPU-minutes;
- the whole chain at ss and -40 C (`python3 benches/crossings.py --benches divider --crossings slow_cold`) was
  stopped unfinished after 15 CPU-minutes.

Which latch stops the source stepping is still not known.

## Netlist check

`make netlist` now finds the operating point of `pll_core` with the pump preset (source stepping, about 14 s at
tt) and only expands the whole `pll` with `cal_count` and steps it once from zero (`tran 1p 2p uic`), which shows
that the whole PLL elaborates without seeking its operating point. The closed loop runs `pll_core` (note on the
count's cost in the loop).

## Whole chain

The divider bench's chain deck no longer seeks an operating point. Its transient starts with `uic` from the divider's
own operating point for the tank, prescaler and output buffer, and from 0 V for every logic node, with `div_rst` low
until 1 ns. That start is fair because `div_rst` low clears every latch of `cal_count` and the watchdog divider, and
the gate's own clear pulse clears the count again when the gate opens. The bench checks that `ckw` runs evenly and
that the count reads 0 over the nanosecond before the gate opens at 6 ns (note cal_count-chain-start). The deck runs
at tt, ss, ff and ss at -40 C. The same deck had failed to find an operating point at tt as well with the small
input. `make netlist` still only expands the whole `pll` and steps it once.

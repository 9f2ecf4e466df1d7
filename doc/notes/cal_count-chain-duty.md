# Whole chain loses a third of its count at ss

Seen with `signoff sim signoff/pll.toml divider --corner ss` (whole-chain case `chain_6g4`, prescaler, counter and
`cal_count` from the oscillator's source at 0.35 V, 10 ns gate, schematic): the chain read 20 against 32.5, so
`divider.cal_count_error` was 12. The window cases of the same run read 1024 against 1024.5 and 1120 against 1120.5,
and the chain at tt read 33 against 32.5.

## Cause

In the chain `ckw` comes from the counter's NAND gate and swings fully, but it is high for 176 ps and low for 133 ps
of its 308 ps period at ss. The window cases clock `cal_count` from a kit buffer at 50% duty. The count's TSPC
toggle precharges and takes its next state while its clock is low, and its clock follows `ckw`, so it gets the
short phase. The watchdog's toggle runs on the opposite phase, and `wd` toggled in the same chain.

## What was tried

- The count's toggle on the falling edge of `ckw`, with `sync3` passed through a latch transparent while `phase`
  is high so that the gated clock is not cut. With a keeper on that latch the chain at ss lost its operating point
  (source stepping and the transient operating point failed). Without the keeper the chain at ss read 305 against
  32.5, and the window case with the keeper read 1022 against 1024.5. The change was taken out.

## Not fixed yet

The count's toggle must either work from the 133 ps phase at ss or take the longer phase without a new latch in the
operating point. The duty of `ckw` itself (the counter's CML converter at 0.35 V and its NAND gate) was not measured
apart from the chain.

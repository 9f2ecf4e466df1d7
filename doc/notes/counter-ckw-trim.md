# Trimmed ckw gate breaks N = 31 at 6.6 GHz at ss

Seen with `signoff sim signoff/pll.toml divider --corner ss` (schematic), after `ckw` was taken from `cb` through
a 2 um and 0.6 um inverter instead of from `ck`: case `top_31` (6.6 GHz, 0.15 V a side) counted 5 of its periods
wrong, and `divider.count_errors` was 5. Every other counted case still counted N. The chain read 30 against 32.5
in the same run.

## Cause

The new inverter put 2.6 um of gate on `cb`, which drives `ck`'s 18 um inverter, and took the gate's 4 um off `ck`.
That moves `ck`'s edges by a few picoseconds against `ckm`, and N = 31 at the top frequency at ss has little margin
left in the modulus path (notes divider-ss-modulus-margin and divider-ss-modulus-fix). Which of the two loads
mattered was not separated.

## Second attempt

The trim was then put into the `ckw` gate's own split of its 4 um on `ck` (1.5 um PMOS and 2.5 um NMOS), which
leaves the loads of `ck` and `cb` as they were. `signoff sim signoff/pll.toml divider --corner ss` then counted every
case, and the chain read 33 with `wd`'s first half period at 32.2 cycles. With `--corner ff` the divider's operating
point for N = 32 failed ("timestep too small" after gmin and source stepping), also without the nodeset from N = 31.

## Fix

Both trims were taken out and the counter is as it was. A trim of `ckw` must be run against the divider's operating
points at every corner as well as its counts (note cal_count-chain-duty).

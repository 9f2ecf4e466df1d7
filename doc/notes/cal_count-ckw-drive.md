# Whole chain counts nothing at ss

Seen with the divider bench's whole-chain case (`chain_6g4` in `benches/divider.py`, prescaler, counter and
`cal_count` from the oscillator's source at 0.35 V with `div_rst` high, 10 ns gate) through `signoff sim
signoff/pll.toml divider --corner ss`, schematic: `ckw` swung only from 0.33 to 1.17 V, no count bit moved and the
read was 2046 against 32.5. `wd` did not toggle either. The same `cal_count` had read 1024 in its own window case,
where a kit buffer drives `ckw`.

## Cause

`ckw` comes from a NAND gate in the counter with 1 um devices, two NMOS in series. The TSPC change had widened the
first inverter on `ckw` to 2 and 4 um, which that gate could not pull down within a 156 ps half period at ss.

## Fix

`ckw` now enters `cal_count` through a 0.5 and 1 um inverter, less load than before the change, and a taper of two
more inverters drives `phase_b` and `phase`. The counter's own gate is unchanged.

The chain deck also stopped at the end of its read window, which is measured from the gate edge's midpoint, so its
read failed for lack of samples. The chain and window decks now run 0.5 ns past their read windows.

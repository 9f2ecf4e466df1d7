# Gated clock loses its low phase at ss

Seen with scratch runs of the divider bench's chain deck (`chain_deck` in `benches/divider.py`, ss, 0.15 V a side,
gate at 6 ns, schematic), with the counter's `ckw` gate already near 50% duty: the count read 16 against 32.5,
and `count0_state` rose only to 0.7 to 0.8 V and sagged while its clock was low.

## Cause

Duty measured through the chain at ss (high time over the 308 ps period):

| Node | High |
| --- | --- |
| `ckw` | 170 ps |
| `phase`, after the four-inverter taper | 185 ps |
| `gated`, the NAND of `phase`, `sync3` and `rst` | 74 ps |
| `gated_b`, the first count stage's clock | 254 ps |

The taper adds about 15 ps. The NAND's 2 um PMOS on `phase` charges the 9 um gated_b inverter too slowly, so
`gated_b` stayed high for 83% of the period. The first count stage then had about 50 ps to precharge and lost
toggles. The window cases pass because their kit buffer gives `phase` a 50% duty.

## What was tried

- `sync3` and `rst` combined first into a static enable, with a two-input NAND on `phase`. The enable lagged `sync3`
  by about 90 ps and rose after `phase` had risen again, so the first gated pulse was cut. The count read 29 to
  30 at ss. Taken out.
- `phase` delayed by two more inverters into the NAND. The count read 31 at ss and 2 at ss and -40 C. Taken out.

## Fix

The gate is a two-input NAND of `phase` and `sync3`, with 4 um NMOS and a 6 um PMOS on `phase`. `rst` is no longer
needed there, because the synchroniser's clear holds `sync3` low while `rst` is low, which holds `gated_b` low in
lock. With the counter as it stands the chain then read 33 against 32.5 at ss, although `wd` did not rise in its
run there (note cal_count-chain-duty).

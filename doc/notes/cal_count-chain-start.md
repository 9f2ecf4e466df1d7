# Whole chain counts late after a uic start

Seen with a scratch run of the divider bench's chain deck (`chain_deck` in `benches/divider.py`, `tran ... uic`,
`div_rst` low until 1 ns, gate opened at 3 ns, ss, 0.15 V a side, schematic): `ckw` only ran evenly from about
4 ns, and the read was 22 against 32.5 with the counter's skewed `ckw` gate in place. With every node started at
0 V the prescaler took until 6 ns.

## Cause

The prescaler's inputs are biased through 20 kohm (about 2 ns), so from 0 V its clock pair settles for several time
constants. From its balanced operating point the prescaler still needs a few hundred cycles of the 0.15 V input to
divide evenly, and at ss its periods were 276 to 303 ps against 310 ps until about 5 ns. The synchroniser then saw
the gate before `ckw` ran, and the count started late.

## Fix

- The tank, prescaler and output buffer nodes start from the divider's own operating point (`analog_start`, the
  point that the count cases already find), given as `.ic` lines. Every logic node starts at 0 V.
- The chain's gate opens at 6 ns (`CHAIN_GATE_AT`, where the divider cases start counting).
- The bench fails unless `ckw` holds every period within 5% over the nanosecond before the gate opens and the
  count reads 0 there, which shows that the start is over and that `div_rst` cleared the count.

The `uic` start kicks `cal_gate` above half supply for a few picoseconds at t = 0, so the gate's edges are taken
after the release.

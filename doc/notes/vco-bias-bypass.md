# Fallback bias bypass was too weak at the slow corner

This came from the review of the first closed loop (schematic of `vco_bias` at ss, `filt` low), and is now covered by
the vco bench's `vbp_source_ohm` (`signoff sim signoff/pll.toml vco --corner ss`).

## Cause

The filter bypass was one sg13_lv_pmos passing the mirror gate voltage, about 0.49 V at ss. With its gate at vss it
had only about 0.5 V of gate drive, so with `filt` low vbp saw 11.7 kohm against the 5 pF filter capacitor and the
tail gate (9.7 pF together). That pole near 1.4 MHz needed about 114 ns to settle, where a plain mirror gate sits
near 150 ohm.

## Fix

The bypass is now a transmission gate, a 16 um NMOS driven by an inverted `filt` in parallel with the 8 um PMOS. The
NMOS sees the whole supply less 0.5 V of gate drive. The bench injects 10 uA into vbp with `filt` low, the bias block
loaded by the core, and prints the resistance seen there, which includes the mirror diode. The filter capacitor
stays in place in fallback mode, because it holds vbp to vdda and so helps the supply rejection, and the bypass is
low enough that its pole lies near 20 MHz.

| Corner | Resistance seen at vbp with `filt` low |
|---|---|
| tt | 663 ohm |
| ss | 714 ohm |
| ff | 585 ohm |

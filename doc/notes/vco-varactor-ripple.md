# Varactors put 39 mV of ripple on vtune

This came from the loop bench at tt (`signoff sim signoff/pll.toml loop --corner tt`, schematic), where the
transistor loop settled 25 to 45 ps off while the behavioural loop held within 2 ps. The vco bench now measures the
ripple left on vtune in its `ripple` run (`signoff sim signoff/pll.toml vco --corner tt`, figure
`vtune_ripple_mv`), with the loop filter on vtune and vtune fed through 100 kohm like a pump.

## Cause

The varactors' sources and drains sat directly on vtune. The varactor capacitance moves at twice the oscillator
frequency, so the varactors pump charge into that node at 12.7 GHz, and only the filter's 1.1 pF ripple capacitor
held it there. vtune carried 39 mV peak to peak, which the pump and its matching amplifier rectify into a static
error.

## Fix

The varactors now sit on their own node (`vvar`), fed from vtune through an 820 ohm rppd and held by a local 0.2 pF
cap_cmim. The pole of that RC with the varactors' own capacitance and, in fallback mode, the well's is the lowest at
the top of the range. The bench finds it from an AC run at vtune = 0.25 V, vdd/2 and vdd - 0.25 V in both modes.

| Corner | Pole, worst | Lag at 4 MHz, worst | Ripple on vtune | Ripple on the varactor node |
|---|---|---|---|---|
| tt | 208 MHz | 1.24 degrees | 1.33 mV | 76 mV |
| ss | 191 MHz | 1.31 degrees | 0.88 mV | 62 mV |
| ff | 226 MHz | 1.17 degrees | 1.66 mV | 81 mV |

Ripple is peak to peak in hardened mode, band 8, vtune = vdd/2. Before the change the loop bench saw 39 mV on vtune.
The ripple run was not repeated on the old circuit. The local capacitor adds 0.2 pF to C2, and the loop filter's
ripple capacitor can give that back.

# VCO bias mirror delivered 3.4 mA instead of 4 mA

This came from a schematic operating-point run of the whole oscillator at tt.

## Cause

The first bias diode (sg13_lv_pmos, 16 um by 0.3 um) needed 0.85 V of source-gate voltage at 0.5 mA. Its drain therefore sat at 0.36 V while the eight-times source in vco_core had only 0.43 V across it, and the difference in drain voltage cut the copied current to 3.43 mA.

## Fix

The diode was widened until it sits near 0.6 V, and the core source was scaled with it. The drain voltages of diode and source now differ by about 0.1 V, and the core draws 3.9 to 4.2 mA over the corners.

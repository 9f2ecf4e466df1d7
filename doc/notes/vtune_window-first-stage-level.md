# vtune_high tripped at 0.74 V and chattered

This came from the window run of the pump bench at tt (`python3 benches/pump.py --only window` with the tt corner's
header, schematic), which ramps vtune slowly from 0.12 V to vdd - 0.12 V and back.

## Cause

The first comparators were single differential stages followed by an inverter. The low level of the NMOS stage's
output is its tail node, which follows vtune less one gate-source voltage. Above about 0.7 V of vtune that level
crossed the inverter's threshold long before the inputs balanced, and the output toggled four times.

## Fix

Each comparator now has a common-source second stage (an NMOS one after the PMOS pair, a PMOS one after the NMOS
pair), sized so that it switches where the first stage balances. The same run then gave thresholds of 0.199 V and
vdd - 0.199 V at tt with 25 to 26 mV of hysteresis, and 6.5 uA from vdda.

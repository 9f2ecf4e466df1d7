# Counter clock too weak at the slow corner

Seen in a schematic run of the divider bench at ss, 7.2 GHz: no `fb` edge at all.

## Cause

The differential converter had a 0.1 mA tail and a 3:0.75 inverter with a strongly raised trip point. At 125 C and 1.14 V its output never fell far enough, and the clock driver swung only 0 to 0.28 V.

## Fix

The tail was raised to about 0.2 mA with 3 um pair and mirror devices, and the inverters were tapered at 3/1.5 um and 8/4 um. The clock now swings rail to rail with about 60 ps edges at ss.

# out_buffer: first inverter chain too small for 6.4 GHz

## Cause
Seen in the schematic run of the duty bench at tt, 6.4 GHz, 0.5 V amplitude, on the first cut of the chain (1/2 um, 2/4 um and 6/12 um inverters). The output swung only from 0.29 to 1.12 V and clk_out was high for 61% of the cycle. Every stage lost swing because none of them could slew its load within a half period of 78 ps.

## Fix
The stages were widened to 5/10 um, 9/18 um and 14/28 um, so each stage drives a fan-out below 2. The output now reaches both rails at tt and ff, with 20 to 80% edges of 14 to 23 ps.

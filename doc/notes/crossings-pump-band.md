# Pump bench in the wrong band at the crossings of passives

This came from the pump bench at the two crossings of passives against transistors (`python3 benches/crossings.py
--benches pump pfd_reset --crossings slow_cold fast_hot_low slow_fast_passives fast_slow_passives --workers 2`,
schematic). The bench took the band of the transistors' corner, band 4 for mos_ss and band 10 for mos_ff. The
lock vtune for 6.4 GHz then read 1.25 V with ss transistors and fast passives, and -0.75 V with ff transistors and
slow passives, so the spur was computed with a gain from a band that never holds the lock.

## Cause

The tank's cap_cmim and the varactors set the band far more than the transistors do, and res_bcs with cap_bcs moved
6.4 GHz by about seven bands from where mos_ss alone would put it. The bench's table of bands knew only tt, ss
and ff.

## Fix

The two crossings have their own bands in the pump bench, found with the bench's oscillator gain runs at mid-supply
plus and minus 50 mV:

| Crossing | Band | K_vco (MHz/V) | Lock vtune for 6.4 GHz (V) |
|---|---|---|---|
| ss transistors, fast passives | 10 | -452 | 0.603 |
| ss transistors, fast passives | 11 | -443 | 0.485 |
| ff transistors, slow passives | 3 | -461 | 0.403 |
| ff transistors, slow passives | 4 | -445 | 0.257 |
| ff transistors, slow passives | 5 | -432 | 0.105 |

Bands 11 and 3 are used, as the nearest to the 0.42 V that the tt, ss and ff bands hold.

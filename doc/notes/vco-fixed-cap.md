# VCO top band came out near 5.2 GHz

This came from a schematic AC run of the oscillator at its balanced operating point (tt, codes 0, 8 and 15).

## Cause

The fixed tank capacitor was sized as if it loaded each side to ground, but it sits between outp and outn, where a differential capacitor C adds 2C to each side. The first 1.35 pF part put about 2.7 pF on each side and moved every band down by about 1.5 GHz.

## Fix

The fixed capacitor was cut to 0.5 pF (18.3 um square) once the cross-coupled pair and the bank were sized, which puts the top band near 6.9 GHz at tt.

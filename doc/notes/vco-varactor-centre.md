# Varactor gain was piled up below vtune = 0.6 V

This came from schematic transient runs of the oscillator (16 codes, vtune 0.3 to 0.9 V, typical, slow and fast corners, both modes) with the varactor gates biased to vss through rhigh.

## Cause

With the gate at 0 V DC, the sg13_lv_pmos varactor inverts once vtune exceeds its threshold of about 0.4 V, and the gate swing of roughly 0.3 V only spreads that step from about 0.1 V to 0.7 V. The gain therefore ran from -600 MHz/V at vtune = 0.3 V down to -25 MHz/V at 0.9 V, and was near -120 MHz/V at vdda/2, where the band search holds vtune. The well bias in hardened mode shifts the threshold too little to help, and fallback mode has no body bias at all.

## Fix

The gate resistors now return to a quiet 0.3 V node (a rhigh divider of vdda with a 10 pF cap_cmim to vss) instead of vss, which moves the steepest part of the curve to vtune = 0.6 to 0.75 V. The varactor was narrowed from 56 um to 40 um to bring the average gain back near 270 MHz/V. The gain now stays between -120 and -480 MHz/V over 0.3 to 0.9 V in every band, corner and mode, and between -260 and -410 MHz/V where 6.2 and 6.4 GHz lock nearest to vdda/2. The ends of that range still fall outside 200 to 350 MHz/V, mostly within 0.15 V of the ends of the tuning range.

# The first drawn bank failed three kit rules

Seen in DRC of `layout/vco_tune.py` and its first pieces, before the whole cell passed.

## Cause

- The 10 pF gate-bias capacitor as one 82 um MIM holds 6724 um2, and the kit allows 5625 um2 a MIM (MIM.g).
- A single 0.13 um finger is narrower than a gate contact, so the contact on the poly strap stood out of the poly (Cnt.g).
- Via arrays of more than three rows and three columns need 0.29 um between cuts in one direction (V3.b1, V4.b1), where the plain rule is 0.22 um.

## Fix

- c6 is four 41 um MIMs in parallel in the schematic and the layout, the same 6724 um2 of plate.
- The gate strap's poly is widened to enclose its contacts by 0.07 um.
- The via filler spaces rows 0.29 um apart in arrays larger than 3 x 3.

The kit's extraction carries no n-well to substrate junction, and LVS refuses an ideal capacitor, so the schematic lost its fixed `cwell` (listed as `well_junction`). The bank's 15 fF wire estimates a side left the schematic with the layout, since the extraction carries the wiring.

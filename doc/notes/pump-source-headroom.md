# PMOS source ran out of range at the slow corner

This came from a schematic run of the pump current bench at ss (1.14 V, 125 °C) with vtune held at 0.9 V, after the sink had been widened to bring the typical current to 400 uA. The source delivered 2.4% less than the sink, over the 2% allowed for up/down mismatch.

## Cause

At vtune = vdd - 0.3 V the source and its switch share only 0.24 V, so the 48 um source sat in triode. The matching OTA pulled its gate down to 0.29 V and had too little range left to raise the current to that of the wider sink.

## Fix

The source was widened to 56 um. Its gate then settled near 0.31 V, the mismatch at ss and 0.9 V fell to 1.4%, and the net charge of that case stayed at 6 fC a cycle (15 ps). The final pump uses 56 um at a length of 0.4 um, after the change described in the note on mismatch at the top of the tuning range. A 64 um source matched to 0.6% but pushed the net charge to 8.3 fC (21 ps) through the larger drain capacitance, so it was not kept.

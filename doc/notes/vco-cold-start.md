# Oscillator took 0.3 us to reach frequency from a cold start

This came from the schematic start-up run at ss with every node discharged and filt low (code 8, vtune 0.6 V, 0.62 us).

## Cause

After the tail mirror was lengthened to 0.6 um, the gate of the 4 mA source carries about 5 pF. That gate is charged from vbp through the enable pass switch, which was a minimum-size NMOS (1 um) with only about 0.6 V of gate drive, and the bypass switch of the bias filter was 4 um. The source gate therefore settled with a time constant of roughly 100 ns. The oscillator read 0.35 GHz at 0.1 us and was still 44 MHz off at 0.3 us.

## Fix

Both switches were widened to 8 um. From a cold start the oscillator is now about 3 MHz from its final frequency at 0.3 us. From the DC operating point with only the well network discharged, the frequency moves by 0.33 MHz after 0.3 us.

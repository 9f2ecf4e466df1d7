# Matching loop kept a wrong start-up state for over a microsecond

This came from a schematic run of the near-lock pump bench with the mismatch models at tt (vtune held at 0.6 V, one of 20 seeds). The operating point left the PFD with `up` high, so the dummy node sat at the supply and the OTA had parked the gate of the PMOS source at 1.2 V. The pump then delivered almost nothing when `dn` was high for the whole 60 ns run, a net 290 fC a cycle.

## Cause

The matching OTA ran on 5 uA tails into 10 pF, so it slewed the source gate at 0.5 mV/ns and needed about 1.3 us to return from the rail. A loop run on transistors covers only about 40 reference cycles, and any start with a stuck PFD state or a long acquisition pulse would have left the pump mismatched for the whole run.

## Fix

The OTA tails were raised to 40 uA and the compensation capacitor cut to 5 pF, which slews the gate at 8 mV/ns. The first attempt (20 uA into 2 pF) oscillated, which has its own note. The preset boost tails were dropped, because the normal tails now carry enough current to drive the filter.

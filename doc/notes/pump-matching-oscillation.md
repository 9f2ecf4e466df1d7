# Matching loop oscillated after the compensation was cut to 2 pF

This came from a schematic run of the near-lock pump bench with the mismatch models at tt (vtune held at 0.6 V, the seed whose operating point starts with `dn` high). After the start-up transient the dummy node kept swinging between 0.4 V and 0.8 V with a period of about 12 ns, and the gate of the PMOS source moved by 25 mV with it.

## Cause

The loop has two integrating nodes, the source gate on its compensation capacitor and the dummy node on its own capacitor, because the dummy node sees only the output resistances of the two current sources. An AC run of the broken loop gave a crossover of 83 MHz with 3° of phase margin. The earlier 10 pF version had only 27°, which explains the ringing seen in the first current bench.

## Fix

A 1.5 kohm rppd resistor in series with a 5 pF compensation capacitor adds a zero, and the dummy capacitor was raised to 2 pF. A later broken-loop AC run of this pump found only 33° at ff and mid-supply, and the capacitors were raised again (note on the matching loop's margin).

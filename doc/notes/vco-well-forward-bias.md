# Varactor junctions conducted into the hardened well at high vtune

This came from the review of the first closed loop (schematic of `vco_tune` at ss, DC sweep of vtune), and is now
covered by the vco bench's DC sweep (`signoff sim signoff/pll.toml vco --corner CORNER`, figures
`well_leak_na_hardened` and `well_leak_na_fallback`).

## Cause

In hardened mode the well was held near 0.57 V, the middle of the tuning range, by a divider of two equal resistors.
The varactors' sources and drains sit at vtune, so above about 0.85 V their junctions to the well were
forward-biased. At ss the well network took 117 nA at vtune = 0.9 V and 294 nA at 1.0 V. That charge came from the
loop filter and cost 1.5 to 3.7 ps of static phase error.

## Fix

The divider now sets the well at six sevenths of vdda (10 kohm over 60 kohm), which lies 70 to 90 mV above the top
of the pump's matched range (vdd - 0.25 V) at every corner, so every junction stays reverse-biased over 0.25 V to
vdd - 0.25 V. The higher well raises the varactor threshold by body effect, so the hardened tuning curve sits 40 to
100 mV above the fallback one where the targets lock. The bench sweeps vtune over the matched range in DC with the
tank still and prints the largest current drawn from vtune in each mode.

| Corner | Hardened | Fallback |
|---|---|---|
| tt | 1.3 nA | 1.3 nA |
| ss | 18.3 nA | 0.86 nA |
| ff | 3.3 nA | 3.3 nA |

At ss the hardened current is largest at vtune = 0.25 V and falls linearly to 2 nA at the top of the range, so it is
reverse leakage from the well network into vtune, not junction conduction. 18 nA moves the static phase error by
about 0.2 ps.

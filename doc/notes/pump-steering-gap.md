# Charge pump steering switches opened a gap at turn-on

This came from a schematic run of the near-lock pump bench (PFD and pump on transistors, ref and fb at 200 MHz in phase, vtune held at 0.6 V, tt). The pump took 7.1 fC a cycle out of vtune, which reads as a static phase error of 18 ps before any mismatch.

## Cause

The switch drivers were sized for equal rise and fall times. An NMOS switch near 0.37 V only conducts with its gate above about 0.77 V, so with both gates crossing at mid-rail the dummy switch of the sink opened about 10 ps before the output switch closed. The sink node fell to 0.08 V in that gap and was then recharged from vtune, which added charge to every `up` pulse. The PMOS side had the same gap at the end of the pulse.

## Fix

Each driver is now skewed toward its switch: the gates of the NMOS switches rise fast and fall slowly, and the gates of the PMOS switches fall fast and rise slowly. Both sides now make before they break, the sink node stays above 0.2 V, and the same run then gave +0.6 fC a cycle.

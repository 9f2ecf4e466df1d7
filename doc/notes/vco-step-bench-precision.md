# vtune step bench read 92% of the static gain from rounded crossing times

This came from the schematic vtune step run at tt in hardened mode (code 8, vtune 0.6 V to 0.61 V, 200 steps a cycle), first with a 4 pF and later with a 10 pF capacitor on the varactor gate bias node.

## Cause

The bench printed the absolute times of two zero crossings about 30 ns into the run and took their difference. The printed times carry six significant digits, so a 12-cycle window resolved the frequency only to about 0.3 MHz, while a 10 mV step moves it by about 4 MHz. One run read 91.7% of the static gain and others read exactly 100%. The 91.7% reading was first blamed on charge pushed into the shared gate bias node, and that capacitor was raised from 4 pF to 10 pF.

## Fix

The bench now measures the 25-cycle period directly with a trig and targ measurement and derives the frequency from it. With that, the 4 pF node gives 98.0% and the 10 pF node 98.9% at 20 ns after the step. The 10 pF capacitor was kept, because the charge from a vtune step does move the node and the larger capacitor halves the residual.

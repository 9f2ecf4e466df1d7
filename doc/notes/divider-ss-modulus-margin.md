# Modulus control margin at the slow corner

Seen in schematic runs of the divider bench at ss (125 C, 1.14 V) with s_sel = 1: 31 input cycles instead of 32 at 6.4 and 7.2 GHz, while 6.2 GHz and every s_sel = 0 case count correctly. This is not fixed.

## Cause

The divide-by-5 stage is clocked at the start of divide-by-3 state 01, about 275 ps after the counter clock at ss, and its decode `tb` settles one TSPC stage and a NAND later. At 6.4 and 7.2 GHz that is after the start of state 00, where the two-cycle `mc` window opens, so `mc` reaches the prescaler while its first master latch is already transparent. The first divide-by-3 cycle of the window is then lost.

## Fix

No fix has been found yet. A schematic run with a wider decode NAND, stronger divide-by-5 output stages and the late input moved next to the `mc` node passed 6.4 GHz but then counted 33 at 6.2 GHz (s_sel = 0) and at 7.2 GHz (s_sel = 1), so it was not kept. A registered `mc` was tried next, with the divide-by-5 stage clocked one prescaler cycle earlier so that its decode had two cycles to settle. One version counted exactly 32 at ss and 6.4 GHz, but every version loaded the clock or the outputs of the divide-by-3 stage enough to stop it at ss and 7.2 GHz, so the blocks were not changed (see the note on the registered modulus control overloading the fast stage). The fast stage needs more speed margin before this can be done.

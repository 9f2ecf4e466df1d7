# Modulus control margin at the slow corner

Seen in schematic runs of the divider bench at ss (125 C, 1.14 V) with s_sel = 1: 31 input cycles instead of 32 at 6.4 and 7.2 GHz, while 6.2 GHz and every s_sel = 0 case count correctly. Fixed later, see below.

## Cause

The divide-by-5 stage is clocked at the start of divide-by-3 state 01, about 275 ps after the counter clock at ss, and its decode `tb` settles one TSPC stage and a NAND later. At 6.4 and 7.2 GHz that is after the start of state 00, where the two-cycle `mc` window opens, so `mc` reaches the prescaler while its first master latch is already transparent. The first divide-by-3 cycle of the window is then lost.

## Fix

A faster decode and a first registered `mc` were tried and not kept (see the note on the registered modulus control
overloading the fast stage). The fault was then fixed by reading `mc` in the prescaler's second master latch and
registering it in the counter with its own converter (see the note on the modulus control read by the second master
latch). At ss N = 32 now counts at 6.2, 6.4 and 6.6 GHz.

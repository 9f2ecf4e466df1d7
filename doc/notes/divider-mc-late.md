# Modulus control arrived after the prescaler decision

Seen in schematic runs of the divider bench with s_sel = 1: 31 cycles instead of 32 at tt and 6.4 GHz with the first modulus gate, at tt and 7.2 GHz after the first fix, and at ss and 6.2 GHz after the second.

## Cause

The prescaler reads `mc` while its first master latch is transparent, about one and a half input cycles after its output edge. The first gate computed `mc` in one complex gate with a four-high NMOS stack, so `mc` rose 180 ps after the counter state and the first divide-by-3 cycle of the window was lost. With the gate split, `mc` still rose 226 ps after the slave output, which is too late at 7.2 GHz. Later, with the counter clocked from the master latch, the divide-by-5 stage was clocked from the slow rising edge of `q2` and its state was decoded through `fb`, so the decode settled 200 ps into the first window state at ss. `mc` then changed while the master latch was transparent, which put a runt pulse on the prescaler output and an extra edge on the counter clock.

## Fix

The divide-by-5 state is decoded straight from `r1` and `r2b` by a 2 um NAND. The fast term is a two-high OAI21 on `q2b`, `q1i` and `s_sel`, so both windows open on the fast falling edge of `q2`, and a NOR drives `mc`. The prescaler output to the counter is taken from the first master latch, which moves the counter clock half an input cycle earlier. The divide-by-5 stage is clocked from the falling edge of `q1` through `q1i` and two inverters. The hold side stays safe because `mc` never changes before the previous decision.

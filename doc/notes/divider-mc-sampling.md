# Modulus control read by the second master latch, and registered in the counter

Seen in schematic runs of the divider bench at ss (125 C, 1.14 V) with s_sel = 1: 31 input cycles instead of 32 at 6.4
and 6.6 GHz (design review finding L1). Fixed: every case of the divider bench counts N at tt, ss and ff and at the two
crossings, and 7.2 GHz counts at tt and ff.

## Cause

The prescaler read `mc` in its first master latch, whose output is also the counter's clock. An `mc` edge that arrived
while that latch was transparent cut a pulse on the output, and one that arrived after it missed the swallow. The
counter's answer to a prescaler edge therefore had to arrive between about 1.5 and 3 input cycles after that edge, and
no later than 582 ps at ss and 6.4 GHz. The slow decode (the divide-by-5 state through `qs`, `r1` and `tb`) took
620 ps. A registered `mc` fixes the slow path, but then every `mc` edge lands one converter and one flip-flop after the
prescaler edge: 300 to 340 ps at ss with the old converter, against about 180 ps at ff. CMOS delays spread by about 1.8
between ss and ff, and over the 5.9 to 7.2 GHz the loop can visit the window of 1.5 to 3 input cycles can't hold both
ends.

## Fix

1. The prescaler ANDs `mc` into the second flip-flop's master latch (q2 = q1 and mc, one input cycle later), and the
   first master latch computes NOR(q1, q2). `mc` is thus read at the end of the master phase half an input cycle after
   the output falls, and q2 changes only while the first master holds, so an `mc` edge at any time can shift the
   swallow by a prescaler cycle but can't cut a pulse. The counter's `mc` edge must fall between about 0.5 and 2.5
   input cycles after the prescaler's falling edge, less the latch's set-up and the `mcb` inverter (now 4/2 um).
2. The counter registers `mc` in a TSPC flip-flop whose first stage decodes `w and p2 and (s_sel or p1)`, one
   prescaler cycle ahead, so every path ends in the same flip-flop delay. It has its own light converter (a crossed
   pair with a 0.35 mA tail and one inverter), which clocks it about 60 ps before `ck` at ss. Its precharge device is
   4 um: at 2 um the dynamic node reached only 0.8 V in the short clock-low phase and the flip-flop missed a window.
3. The window's slow state is registered on the slow clock (`w`, a qualifier flip-flop on the decode of slow state
   100), so it is valid about 400 ps after the edge that enters divide-by-3 state 01, and first needed four input
   cycles after it.
4. The divide-by-3 stage runs in complement form (p1 = not q1, p2 = not q2): its first flip-flop's first stage is a
   NAND with a two-high pull-up instead of a NOR with a three-high PMOS stack. `p1` and `p2` feed the modulus
   flip-flop directly. The main converter has a 0.5 mA tail with 4 um pair and mirror, and a 4/2 and 12/6 um chain.

`mc` now follows the prescaler's falling output edge by 217 ps (rising) and 225 ps (falling) at ss and 6.6 GHz, by
167 and 178 ps at tt and by 132 and 139 ps at ff (6.4 GHz). Margins, from schematic runs of the bench's decks:

- Late side: at ss, 6.6 GHz and 0.35 V, N = 32 still counts with 60 ps of extra delay put into `mc` (an ideal delay
  line inside a copy of the prescaler), and fails with 80 ps.
- Early side: at ff both N count exactly down to 4.5 GHz, where half an input cycle is 111 ps.
- At ss and 7.2 GHz N = 32 loses a swallow; see the note on the swallow lost at ss and 7.2 GHz.

Power at tt and 6.4 GHz, N = 32: prescaler 3.9 mW (budget 8 mW), counter 1.6 mW (budget 2.5 mW). The previous
blocks drew 3.8 and 0.8 mW in the same deck, and the two converters are most of the counter's rise.

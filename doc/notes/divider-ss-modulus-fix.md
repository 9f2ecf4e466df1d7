# Registered modulus control overloaded the fast stage

Seen in schematic runs of the divider bench at ss (125 C, 1.14 V) with s_sel = 1, after `mc` was moved into its own TSPC flip-flop clocked at the prescaler rate. At 6.4 GHz the first version still counted 31 input cycles instead of 32. A later version counted exactly 32 at 6.4 GHz, but at 7.2 GHz the divide-by-3 stage fell to divide-by-2 and `fb` gave no edges or wrong counts (20 to 175). None of these versions was kept.

## Cause

The flip-flop samples the slow state and the divide-by-3 state one prescaler cycle ahead, so the slow decode gets two prescaler cycles after the divide-by-5 clock instead of one. In the first version the decode sat in the first TSPC stage as a four-high PMOS stack. At ss that node reached only 0.47 V within the half cycle, so the first cycle of the window was still lost.

With the decode moved into a separate gate the timing held at 6.4 GHz, but the fast stage has no margin left at ss and 7.2 GHz:

- The four clock gates of the flip-flop (6.5 to 9.5 um) on `ck` lowered its high level from 1.19 V to about 1.05 V, and `q2` then peaked at 0.2 to 0.7 V. A larger clock driver (10/5 and 11/5.5 um) made it worse because `cb` could not drive it.
- With its own clock inverter on `cb`, the flip-flop no longer loaded `ck`. Where the slow stage was clocked from `q2`, the extra inverter and gate on `q2` left pulses of 64 to 100 ps on the slow clock, and the divide-by-5 stage skipped states. Where the old slow clock was kept, the flip-flop output never rose and the fast stage again divided by 2.

## Fix

None of these versions was kept. The registered `mc` that was kept later is clocked by its own light converter, so it
adds no load to `ck`, and the divide-by-3 stage was rebuilt in complement form with a two-high first stage (see the
note on the modulus control read by the second master latch). At ss and 7.2 GHz N = 32 still counts 31 (see the
note on the swallow lost at ss and 7.2 GHz), and 7.2 GHz is required at tt and ff only.

# Swallow lost at ss and 7.2 GHz

Seen with `signoff sim signoff/pll.toml divider --corner ss` (schematic, 125 C, 1.14 V): at 7.2 GHz and 0.5 V input
the counter counts 30 for N = 31 and 31 for N = 32. In single runs of the bench's deck at ss, N = 32 counts exactly up
to 7.1 GHz and N = 31 counts 30 from 7.0 GHz up. Every case up to 6.6 GHz counts exactly at ss, and 7.2 GHz counts at
tt, ff and ff at 125 C and 1.14 V. It counted at ss and -40 C too until the prescaler's loads went from 1 to
1.26 kohm (see the note on the divider at half the oscillator's least swing). Not fixed; 7.2 GHz is required at tt
and ff only, because the loop never takes the oscillator above 6.6 GHz (see the note on the highest frequency the
counters see).

## Cause

For N = 31 the modulus flip-flop's decode is too slow: the window's single cycle is decoded through the 1 um `p1`
device of its three-high stack alone, while N = 32 also has the 1.5 um `s_sel` device in parallel. With that device at
2 um, N = 31 counts at 7.2 GHz at ss. The cause of the lost swallow for N = 32 is not established. The late-side margin
of `mc` measured at 6.6 GHz (60 ps) shrinks by about 30 ps at 7.2 GHz, and the divide-by-3 stage has its shortest clock
phases there (139 ps, with edges of about 60 ps at ss).

## Attempts

- One inverter after a 0.4 mA converter, to save 60 ps of clock delay: `ck` swung only 0.3 to 1.15 V at 7.2 GHz and
  the divide-by-3 stage stopped (counts of 38).
- Divide-by-3 in complement form with a NAND first stage, 0.5 mA converter with two inverters, modulus flip-flop on
  its own converter: 30 for N = 31 and 31 for N = 32 at 7.2 GHz (the kept design and the best figure).
- The whole decode stack of the modulus flip-flop at 2 um: N = 31 counted at 7.2 GHz at ss, N = 32 still counted 31,
  and at ss and -40 C N = 31 then miscounted at 6.4 and 6.6 GHz (10 errors), so it was not kept.

A divide-by-3 in CML on the prescaler's supply, with its output converted at a third of the rate, would remove the
clock-phase limit of the fast stage. It would cost about 1 mW and a second converter for the window's fast term.

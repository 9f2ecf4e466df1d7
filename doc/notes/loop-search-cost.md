# The loop bench's open-loop search took most of its time

This came from `signoff sim signoff/pll.toml loop --corner tt` (schematic) and from the whole sign-off run whose CI
did not finish within its 120 minutes. A whole-loop run costs about 19 ms of CPU time a time step on an idle core
(2450 equations, mostly device evaluation), so one nanosecond at the 3 ps step takes about 6 s, and the operating
point alone about 25 s.

## Cause

The search ran on the whole loop. The band's successive approximation took five or six 14 ns runs, and the secant
search of vtune took three to seven 30 ns runs, each started at t = 0 with its operating point. In hardened mode at
tt that was about 25 minutes of CPU time before the loop could close, and the same again in fallback. The fallback
run also repeated at ss and ff, where no row reads it. On top of that, every bench and corner ran at once with up
to five ngspice workers each, about 25 runs on 8 cores, which raised the cost of a step by about a fifth to a half.

## Fix

- The band and vtune are searched on the oscillator with its loads alone (`deck.oscillator`), from a warm state and
  with the vco bench's differential kick, 2 ns a point at the loop's own 3 ps step. The same step keeps both searches
  on the same trapezoidal frequency error. The gain comes from two points 30 mV either side of the found vtune.
- The whole loop then runs open once at the found point. Its start-up moves vtune by about 50 mV before the window
  at 20 to 30 ns (about 26 MHz at tt), and one correction through the measured gain lands it within 1 MHz.
- The fallback mode is preset and closed at tt alone, where the power row reads it.
- Every ngspice run holds one core of a pool shared by all benches (`dayguard.ngspice.core`), so the runs never
  outnumber the cores, and the loop bench's runs are served first because its closed runs are the longest chain.

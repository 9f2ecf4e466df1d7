# Watchdog gating on a lag followed by a lead

Seen with `python3 benches/logic.py` (the controller's bench, no process corner), case `fb_lag_then_lead`: with the
feedback watchdog cleared by reference edges, the pump was gated at 310, 620 and 930 ns, once for each jitter event.

## Cause

The case moves the oscillator's phase near lock so that `fb` lags one reference edge by 4, 99 or 398 ps and leads the
next by 7, 107 or 427 ps. Both `fb` edges then fall between the same two reference edges. The watchdog counted `fb`
edges since the last reference edge, so the second one gated `cp_en` until the next reference edge, which is exactly
the `dn` pulse that corrects the lead. No trip followed, but every such cycle lost its correction.

## Fix

The watchdog now counts `fb` edges since the PFD last reset its state flops. The PFD brings its reset out through its
own buffer as `reset_b` (the PLL's `pfd_reset_b`), and the pulse clears the count asynchronously. An `fb` edge that a
reference edge has answered is cleared by the next reset, so only unanswered edges count. A lost reference still gates
the pump at the second unanswered edge and trips at the third. With `fb` 299 ps behind the last reference edge, the
trip came 15.5 ns after that edge, against 15.2 ns with `fb` 1 ps ahead.

The new buffer's input on the flops' reset node widened `up` and `dn` by 10 ps at tt (PFD with pump and filter,
`fb` 0, ±30, ±100 and ±300 ps from the reference, schematic). A buffer on the first delay stage's output instead
widened them by 10 ps as well. The second delay buffer is now sg13g2_buf_2, and `up` and `dn` are 1.8 ps narrower than
before (462.4 and 466.6 ps at zero offset, against 464.2 and 468.4 ps), with the same 4.2 ps difference between them.
`pfd_reset_b` falls 484 to 504 ps after the later input edge and stays low for 418 ps.

The PFD ignores an input edge from its later edge until its reset ends, about 0.9 ns. At 10% fast `fb` gains 0.45 ns
on the reference each cycle, so its extra edge always lands in that gap and the PFD never sees two unanswered edges.
`fb_fast_acquisition` therefore shows no gating any more, and `fb_fast_30pct` (1.15 ns a cycle) shows the pump gated
without a trip.

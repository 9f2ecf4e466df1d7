# Repeated search windows without a bound

Seen with `COCOTB_TEST_FILTER="alternate|search_repeats|search_drift" python3 benches/logic.py` (the controller's
bench around the plant, default parameters, no process corner), on a copy of the project that held the previous
`pll_ctrl.sv` and the new cases.

| Case | Previous controller |
|---|---|
| search_gap_alternate_windows | one edge missing in windows 1 and 3 of decision 3, `cal_fail`, pump off, never locked |
| search_repeats_over_cap | five stretched first windows, 15 windows, no bound on the search, locked with STATUS 00101 |
| search_drift_ramp | 3 counts (19 MHz) a window under a held code, first two windows agreed within the old 3 counts |

## Cause

Each decision could take up to four windows, so a search could take 20 windows, or 7.0 us of search alone, and the
lock budget did not hold. Every disagreement was treated alike, so two single missing edges in one decision ended in
`cal_fail`, while a longer outage only restarted the search. The tolerance of 3 counts also let a drift of up to
19 MHz a window through.

## Fix

- A search may add four windows beyond two a decision. A decision still takes at most four.
- A decision that runs out of windows looks at its last disagreement. One of 12 to 19 counts, or of 25 or more, is
  one or more missing reference edges (13 to 18 counts each between 5.2 and 7.2 GHz, plus a count of quantisation).
  The controller then sets `lost` and starts the search again, with the bias kept. A smaller disagreement is a
  drifting oscillator, and the search ends in `cal_fail` with the pump off.
- The tolerance is one count (see logic-search-tolerance).

The windows on one code keep the gate low for three controller cycles, two to read the ripple count and one to
clear it, so every repeat costs 0.35 us. Five decisions of two windows take 3.80 us and the four repeats 1.40 us.

| Case | Result now |
|---|---|
| search_repeats_at_cap, default plant | 14 windows, locked 7.045 us from reset on code 6 |
| search_repeats_at_cap, model bench's tt parameters | 14 windows, locked 6.605 us from reset |
| search_repeats_at_cap, model bench's ss parameters | 14 windows, locked 6.645 us from reset |
| search_repeats_at_cap, model bench's ff parameters | 14 windows, locked 6.495 us from reset |
| search_repeats_over_cap | the fifth decision's second window disagrees by 15, `lost`, search from the top, locked on code 6 |
| search_gap_alternate_windows | four windows on code 6, `lost`, search from the top, locked on code 6 |
| search_drift_ramp | four windows on code 8 (1004, 1006, 1009, 1012), `cal_fail`, no `lost` |

The corner rows were run on a copy whose bench passed each parameter file that the model bench wrote in the last
whole run (schematic blocks) to the cases, with `COCOTB_TEST_FILTER=search_repeats_at_cap`. The model bench itself
was not run again.

A reference that drops one edge every 16 cycles stretches every window alike. All windows then agree and the search
can pick the wrong band. Neither the repeats nor the watchdog see it, because gaps of 20 ns or less never tripped the
watchdog in the timing cases below (logic-search-watchdog-latency).

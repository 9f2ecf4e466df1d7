# A count fault reported as a reference loss

Seen with `COCOTB_TEST_FILTER="cal_fail_outage_then_recal|railed_fast_then_ref_lost|search_verdict" python3
benches/logic.py` (the controller's bench around the plant, default parameters, no process corner) on a copy of the
project that held the previous `pll_ctrl.sv` and the new cases. In `search_verdict_count_fault` the count misses one
toggle in three in every second window of the first decision, on a clean reference.

| Case | Previous controller |
|---|---|
| search_verdict_count_fault | windows (8, 1002), (8, 668), (8, 1002), (8, 668), then a search from the top, STATUS 10000 |
| the five other new cases | pass |

## Cause

The decision's verdict took every disagreement of 25 counts or more as missing reference edges, with no upper end.
A count that reads hundreds of counts apart therefore restarted the search and set `ref_lost`, although the reference
was clean, and a lasting fault would end after three restarts in `cal_fail` with `ref_lost` set. That sends the
reader of STATUS to the reference instead of the counter.

## Fix

A gap lengthens one 40 ns level of the search watchdog's toggle, and a level of four `wd` periods or more always trips
it. A gap that the watchdog lets pass is therefore shorter than 4T - 40 ns, which adds at most 149 counts between 5.2
and 7.2 GHz (eleven edges at 5.39 GHz, with one count of quantisation). A disagreement over 152 counts is now taken
as a count fault and ends the search in `cal_fail` without `ref_lost`. 20 to 24 counts, between one and two edges'
worth, stay with drift.

A first version of the fix set `cal_fail` at the read. On a copy with it, `search_verdict_late_trip` ended in
STATUS 11000 and no new search: its 12-edge gap at the end of the fourth window read 188 counts, and the watchdog
tripped 42 ns after the gate fell, 22 ns after the read, where `cal_fail` had already stopped the search. Drift and
count-fault verdicts now wait 160 ns in their own state, as the loop does before it closes, and a trip in that time
restarts the search. The controller grows from 1051 to 1071 cells and from 161 to 162 flip-flops.

A count fault that reads 12 to 19 or 25 to 152 counts apart still looks like missing edges, and a reference that
drops several short gaps into one window can read as a count fault.
